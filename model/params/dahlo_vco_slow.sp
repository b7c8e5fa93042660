* DAHLO model parameters at slow, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8664
+ buffer_level   = 0.422053
+ buffer_rout    = 78.2
+ c_common       = 2e-13
+ c_couple       = 4.40894e-13
+ c_tank_0       = 1.4298911e-12
+ c_tank_1       = 1.8809994e-12
+ c_tank_2       = 2.2725625e-12
+ c_tank_3       = -1.328757e-12
+ c_tank_4       = -2.4407707e-12
+ c_vvar_0       = 2.4418708e-11
+ c_vvar_1       = -6.1662583e-12
+ fine_0         = 7.0455581e-07
+ fine_1         = -1.5476137e-05
+ fine_2         = 7.2664529e-06
+ fine_3         = 1.4758917e-05
+ fine_v1        = -1.2416255e-05
+ fine_v2        = -1.2628788e-06
+ fine_v3        = 2.020057e-05
+ i_base         = 2.2472277e-05
+ i_iref         = 1.7382453e-05
+ i_other        = 0.0022122509
+ i_unit1        = 8.7507224e-06
+ i_unit10       = 5.6999202e-06
+ i_unit11       = 5.7451729e-06
+ i_unit12       = 5.8355533e-06
+ i_unit13       = 5.9911062e-06
+ i_unit14       = 6.1749341e-06
+ i_unit15       = 6.4572678e-06
+ i_unit2        = 1.0231024e-05
+ i_unit3        = 1.0221896e-05
+ i_unit4        = 6.2313019e-06
+ i_unit5        = 6.0440943e-06
+ i_unit6        = 5.8378274e-06
+ i_unit7        = 5.7760268e-06
+ i_unit8        = 5.6941591e-06
+ i_unit9        = 5.6758177e-06
+ r_base         = 4163.9774
+ r_iref         = 29654.445
+ r_seg1         = 660.68317
+ r_seg10        = 9.7926313
+ r_seg11        = 9.9422196
+ r_seg12        = 10.230389
+ r_seg13        = 10.636782
+ r_seg14        = 11.280839
+ r_seg15        = 12.451638
+ r_seg2         = 448.71888
+ r_seg3         = 568.74588
+ r_seg4         = 10.064771
+ r_seg5         = 9.7991572
+ r_seg6         = 9.6637372
+ r_seg7         = 9.6200626
+ r_seg8         = 9.5946441
+ r_seg9         = 9.6765501
+ tail_code0     = 0.0045177343
+ tail_step      = 0.00012751791
+ trim_base      = 8.6767281
+ trim_bit0      = 0.99479829
+ trim_bit1      = 1.9936133
+ trim_bit2      = 4
+ u_centre       = 0.810863
+ v_limit_0      = 0.20255911
+ v_limit_15     = 0.16910607
+ v_logic        = 0.03
