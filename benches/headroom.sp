headroom: current-source Vsd at band code 15, trim 7, fine input 0.2 V
* ==============================================================================
* headroom.sp    Smallest source Vsd where vvar is highest
* ==============================================================================

* Code 15 with the top trim and the lowest fine input puts vvar at its
* highest, so every source of the array has its least Vsd here.
.param code      = 15
.param trim      = 7
.param vfine_v   = 0.2
.param iref_tc   = 2000e-6
.param en_delay  = 0
.param kick_ua   = 0
.param kick_sign = 1

.include $ROOT/benches/vco_bench.sp
.include $ROOT/benches/divider_load.sp
.include $ROOT/benches/dahlo_vco_static.sp

.control
op
let drains = vector(16)
let drains[0] = v(xvco.vvar)
let drains[1] = v(xvco.xcore.xcurrent_s1)
let drains[2] = v(xvco.xcore.xcurrent_s2)
let drains[3] = v(xvco.xcore.xcurrent_s3)
let drains[4] = v(xvco.xcore.xcurrent_s4)
let drains[5] = v(xvco.xcore.xcurrent_s5)
let drains[6] = v(xvco.xcore.xcurrent_s6)
let drains[7] = v(xvco.xcore.xcurrent_s7)
let drains[8] = v(xvco.xcore.xcurrent_s8)
let drains[9] = v(xvco.xcore.xcurrent_s9)
let drains[10] = v(xvco.xcore.xcurrent_s10)
let drains[11] = v(xvco.xcore.xcurrent_s11)
let drains[12] = v(xvco.xcore.xcurrent_s12)
let drains[13] = v(xvco.xcore.xcurrent_s13)
let drains[14] = v(xvco.xcore.xcurrent_s14)
let drains[15] = v(xvco.xcore.xcurrent_s15)
let smallest_vsd = v(vdd) - vecmax(drains)
let vvar_v = v(xvco.vvar)
echo "smallest_vsd_v = $&smallest_vsd"
echo "vvar_v = $&vvar_v"
.endc
