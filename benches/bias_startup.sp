bias_startup: dahlo_bias tail reference from a supply ramp
* ==============================================================================
* bias_startup.sp    Tail reference start-up from power-up
* ==============================================================================

* ------------------------------------------------------------------------------
* Supply ramp and reference
* ------------------------------------------------------------------------------

* The op analysis takes the DC values, the transient the 1 us ramp from zero
.param ramp = 0
Vsupply     vdd      0        dc {vdd} PWL(0 0 1u {vdd})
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

.control
op
let unit_dc = -i(vvbn_unit)
echo "unit_dc_ua = $&unit_dc" > bias_startup_dc.txt
alterparam ramp = 1
reset
save i(vvbn_unit)
tran 10n 20u
write bias_startup.raw i(vvbn_unit)
.endc
