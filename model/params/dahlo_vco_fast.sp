* DAHLO model parameters at fast, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8416
+ buffer_level   = 0.647033
+ buffer_rout    = 67.9
+ c_common       = 2e-13
+ c_couple       = 3.61424e-13
+ c_kick         = 4.70197e-13
+ c_tank_0       = 1.8168271e-12
+ c_tank_1       = 2.0293111e-12
+ c_tank_2       = -2.7685308e-14
+ c_tank_3       = -2.9976236e-12
+ c_tank_4       = 1.4561467e-12
+ c_vvar_0       = 2.3928096e-11
+ c_vvar_1       = -4.7846487e-12
+ drive          = 1.1221542
+ fine_0         = 3.1996708e-06
+ fine_1         = -2.3316508e-05
+ fine_2         = 3.9118369e-06
+ fine_3         = 5.6226875e-06
+ fine_v1        = -9.1156795e-06
+ fine_v2        = -3.6152769e-06
+ fine_v3        = 6.5643158e-06
+ i_base         = 2.9653382e-05
+ i_iref         = 2.4000324e-05
+ i_other        = 0.0035355888
+ i_unit1        = 1.2263165e-05
+ i_unit10       = 8.3611998e-06
+ i_unit11       = 8.4959332e-06
+ i_unit12       = 8.6822325e-06
+ i_unit13       = 8.9589466e-06
+ i_unit14       = 9.2806156e-06
+ i_unit15       = 9.7557569e-06
+ i_unit2        = 1.4468653e-05
+ i_unit3        = 1.4522048e-05
+ i_unit4        = 8.855041e-06
+ i_unit5        = 8.6031992e-06
+ i_unit6        = 8.3305634e-06
+ i_unit7        = 8.2754297e-06
+ i_unit8        = 8.2111565e-06
+ i_unit9        = 8.2520445e-06
+ k_ripple_0     = -1.6194135e-13
+ k_ripple_1     = -1.0607408e-13
+ k_swing_0      = 5.311899e-13
+ k_swing_1      = -9.0616192e-14
+ k_swing_2      = -2.6044604e-12
+ r_base         = 3432.51
+ r_iref         = 19031.285
+ r_seg1         = 508.22155
+ r_seg10        = 13.689228
+ r_seg11        = 15.306531
+ r_seg12        = 16.588018
+ r_seg13        = 17.771066
+ r_seg14        = 19.166204
+ r_seg15        = 21.13689
+ r_seg2         = 358.96775
+ r_seg3         = 464.86251
+ r_seg4         = 5.8522246
+ r_seg5         = 6.369459
+ r_seg6         = 7.1099882
+ r_seg7         = 8.2593066
+ r_seg8         = 9.8331131
+ r_seg9         = 11.76824
+ tail_code0     = 0.0054478776
+ tail_step      = 0.0001556626
+ trim_base      = 8.5571043
+ trim_bit0      = 0.99194665
+ trim_bit1      = 1.9897228
+ trim_bit2      = 4
+ u_centre       = 0.875688
+ v_limit_0      = 0.27620558
+ v_limit_15     = 0.23483283
+ v_logic        = 0.03
