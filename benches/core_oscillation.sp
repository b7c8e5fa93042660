core_oscillation: dahlo_vco with the extracted core at band codes 0 and 15, trim 4, fine input 0.6 V
* ==============================================================================
* core_oscillation.sp    Whole VCO around the extracted core
* ==============================================================================

.param code      = 0
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0.5
.param kick_sign = {sgn(agauss(0, 1, 1))}

* Only dahlo_core is a cell of this configuration, so the blocks around it
* come in here as schematics.
.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/benches/dahlo_vco_static.sp
.include $ROOT/spice/dahlo_bias.sp
.include $ROOT/spice/dahlo_buffer.sp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

.control
save v(outp) v(outn)
foreach band 0 15
  alterparam code = $band
  reset
  tran 2p 25n
  write core_oscillation_code{$band}.raw v(outp) v(outn)
  destroy all
end
.endc
