noise_budget: noise of vvar by device at band codes 0, 7 and 15, trim 4, fine input 0.6 V
* ==============================================================================
* noise_budget.sp    VVAR noise at 1 MHz by device
* ==============================================================================

* The operating point has en high and no kick, so the oscillator rests at its
* balanced point, as in the noise bench. The post script groups the devices.
.param code      = 0
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0
.param kick_sign = 1

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

* No output depends on this source. It only serves .noise's syntax.
Vnoise_ref  noise_ref  0          dc 0 ac 1

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* The last argument of noise, one point a summary, makes ngspice keep each
* device's spectrum in the first plot. Keep the default solver: KLU breaks
* .noise.
.control
foreach band 0 7 15
  alterparam code = $band
  reset
  op
  write noise_budget_op_code{$band}.raw v(xvco.vvar) v(xvco.tankp) v(xvco.tankn)
  noise v(xvco.vvar) vnoise_ref dec 10 1e5 1e7 1
  setplot previous
  write noise_budget_code{$band}.raw all
  destroy all
end
.endc
