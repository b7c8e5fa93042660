fine_path: fine input to varactor bias, gain and pole at band codes 0 to 15, trim 4, fine input 0.6 V
* ==============================================================================
* fine_path.sp    Fine input to VVAR small-signal response
* ==============================================================================

* The tail's gate is held at vss, so the operating point is the still core
* with en high and the code's sources and ladder in place.
.param code    = 0
.param trim    = 4
.param iref_tc = 2000e-6

* ------------------------------------------------------------------------------
* Supplies and reference
* ------------------------------------------------------------------------------

Vsupply     vdd        0          {vdd}
Vdrive      vdd_drive  0          {vdd}
Vdivider    vdd_div    0          {vdd}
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

Ven         en_in      0          {vdd}
Xen_driver  en         en_in      vdd_drive 0      sg13g2_buf_2

* Loop filter output, 1 kohm with its own capacitance, carrying the 1 V test
* signal
Vfine       vfine_in   0          dc 0.6 ac 1
Rfine       vfine_in   vfine      1k
Cfine       vfine      0          2p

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
* Runs
* ------------------------------------------------------------------------------

.control
save v(xvco.vvar)
foreach band 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15
  alterparam code = $band
  reset
  ac dec 20 1k 1g
  write fine_path_code{$band}.raw v(xvco.vvar)
  destroy all
end
.endc
