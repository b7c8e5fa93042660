dc_table: resistance, current and varactor bias of all 16 band codes
* ==============================================================================
* dc_table.sp    R, I and VVAR of the VECA at every code
* ==============================================================================

.param code = 0

* ------------------------------------------------------------------------------
* Supplies and pins
* ------------------------------------------------------------------------------

Vsupply     vdd        0          {vdd}
Biref       vdd        iref       I = 20u
Riref       vdd        iref       10meg
Vtrim0      trim0      0          0
Vtrim1      trim1      0          0
Vtrim2      trim2      0          {vdd}
Vcode0      code0      0          {vdd * (code - 2 * floor(code / 2))}
Vcode1      code1      0          {vdd * (floor(code / 2) - 2 * floor(code / 4))}
Vcode2      code2      0          {vdd * (floor(code / 4) - 2 * floor(code / 8))}
Vcode3      code3      0          {vdd * floor(code / 8)}
Ven         en         0          {vdd}
Vfine       vfine      0          0.6

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

* The arrays are joined through Vprobe, so that its current is the ladder's.
Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd 0 dahlo_bias
Xdecoder    code0 code1 code2 code3 en
+           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 dahlo_decoder
Xcurrent    vvar vbp vfine
+           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vkick vdd 0 dahlo_current_array
Xkick       vkick vbp vdd 0 dahlo_kick
Vprobe      vvar       ladder     0
Xresistor   ladder
+           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd 0 dahlo_resistor_array

.include $ROOT/spice/dahlo_decoder.sp
.include $ROOT/spice/dahlo_current_array.sp
.include $ROOT/spice/dahlo_resistor_array.sp
.include $ROOT/spice/dahlo_kick.sp

* ------------------------------------------------------------------------------
* Sweep
* ------------------------------------------------------------------------------

.control
let band = 0
while band < 16
  alterparam code = $&band
  reset
  op
  let resistance = v(ladder) / i(vprobe)
  let current    = i(vprobe) * 1e6
  echo "vvar_code$&band = $&v(ladder)"
  echo "resistance_code$&band = $&resistance"
  echo "current_code$&band = $&current"
  let band = band + 1
end
.endc
