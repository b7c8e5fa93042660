* DAHLO model parameters at typical, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.855
+ buffer_level   = 0.529368
+ buffer_rout    = 71.9
+ c_common       = 2e-13
+ c_couple       = 4.01143e-13
+ c_tank_0       = 1.6105411e-12
+ c_tank_1       = 2.0812594e-12
+ c_tank_2       = 1.2974365e-12
+ c_tank_3       = -3.0371555e-12
+ c_tank_4       = -2.2677412e-12
+ c_vvar_0       = 2.4315952e-11
+ c_vvar_1       = -5.824515e-12
+ fine_0         = 1.6682144e-06
+ fine_1         = -2.0375387e-05
+ fine_2         = 4.7596052e-06
+ fine_3         = 1.5737737e-05
+ fine_v1        = -1.0626106e-05
+ fine_v2        = 6.2423139e-07
+ fine_v3        = 2.0248284e-06
+ i_base         = 2.5422326e-05
+ i_iref         = 2.0071899e-05
+ i_other        = 0.0027813252
+ i_unit1        = 1.0240229e-05
+ i_unit10       = 6.7115031e-06
+ i_unit11       = 6.7866919e-06
+ i_unit12       = 6.9338584e-06
+ i_unit13       = 7.1965782e-06
+ i_unit14       = 7.5429572e-06
+ i_unit15       = 8.0477576e-06
+ i_unit2        = 1.1990352e-05
+ i_unit3        = 1.1985824e-05
+ i_unit4        = 7.3118966e-06
+ i_unit5        = 7.0939165e-06
+ i_unit6        = 6.8526803e-06
+ i_unit7        = 6.7815431e-06
+ i_unit8        = 6.6890235e-06
+ i_unit9        = 6.6726318e-06
+ r_base         = 3785.9428
+ r_iref         = 23964.499
+ r_seg1         = 593.90869
+ r_seg10        = 9.1263783
+ r_seg11        = 9.9894611
+ r_seg12        = 11.532697
+ r_seg13        = 14.205615
+ r_seg14        = 18.255854
+ r_seg15        = 23.493942
+ r_seg2         = 406.69447
+ r_seg3         = 517.7898
+ r_seg4         = 8.289677
+ r_seg5         = 8.1631825
+ r_seg6         = 8.1140102
+ r_seg7         = 8.1711375
+ r_seg8         = 8.317718
+ r_seg9         = 8.6121724
+ tail_code0     = 0.0050510047
+ tail_step      = 0.00014347429
+ trim_base      = 8.5528168
+ trim_bit0      = 0.99252266
+ trim_bit1      = 1.9902522
+ trim_bit2      = 4
+ u_centre       = 0.848912
+ v_limit_0      = 0.23258655
+ v_limit_15     = 0.19782457
+ v_logic        = 0.03
