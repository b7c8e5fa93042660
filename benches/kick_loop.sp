kick_loop: kick supply level, headroom and loop phase margin at codes 0 and 15
* ==============================================================================
* kick_loop.sp    Kick supply regulation and loop stability
* ==============================================================================

.param trim    = 4
.param iref_tc = 2000e-6

* ------------------------------------------------------------------------------
* Supply, reference and trim
* ------------------------------------------------------------------------------

Vsupply     vdd        0          {vdd}
Vdrive      vdd_drive  0          {vdd}
Biref       vdd_drive  iref       I = 20u * (1 + iref_tc * (temper - 27))
Riref       vdd_drive  iref       10meg

Vtrim0      trim0_in   0          {vdd * (trim - 2 * floor(trim / 2))}
Vtrim1      trim1_in   0          {vdd * (floor(trim / 2) - 2 * floor(trim / 4))}
Vtrim2      trim2_in   0          {vdd * floor(trim / 4)}
Rtrim0      trim0_in   trim0      1k
Rtrim1      trim1_in   trim1      1k
Rtrim2      trim2_in   trim2      1k

* ------------------------------------------------------------------------------
* Blocks
* ------------------------------------------------------------------------------

Xbias       iref trim0 trim1 trim2 vbp vbn vbs vdd 0 dahlo_bias
Xkick       vkick vbp vdd_kick 0 dahlo_kick
Vkick_meter vdd        vdd_kick   0

* ------------------------------------------------------------------------------
* Load at band codes 0 and 15
* ------------------------------------------------------------------------------

* Every kick inverter's PMOS is on at code 15, which hangs the kick
* capacitors in series with the rest of vvar's capacitance on vkick. One
* inverter of the summed width and one capacitor of the summed size, 10.8 pF,
* stand for the fifteen, and an ideal capacitor and resistor for vvar's other
* 11 pF and the ladder. With load_on at 0 the PMOS is off, as at code 0.
.param load_on = 1
Vload_gate  load_gate  0          {load_on > 0 ? 0 : vdd}
Xload_p     kick_node  load_gate  vkick     vkick     sg13_lv_pmos w=180u l=0.13u ng=90
Xload_n     kick_node  load_gate  0         0         sg13_lv_nmos w=30u  l=0.13u ng=15
Xload_c     kick_node  vvar_load                cap_cmim     w=84.8u l=84.8u
Cload_vvar  vvar_load  0          11p
Rload_vvar  vvar_load  0          5k

* ------------------------------------------------------------------------------
* Loop gain
* ------------------------------------------------------------------------------

* An AC current into the replica node moves the amplifier's reference input.
* With T the loop gain, tap / rep = T / (1 + T), so T = H / (1 - H).
Iinject     0          xkick.rep  DC 0 AC 1u

.control
op
let vkick_v    = v(vkick)
let rep_v      = v(xkick.rep)
let gate_v     = v(xkick.gate)
let headroom_v = v(vdd) - v(vkick)
let ratio_error_pct = 100 * (v(vkick) / (2 * v(xkick.rep)) - 1)
let supply_ua  = i(vkick_meter) * 1e6
echo "kick_supply_v = $&vkick_v"
echo "kick_replica_v = $&rep_v"
echo "kick_gate_v = $&gate_v"
echo "kick_headroom_v = $&headroom_v"
echo "kick_ratio_error_pct = $&ratio_error_pct"
echo "kick_supply_current_ua = $&supply_ua"

* Both loads, the smaller margin, the lower crossover and the lower gain
foreach load 0 1
  alterparam load_on = $load
  reset
  ac dec 40 1k 10g
  let closed = v(xkick.tap) / v(xkick.rep)
  let loop   = closed / (1 - closed)
  let loop_db    = db(loop)
  let loop_phase = 180 / pi * cph(loop)
  meas ac crossover when loop_db = 0
  meas ac phase_at find loop_phase at = crossover
  let margin_now = 180 + phase_at
  let gain_now   = loop_db[0]
  set margin_{$load}    = "$&margin_now"
  set crossover_{$load} = "$&crossover"
  set gain_{$load}      = "$&gain_now"
end
let margins    = vector(2)
let crossovers = vector(2)
let gains      = vector(2)
let margins[0]    = $margin_0
let margins[1]    = $margin_1
let crossovers[0] = $crossover_0 / 1e6
let crossovers[1] = $crossover_1 / 1e6
let gains[0]      = $gain_0
let gains[1]      = $gain_1
let margin        = vecmin(margins)
let crossover_mhz = vecmin(crossovers)
let loop_gain_db  = vecmin(gains)
echo "kick_loop_gain_db = $&loop_gain_db"
echo "kick_crossover_mhz = $&crossover_mhz"
echo "kick_phase_margin_deg = $&margin"

* Noise on vkick at 1 MHz with the code 15 load, which the lines that are on
* pass to vvar in the ratio of their capacitors to vvar's
noise v(vkick) iinject dec 20 1e5 1e7
setplot previous
let noise_nv = onoise_spectrum[20] * 1e9
let noise_hz = frequency[20]
echo "kick_noise_frequency_hz = $&noise_hz"
echo "kick_noise_1mhz_nv = $&noise_nv"
.endc

.include $ROOT/spice/dahlo_kick.sp
