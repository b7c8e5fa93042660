settling: varactor bias after the enable edges and the band-code changes 0 to 15 and 15 to 0
* ==============================================================================
* settling.sp    VVAR settling after enable and code changes
* ==============================================================================

* The tail's gate is held at vss, so the core stays still and the 10.6 us run
* can take long steps. The settling therefore leaves out the few millivolts
* that the oscillation's ripple adds to vvar.

* ------------------------------------------------------------------------------
* Schedule
* ------------------------------------------------------------------------------

* en rises at code 0, the code steps up and down while enabled, then en falls,
* the code goes to 15 while disabled, and en rises at code 15. Each event has
* 2 us or more before the next.
.param edge         = 50p
.param enable_first = 0.1u
.param code_up      = 2.1u
.param code_down    = 4.1u
.param disable      = 6.1u
.param code_idle_up = 6.6u
.param enable_again = 8.6u

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

.param iref_tc = 2000e-6

Vsupply     vdd        0          {vdd}
Vdrive      vdd_drive  0          {vdd}
Vdivider    vdd_div    0          {vdd}
Biref       vdd_drive  iref       I = 20u * (1 + iref_tc * (temper - 27))
Riref       vdd_drive  iref       10meg

* ------------------------------------------------------------------------------
* Static pins, trim code and fine input 0.6 V
* ------------------------------------------------------------------------------

* Production trims are 4 at typical, 2 at slow and 5 at fast (--at trim_code=N)
.param trim_code = 4
.param trim_bit0 = {trim_code - 2 * floor(trim_code / 2)}
.param trim_bit1 = {floor(trim_code / 2) - 2 * floor(trim_code / 4)}
.param trim_bit2 = {floor(trim_code / 4)}

Vtrim0      trim0_in   0          {vdd * trim_bit0}
Vtrim1      trim1_in   0          {vdd * trim_bit1}
Vtrim2      trim2_in   0          {vdd * trim_bit2}
Rtrim0      trim0_in   trim0      1k
Rtrim1      trim1_in   trim1      1k
Rtrim2      trim2_in   trim2      1k

Vfine       vfine_in   0          0.6
Rfine       vfine_in   vfine      1k
Cfine       vfine      0          2p

* ------------------------------------------------------------------------------
* Code and enable drivers
* ------------------------------------------------------------------------------

* Kit buffer cells drive the pins from 50 ps ramps. All four code bits move
* together, so the code steps between 0 and 15.
Ven         en_in      0          PWL(0 0 {enable_first} 0 {enable_first + edge} {vdd}
+                                     {disable} {vdd} {disable + edge} 0
+                                     {enable_again} 0 {enable_again + edge} {vdd})
Vcode       code_in    0          PWL(0 0 {code_up} 0 {code_up + edge} {vdd}
+                                     {code_down} {vdd} {code_down + edge} 0
+                                     {code_idle_up} 0 {code_idle_up + edge} {vdd})

Xen_driver  en         en_in      vdd_drive 0      sg13g2_buf_2
Xcode0_drv  code0      code_in    vdd_drive 0      sg13g2_buf_2
Xcode1_drv  code1      code_in    vdd_drive 0      sg13g2_buf_2
Xcode2_drv  code2      code_in    vdd_drive 0      sg13g2_buf_2
Xcode3_drv  code3      code_in    vdd_drive 0      sg13g2_buf_2

* ------------------------------------------------------------------------------
* Macro and divider
* ------------------------------------------------------------------------------

Xvco        vdd 0 en code0 code1 code2 code3 trim0 trim1 trim2 vfine iref outp outn
+           dahlo_vco
Xdivider    outp outn vdd_div 0 divider_load

* The tail's gate node is held at vss, so the oscillator stays still while
* the arrays, the decoder and the enable work as in the macro. The bias's vbn
* branch then sinks its 40 uA into this source.
Vhold_tail  xvco.vbn   0          0

.include $ROOT/spice/dahlo_vco.sp
.include $ROOT/benches/divider_load.sp

* ------------------------------------------------------------------------------
* Transient
* ------------------------------------------------------------------------------

.control
save v(xvco.vvar) v(en) v(code3)
tran 1n 10.6u 0 1n
write settling.raw v(xvco.vvar) v(en) v(code3)
.endc
