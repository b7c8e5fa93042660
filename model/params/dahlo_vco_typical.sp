* DAHLO model parameters at typical, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8552
+ buffer_level   = 0.529371
+ buffer_rout    = 71.9
+ c_code_0       = -6.5025605e-16
+ c_code_1       = 3.8045861e-14
+ c_code_2       = 9.9137322e-15
+ c_common       = 2e-13
+ c_couple       = 4.01143e-13
+ c_kick         = 5.21916e-13
+ c_tank_0       = 1.5826069e-12
+ c_tank_1       = 1.8922048e-12
+ c_tank_2       = 7.1277309e-13
+ c_tank_3       = -1.7263357e-12
+ c_tank_4       = -8.73324e-13
+ c_vvar_0       = 2.4374615e-11
+ c_vvar_1       = -5.7606565e-12
+ drive          = 1.1391426
+ drive_slope    = 0.0049192547
+ fine_0         = 1.6447347e-06
+ fine_1         = -2.0459604e-05
+ fine_2         = 4.8040007e-06
+ fine_3         = 1.5619564e-05
+ fine_v1        = -1.0539211e-05
+ fine_v2        = 4.7062119e-07
+ fine_v3        = 2.0232278e-06
+ i_base         = 2.4820415e-05
+ i_iref         = 2.0071899e-05
+ i_other        = 0.0028062688
+ i_unit1        = 6.4829419e-06
+ i_unit10       = 3.4253289e-06
+ i_unit11       = 3.1788642e-06
+ i_unit12       = 3.0550507e-06
+ i_unit13       = 1.8641656e-06
+ i_unit14       = 2.0103949e-06
+ i_unit15       = 2.2513658e-06
+ i_unit2        = 6.4953583e-06
+ i_unit3        = 6.5158713e-06
+ i_unit4        = 1.105839e-05
+ i_unit5        = 1.2681909e-05
+ i_unit6        = 1.4562416e-05
+ i_unit7        = 7.695116e-06
+ i_unit8        = 7.7024784e-06
+ i_unit9        = 7.7424221e-06
+ k_ripple_0     = -1.5720272e-13
+ k_ripple_1     = -2.3960851e-13
+ k_swing_0      = 5.3903704e-13
+ k_swing_1      = 5.024406e-13
+ k_swing_2      = -2.9539576e-12
+ path_0         = 7.3359145
+ path_1         = 37.527326
+ path_2         = 9.6022373
+ path_3         = -42.715735
+ path_centre    = 0.36886781
+ r_base         = 4655.6452
+ r_iref         = 23964.499
+ r_seg1         = 106.57756
+ r_seg10        = -112.77371
+ r_seg11        = -114.17445
+ r_seg12        = -113.65269
+ r_seg13        = -155.15282
+ r_seg14        = -155.066
+ r_seg15        = -155.6812
+ r_seg2         = 106.45113
+ r_seg3         = 104.73427
+ r_seg4         = 513.76211
+ r_seg5         = 466.26655
+ r_seg6         = 423.17061
+ r_seg7         = 36.411649
+ r_seg8         = 36.715
+ r_seg9         = 37.293938
+ tail_code0     = 0.0064482194
+ tail_step      = 0.00023487234
+ trim_base      = 8.5722682
+ trim_bit0      = 0.99052566
+ trim_bit1      = 1.9881406
+ trim_bit2      = 4
+ u_centre       = 0.8330435
+ v_limit_0      = 0.2515327
+ v_limit_15     = 0.19823457
+ v_logic        = 0.03
