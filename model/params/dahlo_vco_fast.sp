* DAHLO model parameters at fast, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8416
+ buffer_level   = 0.647033
+ buffer_rout    = 67.9
+ c_common       = 2e-13
+ c_couple       = 3.61424e-13
+ c_kick         = 4.70197e-13
+ c_tank_0       = 1.8168346e-12
+ c_tank_1       = 2.0316764e-12
+ c_tank_2       = -1.9224953e-14
+ c_tank_3       = -3.0876609e-12
+ c_tank_4       = 1.1345971e-12
+ c_vvar_0       = 2.3928099e-11
+ c_vvar_1       = -4.7846601e-12
+ drive          = 1.1245208
+ fine_0         = 3.1996708e-06
+ fine_1         = -2.3316838e-05
+ fine_2         = 3.90717e-06
+ fine_3         = 5.6272351e-06
+ fine_v1        = -9.1148093e-06
+ fine_v2        = -3.5904585e-06
+ fine_v3        = 6.553646e-06
+ i_base         = 2.9653382e-05
+ i_iref         = 2.4000324e-05
+ i_other        = 0.0035355918
+ i_unit1        = 1.2263165e-05
+ i_unit10       = 8.3611998e-06
+ i_unit11       = 8.4956481e-06
+ i_unit12       = 8.68228e-06
+ i_unit13       = 8.9594723e-06
+ i_unit14       = 9.2803277e-06
+ i_unit15       = 9.75398e-06
+ i_unit2        = 1.4468653e-05
+ i_unit3        = 1.4522327e-05
+ i_unit4        = 8.8547621e-06
+ i_unit5        = 8.6029193e-06
+ i_unit6        = 8.3305628e-06
+ i_unit7        = 8.2757101e-06
+ i_unit8        = 8.2108747e-06
+ i_unit9        = 8.2523263e-06
+ k_ripple_0     = -1.6239027e-13
+ k_ripple_1     = -1.0804179e-13
+ k_swing_0      = 5.2708839e-13
+ k_swing_1      = -8.5436334e-14
+ k_swing_2      = -2.5280893e-12
+ r_base         = 3432.5218
+ r_iref         = 19031.285
+ r_seg1         = 508.22155
+ r_seg10        = 13.689228
+ r_seg11        = 15.306531
+ r_seg12        = 16.575834
+ r_seg13        = 17.783251
+ r_seg14        = 19.166204
+ r_seg15        = 21.125108
+ r_seg2         = 358.96775
+ r_seg3         = 464.86251
+ r_seg4         = 5.8522246
+ r_seg5         = 6.369459
+ r_seg6         = 7.1099882
+ r_seg7         = 8.2593066
+ r_seg8         = 9.8331131
+ r_seg9         = 11.76824
+ tail_code0     = 0.0054478746
+ tail_step      = 0.00015566269
+ trim_base      = 8.5571592
+ trim_bit0      = 0.99196321
+ trim_bit1      = 1.9897521
+ trim_bit2      = 4
+ u_centre       = 0.875688
+ v_limit_0      = 0.27620558
+ v_limit_15     = 0.23483207
+ v_logic        = 0.03
