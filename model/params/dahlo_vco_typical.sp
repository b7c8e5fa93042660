* DAHLO model parameters at typical, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.855
+ buffer_level   = 0.529368
+ buffer_rout    = 71.9
+ c_common       = 2e-13
+ c_couple       = 4.01143e-13
+ c_kick         = 5.21916e-13
+ c_tank_0       = 1.6120083e-12
+ c_tank_1       = 2.0803384e-12
+ c_tank_2       = 1.2724817e-12
+ c_tank_3       = -3.0477442e-12
+ c_tank_4       = -2.1402961e-12
+ c_vvar_0       = 2.4315233e-11
+ c_vvar_1       = -5.8223803e-12
+ drive          = 1.1695513
+ fine_0         = 1.6682779e-06
+ fine_1         = -2.0373818e-05
+ fine_2         = 4.7642779e-06
+ fine_3         = 1.5760113e-05
+ fine_v1        = -1.0637257e-05
+ fine_v2        = 6.1280402e-07
+ fine_v3        = 1.962165e-06
+ i_base         = 2.5337087e-05
+ i_iref         = 2.0071899e-05
+ i_other        = 0.0027813294
+ i_unit1        = 1.020852e-05
+ i_unit10       = 6.6911905e-06
+ i_unit11       = 6.7654955e-06
+ i_unit12       = 6.9124005e-06
+ i_unit13       = 7.1720798e-06
+ i_unit14       = 7.5183681e-06
+ i_unit15       = 8.0234814e-06
+ i_unit2        = 1.1953592e-05
+ i_unit3        = 1.1949403e-05
+ i_unit4        = 7.2902768e-06
+ i_unit5        = 7.0727833e-06
+ i_unit6        = 6.8317575e-06
+ i_unit7        = 6.7610876e-06
+ i_unit8        = 6.669399e-06
+ i_unit9        = 6.6524565e-06
+ k_ripple_0     = -1.7497957e-13
+ k_ripple_1     = -2.344897e-13
+ k_swing_0      = 5.6695833e-13
+ k_swing_1      = 3.9298041e-13
+ k_swing_2      = -3.4909416e-12
+ r_base         = 3785.9285
+ r_iref         = 23964.499
+ r_seg1         = 593.79546
+ r_seg10        = 9.1253194
+ r_seg11        = 9.9734576
+ r_seg12        = 11.501937
+ r_seg13        = 14.131057
+ r_seg14        = 18.196833
+ r_seg15        = 23.464741
+ r_seg2         = 406.71879
+ r_seg3         = 517.79459
+ r_seg4         = 8.3197929
+ r_seg5         = 8.1777979
+ r_seg6         = 8.1285041
+ r_seg7         = 8.1855006
+ r_seg8         = 8.3470013
+ r_seg9         = 8.6111709
+ tail_code0     = 0.0050510037
+ tail_step      = 0.00014347407
+ trim_base      = 8.5826941
+ trim_bit0      = 0.99167104
+ trim_bit1      = 1.9893008
+ trim_bit2      = 4
+ u_centre       = 0.849998
+ v_limit_0      = 0.23258655
+ v_limit_15     = 0.19782525
+ v_logic        = 0.03
