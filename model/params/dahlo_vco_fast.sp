* DAHLO model parameters at fast, written by benches/model.py
.model dahlo_vco_va dahlo_vco_model
+ buffer_gain    = 0.8416
+ buffer_level   = 0.647033
+ buffer_rout    = 67.9
+ c_common       = 2e-13
+ c_couple       = 3.61424e-13
+ c_tank_0       = 1.8126149e-12
+ c_tank_1       = 2.0326876e-12
+ c_tank_2       = 1.7139539e-14
+ c_tank_3       = -3.0845693e-12
+ c_tank_4       = 9.9475042e-13
+ c_vvar_0       = 2.3934284e-11
+ c_vvar_1       = -4.8035507e-12
+ fine_0         = 3.1985852e-06
+ fine_1         = -2.3324401e-05
+ fine_2         = 3.890364e-06
+ fine_3         = 5.4654206e-06
+ fine_v1        = -9.095665e-06
+ fine_v2        = -3.6163366e-06
+ fine_v3        = 7.160661e-06
+ i_base         = 2.9853319e-05
+ i_iref         = 2.4000324e-05
+ i_other        = 0.0035356418
+ i_unit1        = 1.2346168e-05
+ i_unit10       = 8.415017e-06
+ i_unit11       = 8.5477481e-06
+ i_unit12       = 8.7323911e-06
+ i_unit13       = 9.0061584e-06
+ i_unit14       = 9.3187496e-06
+ i_unit15       = 9.7780746e-06
+ i_unit2        = 1.4560705e-05
+ i_unit3        = 1.461284e-05
+ i_unit4        = 8.9102584e-06
+ i_unit5        = 8.6573037e-06
+ i_unit6        = 8.3829422e-06
+ i_unit7        = 8.3290363e-06
+ i_unit8        = 8.2650795e-06
+ i_unit9        = 8.3061458e-06
+ r_base         = 3434.1603
+ r_iref         = 19031.285
+ r_seg1         = 509.2684
+ r_seg10        = 13.727711
+ r_seg11        = 15.270703
+ r_seg12        = 16.479856
+ r_seg13        = 17.568718
+ r_seg14        = 18.741817
+ r_seg15        = 20.381407
+ r_seg2         = 359.1798
+ r_seg3         = 464.92554
+ r_seg4         = 5.8405415
+ r_seg5         = 6.3707348
+ r_seg6         = 7.1368477
+ r_seg7         = 8.2988164
+ r_seg8         = 9.9102582
+ r_seg9         = 11.819681
+ tail_code0     = 0.0054478746
+ tail_step      = 0.00015566269
+ trim_base      = 8.4961341
+ trim_bit0      = 0.99340019
+ trim_bit1      = 1.9914499
+ trim_bit2      = 4
+ u_centre       = 0.873275
+ v_limit_0      = 0.27620558
+ v_limit_15     = 0.23483207
+ v_logic        = 0.03
