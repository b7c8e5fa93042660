supply: dahlo_vco supply current while oscillating, band codes 0 and 15, fine input 0.2 V
* ==============================================================================
* supply.sp    Supply current from a transient
* ==============================================================================

.param code      = 0
.param trim      = 4
.param vfine_v   = 0.2
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0.5
.param kick_sign = {sgn(agauss(0, 1, 1))}

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/benches/dahlo_vco_static.sp

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* Fine input 0.2 V draws the most, since the fine PMOS input then conducts
* fully. The post script averages over whole cycles of the last 8 ns.
.control
save v(outp) v(outn) i(vsupply)
foreach band 0 15
  alterparam code = $band
  reset
  tran 2p 25n
  write supply_code{$band}.raw v(outp) v(outn) i(vsupply)
  destroy all
end
.endc
