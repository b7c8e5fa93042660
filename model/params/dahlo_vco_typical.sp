* DAHLO model parameters at typical, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.855
+ buffer_level   = 0.529368
+ buffer_rout    = 71.9
+ c_common       = 2e-13
+ c_couple       = 4.01143e-13
+ c_kick         = 5.21916e-13
+ c_tank_0       = 1.6119439e-12
+ c_tank_1       = 2.0820889e-12
+ c_tank_2       = 1.279742e-12
+ c_tank_3       = -3.0598434e-12
+ c_tank_4       = -2.2219875e-12
+ c_vvar_0       = 2.4315232e-11
+ c_vvar_1       = -5.8223554e-12
+ drive          = 1.1675675
+ fine_0         = 1.6682779e-06
+ fine_1         = -2.0374206e-05
+ fine_2         = 4.7655916e-06
+ fine_3         = 1.5763437e-05
+ fine_v1        = -1.0634621e-05
+ fine_v2        = 6.0697435e-07
+ fine_v3        = 1.9411832e-06
+ i_base         = 2.5337087e-05
+ i_iref         = 2.0071899e-05
+ i_other        = 0.0027813285
+ i_unit1        = 1.0208314e-05
+ i_unit10       = 6.6917058e-06
+ i_unit11       = 6.7657536e-06
+ i_unit12       = 6.9123997e-06
+ i_unit13       = 7.1728626e-06
+ i_unit14       = 7.5188956e-06
+ i_unit15       = 8.0226955e-06
+ i_unit2        = 1.1953573e-05
+ i_unit3        = 1.1949373e-05
+ i_unit4        = 7.2902763e-06
+ i_unit5        = 7.0722707e-06
+ i_unit6        = 6.832269e-06
+ i_unit7        = 6.7608299e-06
+ i_unit8        = 6.6696556e-06
+ i_unit9        = 6.6516812e-06
+ k_ripple_0     = -1.7575613e-13
+ k_ripple_1     = -2.3568807e-13
+ k_swing_0      = 5.6612174e-13
+ k_swing_1      = 3.9884521e-13
+ k_swing_2      = -3.4718828e-12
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
+ tail_code0     = 0.0050510047
+ tail_step      = 0.00014347429
+ trim_base      = 8.5826823
+ trim_bit0      = 0.99169073
+ trim_bit1      = 1.9892612
+ trim_bit2      = 4
+ u_centre       = 0.8499975
+ v_limit_0      = 0.23258655
+ v_limit_15     = 0.19782457
+ v_logic        = 0.03
