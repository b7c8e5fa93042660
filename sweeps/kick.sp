kick: integrated tank noise of dahlo_vco at the enable edge, band code 8
* ==============================================================================
* kick.sp    Tank noise that sizes the start-up kick
* ==============================================================================

* en is held low, as just before the enable edge, so the tank is passive and
* its noise is the kT/C that a real start-up grows from.
.param code      = 8
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 1
.param kick_ua   = 0
.param kick_sign = 1

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

* .noise needs an input source with an AC value, even when only the output
* noise is read, so a dummy source stands in.
Vdummy      dummy      0          dc 0 ac 1
Rdummy      dummy      0          1k

.control
noise v(xvco.tankp, xvco.tankn) vdummy dec 40 100meg 100g
setplot noise2
let tank_noise_uv = onoise_total * 1e6
echo "tank_noise_uv = $&tank_noise_uv"
.endc
