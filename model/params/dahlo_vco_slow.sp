* DAHLO model parameters at slow, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8664
+ buffer_level   = 0.422053
+ buffer_rout    = 78.2
+ c_common       = 2e-13
+ c_couple       = 4.40894e-13
+ c_kick         = 5.73677e-13
+ c_tank_0       = 1.4309818e-12
+ c_tank_1       = 1.8820298e-12
+ c_tank_2       = 2.2540491e-12
+ c_tank_3       = -1.3592526e-12
+ c_tank_4       = -2.3501605e-12
+ c_vvar_0       = 2.4418494e-11
+ c_vvar_1       = -6.165649e-12
+ drive          = 1.2028007
+ fine_0         = 7.0460204e-07
+ fine_1         = -1.5472771e-05
+ fine_2         = 7.2650616e-06
+ fine_3         = 1.4755438e-05
+ fine_v1        = -1.245036e-05
+ fine_v2        = -1.2674891e-06
+ fine_v3        = 2.0253884e-05
+ i_base         = 2.2403167e-05
+ i_iref         = 1.7382453e-05
+ i_other        = 0.0022121925
+ i_unit1        = 8.7265061e-06
+ i_unit10       = 5.6852342e-06
+ i_unit11       = 5.7355446e-06
+ i_unit12       = 5.8234421e-06
+ i_unit13       = 5.9789407e-06
+ i_unit14       = 6.1604303e-06
+ i_unit15       = 6.4497671e-06
+ i_unit2        = 1.0202537e-05
+ i_unit3        = 1.0194978e-05
+ i_unit4        = 6.2152984e-06
+ i_unit5        = 6.0294911e-06
+ i_unit6        = 5.8235563e-06
+ i_unit7        = 5.761902e-06
+ i_unit8        = 5.6813336e-06
+ i_unit9        = 5.6641421e-06
+ k_ripple_0     = -1.7198138e-13
+ k_ripple_1     = -3.5555539e-13
+ k_swing_0      = 5.127873e-13
+ k_swing_1      = 9.9752563e-13
+ k_swing_2      = -2.4103057e-12
+ r_base         = 4162.0364
+ r_iref         = 29654.445
+ r_seg1         = 660.77007
+ r_seg10        = 9.8937205
+ r_seg11        = 10.077627
+ r_seg12        = 10.329021
+ r_seg13        = 10.769124
+ r_seg14        = 11.411211
+ r_seg15        = 12.57943
+ r_seg2         = 448.85353
+ r_seg3         = 568.75769
+ r_seg4         = 10.153262
+ r_seg5         = 9.9232899
+ r_seg6         = 9.7505305
+ r_seg7         = 9.7060601
+ r_seg8         = 9.7157468
+ r_seg9         = 9.7607345
+ tail_code0     = 0.0045177349
+ tail_step      = 0.0001275179
+ trim_base      = 8.7205742
+ trim_bit0      = 0.99299585
+ trim_bit1      = 1.9913247
+ trim_bit2      = 4
+ u_centre       = 0.811828
+ v_limit_0      = 0.20255911
+ v_limit_15     = 0.16910607
+ v_logic        = 0.03
