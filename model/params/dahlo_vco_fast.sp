* DAHLO model parameters at fast, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8416
+ buffer_level   = 0.647044
+ buffer_rout    = 67.9
+ c_code_0       = 3.8001361e-15
+ c_code_1       = 3.4614068e-14
+ c_code_2       = -6.1061647e-14
+ c_common       = 2e-13
+ c_couple       = 3.61424e-13
+ c_kick         = 4.70197e-13
+ c_tank_0       = 1.7887944e-12
+ c_tank_1       = 1.9824899e-12
+ c_tank_2       = -1.0006838e-13
+ c_tank_3       = -2.2093352e-12
+ c_tank_4       = -2.4784037e-13
+ c_vvar_0       = 2.401255e-11
+ c_vvar_1       = -4.7945027e-12
+ drive          = 1.0707701
+ drive_slope    = 0.00023693482
+ fine_0         = 3.155893e-06
+ fine_1         = -2.339891e-05
+ fine_2         = 4.1148016e-06
+ fine_3         = 3.1511243e-06
+ fine_v1        = -9.0533135e-06
+ fine_v2        = -4.2822144e-06
+ fine_v3        = 1.0062808e-05
+ i_base         = 2.905023e-05
+ i_iref         = 2.4000324e-05
+ i_other        = 0.0035677477
+ i_unit1        = 7.7539954e-06
+ i_unit10       = 4.4389519e-06
+ i_unit11       = 4.0832099e-06
+ i_unit12       = 3.8186315e-06
+ i_unit13       = 2.2180907e-06
+ i_unit14       = 2.2679938e-06
+ i_unit15       = 2.5262212e-06
+ i_unit2        = 7.8613949e-06
+ i_unit3        = 7.9116214e-06
+ i_unit4        = 1.3437922e-05
+ i_unit5        = 1.5475541e-05
+ i_unit6        = 1.7793747e-05
+ i_unit7        = 9.4770104e-06
+ i_unit8        = 9.5623214e-06
+ i_unit9        = 9.6729177e-06
+ k_ripple_0     = -1.582017e-13
+ k_ripple_1     = -1.3797567e-13
+ k_swing_0      = 5.2304232e-13
+ k_swing_1      = -1.2937817e-15
+ k_swing_2      = -2.5458923e-12
+ path_0         = 7.3107754
+ path_1         = 33.524756
+ path_2         = 8.9782988
+ path_3         = -26.464435
+ path_centre    = 0.40966969
+ r_base         = 4228.5444
+ r_iref         = 19031.285
+ r_seg1         = 70.512317
+ r_seg10        = -94.003758
+ r_seg11        = -96.381234
+ r_seg12        = -98.61494
+ r_seg13        = -140.11862
+ r_seg14        = -143.65174
+ r_seg15        = -145.51182
+ r_seg2         = 86.787179
+ r_seg3         = 89.520269
+ r_seg4         = 462.26403
+ r_seg5         = 421.56619
+ r_seg6         = 383.81974
+ r_seg7         = 35.953397
+ r_seg8         = 38.312856
+ r_seg9         = 40.117639
+ tail_code0     = 0.0075295039
+ tail_step      = 0.0002753956
+ trim_base      = 8.5344909
+ trim_bit0      = 0.99129466
+ trim_bit1      = 1.988904
+ trim_bit2      = 4
+ u_centre       = 0.8581505
+ v_limit_0      = 0.30614358
+ v_limit_15     = 0.24062236
+ v_logic        = 0.03
