oscillation: dahlo_vco at band codes 0, 8 and 15, trim 4, fine input 0.6 V
* ==============================================================================
* oscillation.sp    Steady oscillation at three band codes
* ==============================================================================

.param code      = 8
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0.5
.param kick_sign = {sgn(agauss(0, 1, 1))}

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Each run starts from the operating point with en high, and the kick starts
* the oscillation. The post script reads the three raw files.
.control
save v(outp) v(outn) v(xvco.tankp) v(xvco.tankn) v(xvco.vvar) i(vsupply)
foreach band 0 8 15
  alterparam code = $band
  reset
  tran 2p 25n
  write oscillation_code{$band}.raw v(outp) v(outn) v(xvco.tankp) v(xvco.tankn) v(xvco.vvar) i(vsupply)
  destroy all
end
.endc
