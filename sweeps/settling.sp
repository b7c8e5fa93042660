settling: varactor bias after the enable edge over 3 us, band codes 0 and 15
* ==============================================================================
* settling.sp    VVAR settling from en rising
* ==============================================================================

* The tail's gate is held at vss, so the core stays still and the 3 us run can
* take long steps. The settling therefore leaves out the few millivolts that
* the oscillation's ripple adds to vvar.
.param code = 0

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

Vsupply     vdd        0          {vdd}
Vdrive      vdd_drive  0          {vdd}
Biref       vdd_drive  iref       I = 20u
Riref       vdd_drive  iref       10meg
Vtrim0      trim0      0          0
Vtrim1      trim1      0          0
Vtrim2      trim2      0          {vdd}
Vcode0      code0      0          {vdd * (code - 2 * floor(code / 2))}
Vcode1      code1      0          {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2      code2      0          {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode3      code3      0          {vdd * floor(code / 8)}
Vfine       vfine      0          0.6
Ven         en_in      0          PWL(0 0 100n 0 100.05n {vdd})
Xen_driver  en         en_in      vdd_drive 0      sg13g2_buf_2

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd 0 dahlo_bias
Xdecoder    code0 code1 code2 code3 en
+           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 dahlo_decoder
Xcore       tankp tankn vvar vbp 0 vfine en
+           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 dahlo_core
Xcoil       tankp tankn vdd 0 dahlo_coil

.include $ROOT/spice/dahlo_decoder.sp
.include $ROOT/spice/dahlo_coil.sp

.control
save v(vvar) v(en)
foreach band 0 15
  alterparam code = $band
  reset
  tran 1n 3.1u 0 1n
  write settling_code{$band}.raw v(vvar) v(en)
  destroy all
end
.endc
