* DAHLO model parameters at fast, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8416
+ buffer_level   = 0.647044
+ buffer_rout    = 67.9
+ c_code_0       = 2.1186912e-15
+ c_code_1       = 3.3597071e-14
+ c_code_2       = -2.9624754e-14
+ c_common       = 2e-13
+ c_couple       = 3.61424e-13
+ c_kick         = 4.70197e-13
+ c_tank_0       = 1.78502e-12
+ c_tank_1       = 1.9766385e-12
+ c_tank_2       = -9.4650662e-15
+ c_tank_3       = -2.1016966e-12
+ c_tank_4       = -1.2134384e-12
+ c_vvar_0       = 2.4017787e-11
+ c_vvar_1       = -4.4694479e-12
+ drive          = 1.0837694
+ drive_slope    = 0.0022009282
+ fine_0         = 3.1685101e-06
+ fine_1         = -2.3430161e-05
+ fine_2         = 3.7982628e-06
+ fine_3         = 3.0327041e-06
+ fine_v1        = -8.994539e-06
+ fine_v2        = -3.5076109e-06
+ fine_v3        = 9.9280299e-06
+ i_base         = 3.0683474e-05
+ i_iref         = 2.4000324e-05
+ i_other        = 0.0035677505
+ i_unit1        = 8.108173e-06
+ i_unit10       = 3.7574191e-06
+ i_unit11       = 3.2532622e-06
+ i_unit12       = 2.8506565e-06
+ i_unit13       = 1.406193e-06
+ i_unit14       = 1.4481619e-06
+ i_unit15       = 1.5248274e-06
+ i_unit2        = 8.1286828e-06
+ i_unit3        = 8.149868e-06
+ i_unit4        = 1.3860027e-05
+ i_unit5        = 1.5923502e-05
+ i_unit6        = 1.8277912e-05
+ i_unit7        = 9.5073539e-06
+ i_unit8        = 9.4208533e-06
+ i_unit9        = 9.3453781e-06
+ k_ripple_0     = -1.5709897e-13
+ k_ripple_1     = -1.3706329e-13
+ k_swing_0      = 5.2186027e-13
+ k_swing_1      = 4.589077e-15
+ k_swing_2      = -2.5380226e-12
+ path_0         = 7.1644736
+ path_1         = 34.484009
+ path_2         = 17.331564
+ path_3         = -16.990802
+ path_centre    = 0.41714444
+ r_base         = 4228.5801
+ r_iref         = 19031.285
+ r_seg1         = 77.239164
+ r_seg10        = -95.449397
+ r_seg11        = -98.46629
+ r_seg12        = -101.07145
+ r_seg13        = -142.49122
+ r_seg14        = -146.50525
+ r_seg15        = -149.2785
+ r_seg2         = 88.316663
+ r_seg3         = 90.632407
+ r_seg4         = 464.05984
+ r_seg5         = 424.58348
+ r_seg6         = 387.33469
+ r_seg7         = 39.701565
+ r_seg8         = 40.039089
+ r_seg9         = 39.799839
+ tail_code0     = 0.0075295039
+ tail_step      = 0.0002753956
+ trim_base      = 8.5555422
+ trim_bit0      = 0.99127859
+ trim_bit1      = 1.9888961
+ trim_bit2      = 4
+ u_centre       = 0.857599
+ v_limit_0      = 0.30614358
+ v_limit_15     = 0.24062236
+ v_logic        = 0.03
