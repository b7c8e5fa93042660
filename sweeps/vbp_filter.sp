vbp_filter: resistance and corner of the vbp filter at its operating point, band code 7
* ==============================================================================
* vbp_filter.sp    Resistance and corner of the vbp filter
* ==============================================================================

* The macro rests at its balanced operating point with en high and no kick,
* so the filter sees the array's gates as it does in operation. Every unit
* conducts at every code, so the code does not move vbp's load.
.param code      = 7
.param trim      = 4
.param vfine_v   = 0.6
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0
.param kick_sign = 1

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/spice/dahlo_vco.sp

* Test currents into both ends of the resistor, zero at the operating point
Itest_vbp   0          xvco.vbp           dc 0 ac 0
Itest_diode 0          xvco.xbias.pdiode  dc 0 ac 0

* ------------------------------------------------------------------------------
* Runs
* ------------------------------------------------------------------------------

* At 1 Hz the 10 pF on vbp and the gate leakage take under 0.1 % of the test
* current, so the voltage across the resistor per unit current is its
* resistance. The corner is read from the diode node to vbp, as the diode's
* noise reaches vbp.
.control
op
let source_gate = v(xvco.xbias.pdiode)
let drain_source = v(xvco.vbp) - v(xvco.xbias.pdiode)
echo "filter_vsg_v = $&source_gate"
let drain_source = drain_source * 1e3
echo "filter_vds_mv = $&drain_source"
destroy all

alter itest_vbp acmag = 1
ac lin 1 1 1
let resistance = real(v(xvco.vbp) - v(xvco.xbias.pdiode)) / 1e6
echo "filter_r_mohm = $&resistance"
destroy all
alter itest_vbp acmag = 0

alter itest_diode acmag = 1
ac dec 40 10 1e7
let transfer = abs(v(xvco.vbp) / v(xvco.xbias.pdiode))
let target = transfer[0] / sqrt(2)
meas ac corner when transfer = $&target fall = 1
let corner_khz = corner / 1e3
echo "filter_corner_khz = $&corner_khz"
meas ac at_1mhz find transfer at = 1e6
let attenuation = 1 / at_1mhz
echo "filter_attenuation_1mhz = $&attenuation"
.endc
.end
