bias_startup: dahlo_bias tail reference from a supply ramp
* ==============================================================================
* bias_startup.sp    Tail reference start-up from power-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------------------

* The op analysis takes the DC values, the transient the 1 us ramp from zero
.param ramp  = 0
.param stuck = 0
Vsupply     vdd      0        dc {vdd} PWL(0 {ramp > 0 ? 0 : vdd} 1u {vdd})
Biref       vdd      iref     I = 20u * (1 + 2000e-6 * (temper - 27)) * (ramp > 0 ? min(1, time / 1u) : 1)
Riref       vdd      iref     10meg

Vtrim0      trim0    0        0
Vtrim1      trim1    0        0
Vtrim2      trim2    vdd      0

* ------------------------------------------------------------------------------
* Block and tail unit
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd 0 dahlo_bias

* One tail unit of the oscillator at its working drain voltage
Xvbn_unit   vbn_drain vbn     0        0        sg13_lv_nmos w=2u l=0.5u ng=1
Vvbn_unit   vbn_drain 0       0.1

* ------------------------------------------------------------------------------
* Restart
* ------------------------------------------------------------------------------

* Until 1 us of the restart run, 1 kohm pulls hold the start-up in the state
* that an inverter sensing sense_d kept at ff and 27 C: start high and
* sense_d low. Released, the reference must return to its one operating point.
Bstuck_start 0        xbias.start   I = {stuck} * (time < 1u ? 1m * (v(vdd) - v(xbias.start)) : 0)
Bstuck_sense xbias.sense_d 0        I = {stuck} * (time < 1u ? 1m * v(xbias.sense_d) : 0)

.control
op
let unit_dc = -i(vvbn_unit)
echo "unit_dc_ua = $&unit_dc" > bias_startup_dc.txt
alterparam ramp = 1
reset
save i(vvbn_unit)
tran 10n 20u
write bias_startup.raw i(vvbn_unit)
alterparam ramp = 0
alterparam stuck = 1
reset
save i(vvbn_unit)
tran 10n 20u
write bias_restart.raw i(vvbn_unit)
.endc
