* DAHLO model parameters at slow, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8664
+ buffer_level   = 0.422054
+ buffer_rout    = 78.3
+ c_code_0       = -3.8808355e-15
+ c_code_1       = 3.1136894e-14
+ c_code_2       = 6.2134011e-14
+ c_common       = 2e-13
+ c_couple       = 4.40894e-13
+ c_kick         = 5.73677e-13
+ c_tank_0       = 1.4212874e-12
+ c_tank_1       = 1.6690455e-12
+ c_tank_2       = 1.1896586e-12
+ c_tank_3       = -1.2232124e-12
+ c_tank_4       = -7.9756433e-13
+ c_vvar_0       = 2.4508675e-11
+ c_vvar_1       = -6.2150365e-12
+ drive          = 1.1789368
+ drive_slope    = 0.0084976747
+ fine_0         = 6.9513846e-07
+ fine_1         = -1.5296672e-05
+ fine_2         = 7.3142724e-06
+ fine_3         = 1.2749608e-05
+ fine_v1        = -1.2987447e-05
+ fine_v2        = -1.3791833e-06
+ fine_v3        = 2.5694474e-05
+ i_base         = 2.1947751e-05
+ i_iref         = 1.7382453e-05
+ i_other        = 0.0022333286
+ i_unit1        = 5.5416657e-06
+ i_unit10       = 2.8668467e-06
+ i_unit11       = 2.6102137e-06
+ i_unit12       = 2.4215375e-06
+ i_unit13       = 1.2813781e-06
+ i_unit14       = 1.3022881e-06
+ i_unit15       = 1.4748289e-06
+ i_unit2        = 5.5387465e-06
+ i_unit3        = 5.5538431e-06
+ i_unit4        = 9.4414507e-06
+ i_unit5        = 1.0799654e-05
+ i_unit6        = 1.2410135e-05
+ i_unit7        = 6.5644312e-06
+ i_unit8        = 6.5657986e-06
+ i_unit9        = 6.5914137e-06
+ k_ripple_0     = -1.4092398e-13
+ k_ripple_1     = -2.9432372e-13
+ k_swing_0      = 4.6839984e-13
+ k_swing_1      = 9.7832522e-13
+ k_swing_2      = -1.612363e-12
+ path_0         = 7.3392898
+ path_1         = 40.515992
+ path_2         = 10.896266
+ path_3         = -56.169583
+ path_centre    = 0.343762
+ r_base         = 5153.8156
+ r_iref         = 29654.445
+ r_seg1         = 123.82139
+ r_seg10        = -124.36927
+ r_seg11        = -128.12609
+ r_seg12        = -131.71825
+ r_seg13        = -183.62031
+ r_seg14        = -190.16934
+ r_seg15        = -194.67891
+ r_seg2         = 119.3496
+ r_seg3         = 116.55947
+ r_seg4         = 565.88917
+ r_seg5         = 512.55516
+ r_seg6         = 464.34165
+ r_seg7         = 40.408905
+ r_seg8         = 40.506216
+ r_seg9         = 40.612097
+ tail_code0     = 0.0055021478
+ tail_step      = 0.00019936896
+ trim_base      = 8.6897758
+ trim_bit0      = 0.99222281
+ trim_bit1      = 1.990178
+ trim_bit2      = 4
+ u_centre       = 0.796158
+ v_limit_0      = 0.21715652
+ v_limit_15     = 0.16711935
+ v_logic        = 0.03
