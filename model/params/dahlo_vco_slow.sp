* DAHLO model parameters at slow, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8664
+ buffer_level   = 0.422054
+ buffer_rout    = 78.3
+ c_code_0       = -3.9793919e-15
+ c_code_1       = 3.0772219e-14
+ c_code_2       = 6.2503795e-14
+ c_common       = 2e-13
+ c_couple       = 4.40894e-13
+ c_kick         = 5.73677e-13
+ c_tank_0       = 1.4213299e-12
+ c_tank_1       = 1.6625869e-12
+ c_tank_2       = 1.1095678e-12
+ c_tank_3       = -9.8485412e-13
+ c_tank_4       = -6.9570869e-13
+ c_vvar_0       = 2.4580131e-11
+ c_vvar_1       = -6.1926107e-12
+ drive          = 1.1780113
+ drive_slope    = 0.0084204365
+ fine_0         = 6.9553917e-07
+ fine_1         = -1.525672e-05
+ fine_2         = 7.322519e-06
+ fine_3         = 1.2333161e-05
+ fine_v1        = -1.3088761e-05
+ fine_v2        = -1.44224e-06
+ fine_v3        = 2.6717155e-05
+ i_base         = 2.3166783e-05
+ i_iref         = 1.7382453e-05
+ i_other        = 0.0022331793
+ i_unit1        = 5.7700622e-06
+ i_unit10       = 2.4399738e-06
+ i_unit11       = 2.0895797e-06
+ i_unit12       = 1.804241e-06
+ i_unit13       = 7.6889778e-07
+ i_unit14       = 8.0204422e-07
+ i_unit15       = 8.8822456e-07
+ i_unit2        = 5.7241241e-06
+ i_unit3        = 5.7181822e-06
+ i_unit4        = 9.7270784e-06
+ i_unit5        = 1.1075741e-05
+ i_unit6        = 1.2674697e-05
+ i_unit7        = 6.5058352e-06
+ i_unit8        = 6.4250064e-06
+ i_unit9        = 6.3658859e-06
+ k_ripple_0     = -1.3984265e-13
+ k_ripple_1     = -2.9290969e-13
+ k_swing_0      = 4.679357e-13
+ k_swing_1      = 9.9587102e-13
+ k_swing_2      = -1.6311843e-12
+ path_0         = 7.1930904
+ path_1         = 41.513956
+ path_2         = 22.570626
+ path_3         = -39.556349
+ path_centre    = 0.35068613
+ r_base         = 5152.8861
+ r_iref         = 29654.445
+ r_seg1         = 123.4982
+ r_seg10        = -124.61824
+ r_seg11        = -128.40357
+ r_seg12        = -132.04769
+ r_seg13        = -183.81444
+ r_seg14        = -189.82027
+ r_seg15        = -192.64248
+ r_seg2         = 118.86961
+ r_seg3         = 116.07784
+ r_seg4         = 565.06399
+ r_seg5         = 511.93542
+ r_seg6         = 463.86582
+ r_seg7         = 40.201992
+ r_seg8         = 40.270929
+ r_seg9         = 40.368057
+ tail_code0     = 0.0055021478
+ tail_step      = 0.00019936896
+ trim_base      = 8.7117346
+ trim_bit0      = 0.99134166
+ trim_bit1      = 1.9885168
+ trim_bit2      = 4
+ u_centre       = 0.795104
+ v_limit_0      = 0.21715652
+ v_limit_15     = 0.16711935
+ v_logic        = 0.03
