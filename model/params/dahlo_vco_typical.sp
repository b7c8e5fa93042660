* DAHLO model parameters at typical, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8552
+ buffer_level   = 0.529371
+ buffer_rout    = 71.9
+ c_code_0       = -1.3982925e-15
+ c_code_1       = 3.8081982e-14
+ c_code_2       = 2.8098606e-14
+ c_common       = 2e-13
+ c_couple       = 4.01143e-13
+ c_kick         = 5.21916e-13
+ c_tank_0       = 1.5816602e-12
+ c_tank_1       = 1.8831191e-12
+ c_tank_2       = 6.8062522e-13
+ c_tank_3       = -1.4830647e-12
+ c_tank_4       = -1.0288918e-12
+ c_vvar_0       = 2.4380726e-11
+ c_vvar_1       = -5.4870494e-12
+ drive          = 1.1379695
+ drive_slope    = 0.0052101601
+ fine_0         = 1.6449949e-06
+ fine_1         = -2.0468919e-05
+ fine_2         = 4.7027074e-06
+ fine_3         = 1.5586626e-05
+ fine_v1        = -1.0529007e-05
+ fine_v2        = 7.3407015e-07
+ fine_v3        = 2.0836556e-06
+ i_base         = 2.6215109e-05
+ i_iref         = 2.0071899e-05
+ i_other        = 0.0028057201
+ i_unit1        = 6.7518745e-06
+ i_unit10       = 3.0232724e-06
+ i_unit11       = 2.7388593e-06
+ i_unit12       = 2.5284364e-06
+ i_unit13       = 1.3871508e-06
+ i_unit14       = 1.3946661e-06
+ i_unit15       = 1.353779e-06
+ i_unit2        = 6.708688e-06
+ i_unit3        = 6.7040324e-06
+ i_unit4        = 1.1383131e-05
+ i_unit5        = 1.2994714e-05
+ i_unit6        = 1.4861442e-05
+ i_unit7        = 7.6282404e-06
+ i_unit8        = 7.5491018e-06
+ i_unit9        = 7.518654e-06
+ k_ripple_0     = -1.5516723e-13
+ k_ripple_1     = -2.4095422e-13
+ k_swing_0      = 5.3509319e-13
+ k_swing_1      = 5.1919918e-13
+ k_swing_2      = -2.8877403e-12
+ path_0         = 7.1868235
+ path_1         = 38.477188
+ path_2         = 19.950955
+ path_3         = -28.1989
+ path_centre    = 0.37593319
+ r_base         = 4635.2305
+ r_iref         = 23964.499
+ r_seg1         = 107.79699
+ r_seg10        = -109.37364
+ r_seg11        = -108.09495
+ r_seg12        = -106.39428
+ r_seg13        = -149.60457
+ r_seg14        = -154.25918
+ r_seg15        = -160.47709
+ r_seg2         = 106.23245
+ r_seg3         = 104.41435
+ r_seg4         = 513.22055
+ r_seg5         = 465.91759
+ r_seg6         = 422.9554
+ r_seg7         = 36.51593
+ r_seg8         = 37.192762
+ r_seg9         = 38.641276
+ tail_code0     = 0.0064482194
+ tail_step      = 0.00023487234
+ trim_base      = 8.6093965
+ trim_bit0      = 0.99054151
+ trim_bit1      = 1.9886206
+ trim_bit2      = 4
+ u_centre       = 0.8324775
+ v_limit_0      = 0.2515327
+ v_limit_15     = 0.19823457
+ v_logic        = 0.03
