settling: varactor bias after the enable edge over 3 us, band codes 0 and 15
* ==============================================================================
* settling.sp    VVAR settling from en rising
* ==============================================================================

* The kick is zero, so the symmetric core stays still and the 3 us run can
* take long steps. The settling therefore leaves out the few millivolts that
* the oscillation's ripple adds to vvar.
.param code      = 0
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 100n
.param kick_ua   = 0
.param kick_sign = 1

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

.control
save v(xvco.vvar) v(en)
foreach band 0 15
  alterparam code = $band
  reset
  tran 1n 3.1u 0 1n
  write settling_code{$band}.raw v(xvco.vvar) v(en)
  destroy all
end
.endc
