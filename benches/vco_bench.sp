* ==============================================================================
* vco_bench.sp    Sources, drivers and divider load around dahlo_vco
* ==============================================================================
* The deck that includes this file sets the parameters code, trim, vfine_v,
* iref_tc, kick_ua, kick_sign and en_delay.

* ------------------------------------------------------------------------------
* Supplies
* ------------------------------------------------------------------------------

* Vsupply feeds the macro alone. The drivers, the reference and the divider
* have supplies of their own, so that i(vsupply) is the macro's current.
Vsupply     vdd        0          {vdd}
Vdrive      vdd_drive  0          {vdd}
Vdivider    vdd_div    0          {vdd}

* ------------------------------------------------------------------------------
* Reference current
* ------------------------------------------------------------------------------

* A B source carries the temperature law, since an I source cannot read
* temper. 10 Mohm stands for the output resistance of the reference mirror.
Biref       vdd_drive  iref       I = 20u * (1 + iref_tc * (temper - 27))
Riref       vdd_drive  iref       10meg

* ------------------------------------------------------------------------------
* Static pins
* ------------------------------------------------------------------------------

Vcode0      code0_in   0          {vdd * (code - 2 * floor(code / 2))}
Vcode1      code1_in   0          {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2      code2_in   0          {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode3      code3_in   0          {vdd * floor(code / 8)}
Vtrim0      trim0_in   0          {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1      trim1_in   0          {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2      trim2_in   0          {vdd * floor(trim / 4)}
Rcode0      code0_in   code0      1k
Rcode1      code1_in   code1      1k
Rcode2      code2_in   code2      1k
Rcode3      code3_in   code3      1k
Rtrim0      trim0_in   trim0      1k
Rtrim1      trim1_in   trim1      1k
Rtrim2      trim2_in   trim2      1k

* Loop filter output, 1 kohm with its own capacitance
Vfine       vfine_in   0          {vfine_v}
Rfine       vfine_in   vfine      1k
Cfine       vfine      0          2p

* ------------------------------------------------------------------------------
* Enable driver
* ------------------------------------------------------------------------------

* A kit buffer cell drives en from a 50 ps ramp, so that the pin sees a real
* edge and the driver's own resistance. en_delay of 0 holds en high from the
* operating point on.
Ven         en_in      0          PWL(0 {en_delay > 0 ? 0 : vdd} {en_delay + 1p} {en_delay > 0 ? 0 : vdd} {en_delay + 51p} {vdd})
Xen_driver  en         en_in      vdd_drive 0      sg13g2_buf_2

* ------------------------------------------------------------------------------
* Macro and divider
* ------------------------------------------------------------------------------

Xvco        vdd 0 en code0 code1 code2 code3 trim0 trim1 trim2 vfine iref outp outn
+           dahlo_vco
Xdivider    outp outn vdd_div 0 divider_load

* ------------------------------------------------------------------------------
* Start-up kick
* ------------------------------------------------------------------------------

* A 100 ps differential current pulse at en_delay + 0.1 ns. At 0.5 uA it
* moves the tank by about 70 uV, near the 58 uV rms of tank noise that
* sweeps/kick.sp finds, so the start-up is not hastened.
Ikick       xvco.tankp xvco.tankn PWL(0 0 {en_delay + 100p} 0 {en_delay + 110p} {kick_sign * kick_ua * 1u} {en_delay + 200p} {kick_sign * kick_ua * 1u} {en_delay + 210p} 0)
