# ==============================================================================
# model.py    Characterisation, fit and check of the Verilog-A model
# ==============================================================================

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure, model_fit, model_run
from dahlo import trim as trim_tool

CODES          = range(16)
BANDS          = (0, 5, 10, 15)
FINE_V         = (0.2, 0.6, 1.0)
TRIM           = 4
WORKERS        = 4
STOP_S         = 25e-9
HELD_STOP_S    = 12e-9
WINDOW_S       = 8e-9
HELD_WINDOW_S  = 6e-9
SWING_WINDOW_S = 4e-9
CORRECTIONS    = 2
HELD_KICK_UA   = 20
HELD_POINTS    = 9
TRIM_POINTS    = 7
CODE_POINTS    = ((1, 7), (3, 7), (5, -7), (7, -7))
MODEL_TOP      = ROOT / "model/dahlo_vco_model.sp"

# ------------------------------------------------------------------------------
# Block decks
# ------------------------------------------------------------------------------

# The core, bias and buffer as the macro holds them, with static thermometer
# lines, and the tank held at vdd by sources whose currents give the tail.
# delta splits the tank for the pair's transconductance, and vbp_off turns
# the array sources off, which leaves the fine current alone on vvar. vbp
# stays loaded by the core, since the array's gate leakage through the bias
# filter's resistor lowers the sources' current by about 0.3 %.
BLOCKS = """model: DC and small-signal characterisation of the blocks
.include "{header}"
.include "{netlist}"

.param code     = 0
.param trim     = 4
.param vfine_v  = 0.6
.param delta    = 0
.param vbp_off  = 0

Vsupply     vdd        0          {{vdd}}
Vdrive      vdd_drive  0          {{vdd}}
Vdivider    vdd_div    0          {{vdd}}
Biref       vdd_drive  iref       I = {iref}
Riref       vdd_drive  iref       10meg
Vcode0      code0      0          {{vdd * (code - 2 * floor(code / 2))}}
Vcode1      code1      0          {{vdd * (floor(code / 2) - 2 * floor(code / 4))}}
Vcode2      code2      0          {{vdd * (floor(code / 4) - 2 * floor(code / 8))}}
Vcode3      code3      0          {{vdd * floor(code / 8)}}
Vtrim0      trim0      0          {{vdd * (trim - 2 * floor(trim / 2))}}
Vtrim1      trim1      0          {{vdd * (floor(trim / 2) - 2 * floor(trim / 4))}}
Vtrim2      trim2      0          {{vdd * floor(trim / 4)}}
Ven         en         0          {{vdd}}
Vfine       vfine      0          {{vfine_v}} ac 0
Iinject     0          vvar       0 ac 0
Vtank_p     tankp      vdd        {{delta / 2}}
Vtank_n     tankn      vdd        {{-delta / 2}}

Xlines      t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vdd_drive 0 static_lines
Xbias       iref trim0 trim1 trim2 vbp_bias vbn vbs vdd 0 dahlo_bias
Rvbp        vbp_bias   vbp        {{vbp_off > 0.5 ? 1e12 : 1m}}
Bvbp_off    vdd        vbp        I = {{vbp_off}} * (v(vdd) - v(vbp))
Xcore       tankp tankn vvar vbp vbn vfine en
+           t0 t1 t2 t3 t4 t5 t6 t7 t8 t9 t10 t11 t12 t13 t14
+           b0 b1 b2 b3 b4 b5 b6 b7 b8 b9 b10 b11 b12 b13 b14 vkick vdd 0 dahlo_core
Xkick       vkick vbp vdd 0 dahlo_kick
Xbuffer     tankp tankn outp outn vbs en vdd 0 dahlo_buffer
Xdivider    outp outn vdd_div 0 divider_load
Itest       0          xbuffer.followp 0

.include "{root}/benches/static_lines.sp"
.include "{root}/benches/divider_load.sp"
.include "{root}/spice/dahlo_kick.sp"

.control
let pi2 = 2 * 3.14159265358979

* Every code: vvar, tail, supply, and the node's conductance and capacitance
let band = 0
while band < 16
  alterparam code = $&band
  reset
  op
  let tail = -i(vtank_p) - i(vtank_n)
  let supply = -i(vsupply)
  echo "char code$&band vvar $&v(vvar)"
  echo "char code$&band tail $&tail"
  echo "char code$&band supply $&supply"
  echo "char code$&band iref $&v(iref)"
  echo "char code$&band follow $&v(xbuffer.followp)"
  echo "char code$&band kick $&v(vkick)"
  alter iinject acmag = 1
  ac lin 1 1e3 1e3
  let conductance = real(1 / v(vvar))
  echo "char code$&band conductance $&conductance"
  ac lin 1 1e6 1e6
  let capacitance = imag(1 / v(vvar)) / (pi2 * 1e6)
  echo "char code$&band capacitance $&capacitance"
  alter iinject acmag = 0
  destroy all
  alter vfine acmag = 1
  ac dec 40 1e4 1e8
  let gain = abs(v(vvar))
  let target = gain[0] / sqrt(2)
  meas ac corner when gain = $&target fall = 1
  echo "char code$&band pole $&corner"
  alter vfine acmag = 0
  destroy all
  alterparam delta = 0.01
  reset
  op
  let split = (i(vtank_p) - i(vtank_n)) / 0.01
  echo "char code$&band transconductance $&split"
  echo "char code$&band follow_split $&v(xbuffer.followp)"
  alterparam delta = 0
  let band = band + 1
end

* Fine path's V-I sweep at codes 0, 5, 10 and 15
foreach band 0 5 10 15
  alterparam code = $band
  reset
  dc vfine 0.1 1.1 0.05
  echo "char code$band fine_vfine $&v(vfine)"
  echo "char code$band fine_vvar $&v(vvar)"
  destroy all
end

* Fine current alone, array sources off
alterparam vbp_off = 1
alterparam code = 0
reset
op
echo "char code0 fine_only_vvar $&v(vvar)"
alterparam vbp_off = 0

* Trim at codes 0 and 15
foreach band 0 15
  alterparam code = $band
  foreach trimcode 0 1 2 3 4 5 6 7
    alterparam trim = $trimcode
    reset
    op
    echo "char code$band trim$trimcode $&v(vvar)"
  end
  alterparam trim = 4
end

* Follower output resistance
alterparam code = 0
reset
alter itest dc = 10u
op
echo "char code0 follow_loaded $&v(xbuffer.followp)"
.endc
.end
"""

# The tank's own network (coil, loss estimate, wiring) on a differential
# source at each held point's vvar and frequency.
NETWORK = """model: admittance of the tank network
.include "{header}"
.param vvar_hold = 0.3
Vsupply     vdd        0          {{vdd}}
Vvvar       vvar       0          {{vvar_hold}}
Vdrive_p    tankp      vdd        0 ac 0.5
Vdrive_n    tankn      vdd        0 ac -0.5
Xtank       tankp tankn vvar vdd 0 dahlo_tank
.include "{root}/spice/dahlo_tank.sp"
.control
{points}
.endc
.end
"""

NETWORK_POINT = """alterparam vvar_hold = {vvar:.6g}
reset
ac lin 1 {frequency:.9g} {frequency:.9g}
let susceptance = imag(-2 * i(vdrive_p))
echo "char point{index} susceptance $&susceptance"
destroy all
"""

# The buffer's coupling capacitor at the oscillation, and each kick capacitor
CAPACITORS = """model: MIM capacitors of the buffer and the current array
.include "{header}"
Vcouple     couple     0          0 ac 1
Xcouple     couple     0          cap_cmim     w={couple[0]} l={couple[1]}
{kick_lines}
.control
ac lin 1 5.6e9 5.6e9
let capacitance = imag(-i(vcouple)) / (2 * 3.14159265358979 * 5.6e9)
echo "char buffer capacitance $&capacitance"
destroy all
ac lin 1 1e6 1e6
{kick_echoes}
.endc
.end
"""

KICK_LINE = """Vkick{line}     kick{line}      0          0 ac 1
Xkick{line}     kick{line}      0          cap_cmim     w={w} l={l}"""

KICK_ECHO = ('let capacitance = imag(-i(vkick{line})) / (2 * 3.14159265358979 * 1e6)\n'
             'echo "char kick{line} capacitance $&capacitance"')

MODEL_POLES = """
.control
let band = 0
while band < 16
  alterparam code = $&band
  reset
  alter vfine acmag = 1
  ac dec 40 1e4 1e8
  let gain = abs(v(xvco.vvar))
  let target = gain[0] / sqrt(2)
  meas ac corner when gain = $&target fall = 1
  echo "char code$&band pole $&corner"
  destroy all
  let band = band + 1
end
.endc
.end
"""


def capacitor_size(source, device) -> tuple[str, str]:
    text = (ROOT / source).read_text()
    found = re.search(rf"^{device}\s.*cap_cmim\s+w=(\S+)\s+l=(\S+)", text, re.MULTILINE)
    if not found:
        raise model_fit.FitError(f"{source} has no {device} line")
    return found[1], found[2]


# ------------------------------------------------------------------------------
# Transient runs
# ------------------------------------------------------------------------------

class Runs:
    def __init__(self, folder, header, netlist, pool=None):
        self.folder = folder
        self.header = header
        self.netlist = netlist
        self.pool = pool or ThreadPoolExecutor(max_workers=WORKERS)

    def oscillation(self, label, band, fine, *, model=None, hold=None, trim=TRIM):
        return self.pool.submit(self._oscillation, label, band, fine, model, hold, trim)

    def _oscillation(self, label, band, fine, model, hold, trim):
        view = "model" if model else "transistors"
        title = f"model: dahlo_vco ({view}) at trim {trim}, band code {band}, fine input {fine:g} V"
        held = hold is not None
        return model_run.oscillation(self.folder / "runs" / label, title, self.header, self.netlist,
                                     band, trim, fine, top=MODEL_TOP if model else deck.STATIC_TOP,
                                     card=model, hold=hold, kick_ua=HELD_KICK_UA if held else deck.KICK_UA,
                                     stop_s=HELD_STOP_S if held else STOP_S,
                                     window_s=HELD_WINDOW_S if held else WINDOW_S)

    def trim_source(self, card):
        def frequencies(trim):
            runs = [self.oscillation(f"model_trim{trim}_code{band}", band, trim_tool.FINE_V, model=card, trim=trim)
                    for band in trim_tool.BANDS]
            low, high = (run.result().frequency for run in runs)
            return low, high
        return frequencies

    def model_poles(self, card, trim):
        folder = self.folder / "runs" / "model_poles"
        folder.mkdir(parents=True, exist_ok=True)
        title = "model: fine path of the model at every band code"
        text = deck.vco_head(title, self.header, self.netlist, 0, trim, 0.6, top=MODEL_TOP)
        table = model_fit.read_characterisation(deck.run(folder, "run", text + f'.include "{card}"\n' + MODEL_POLES))
        return np.array([model_fit.one(table, f"code{band}", "pole") for band in CODES])

    def close(self):
        self.pool.shutdown(wait=True, cancel_futures=True)


def swing_coefficients(run) -> tuple[float, float]:
    """Mean and in-cycle charge on the held vvar per unit of vd^2."""
    time, current, tankp, tankn = measure.vectors(run.raw, ["time", "i(vhold)", "v(xvco.tankp)", "v(xvco.tankn)"])
    return (model_fit.swing_charge(time, current, tankp - tankn, SWING_WINDOW_S),
            model_fit.ripple_charge(time, current, tankp - tankn, SWING_WINDOW_S))


# ------------------------------------------------------------------------------
# Fit
# ------------------------------------------------------------------------------

def fit_blocks(table, vdd, iref) -> dict[str, float]:
    vvar = np.array([model_fit.one(table, f"code{band}", "vvar") for band in CODES])
    conductance = np.array([model_fit.one(table, f"code{band}", "conductance") for band in CODES])
    fine_centre = model_fit.one(table, "code0", "fine_only_vvar") * conductance[0]
    parameters = model_fit.bias_law(vvar, conductance, fine_centre)
    currents = np.array([parameters["i_base"]]
                        + [parameters[f"i_unit{unit}"] for unit in range(1, 16)]).cumsum()

    # Fine law from four codes, since the U-shaped ladder puts codes 5 and
    # 10 at vvar levels between the end codes' sweeps
    vfine, level, fine = [], [], []
    for band in BANDS:
        sweep = table[f"code{band}", "fine_vfine"]
        vvar_sweep = table[f"code{band}", "fine_vvar"]
        inside = (sweep > 0.15) & (sweep < 1.05)
        vfine.append(sweep[inside])
        level.append(vvar_sweep[inside])
        fine.append(conductance[band] * vvar_sweep[inside] - currents[band])
    parameters |= model_fit.fine_law(np.concatenate(vfine), np.concatenate(level), np.concatenate(fine),
                                     fine_centre)

    # Trim law, the array's scale at code 0 and code 15
    scale = []
    for step in range(model_fit.TRIM_CODES):
        ratios = [(conductance[band] * model_fit.one(table, f"code{band}", f"trim{step}") - fine_centre) / currents[band]
                  for band in (0, 15)]
        scale.append(np.mean(ratios))
    parameters |= model_fit.trim_law(scale)

    # Decoupling on vvar
    capacitance = np.array([model_fit.one(table, f"code{band}", "capacitance") for band in CODES])
    parameters |= model_fit.line_law(vvar, capacitance, ("c_vvar_0", "c_vvar_1"))
    parameters |= model_fit.path_law(vvar)

    # Tail and pair
    tail = np.array([model_fit.one(table, f"code{band}", "tail") for band in CODES])
    line = model_fit.line_law(np.arange(16), tail, ("tail_code0", "tail_slope"))
    parameters["tail_code0"] = line["tail_code0"]
    parameters["tail_step"] = -line["tail_slope"]
    for band in (0, 15):
        slope = model_fit.one(table, f"code{band}", "transconductance")
        if not slope > 0:
            raise model_fit.FitError(f"the pair gives no positive transconductance at code {band}")
        parameters[f"v_limit_{band}"] = tail[band] / slope

    # Reference, buffer and supply
    # The pin takes the bench's 10 Mohm leak from vdd beside the source
    pin_voltage = model_fit.one(table, "code0", "iref")
    pin_current = iref + (vdd - pin_voltage) / 10e6
    parameters["r_iref"] = pin_voltage / pin_current
    parameters["i_iref"] = pin_current
    follow = model_fit.one(table, "code0", "follow")
    parameters["buffer_level"] = follow
    parameters["buffer_rout"] = (model_fit.one(table, "code0", "follow_loaded") - follow) / 10e-6
    parameters["buffer_gain"] = (model_fit.one(table, "code0", "follow_split") - follow) / 0.005
    supply = np.array([model_fit.one(table, f"code{band}", "supply") for band in CODES])
    parameters["i_other"] = float(np.mean(supply - tail - currents[-1]))

    # Kick supply against the model's own base current and base resistance
    kick = np.array([model_fit.one(table, f"code{band}", "kick") for band in CODES])
    parameters["kick_ratio"] = float(np.mean(kick)) / (parameters["i_base"] * parameters["r_base"])
    # The pass device's headroom once vkick saturates, 43 mV in the kick_loop
    # bench at fast, trim 7 and 1.05 V
    parameters["kick_drop"] = 0.04
    return parameters


# ------------------------------------------------------------------------------
# Characterisation and fit
# ------------------------------------------------------------------------------

def characterise(folder, header, netlist, vdd, iref, points=HELD_POINTS,
                 code_points=CODE_POINTS) -> tuple[dict, dict, np.ndarray, list[int]]:
    """The block table, the parameters fitted from it, and the held runs' vvar and band codes."""
    # Blocks
    blocks = folder / "blocks"
    blocks.mkdir(parents=True, exist_ok=True)
    text = BLOCKS.format(header=header, netlist=netlist, root=ROOT,
                         iref=f"{iref:.6g}")
    table = model_fit.read_characterisation(deck.run(blocks, "blocks", text))
    kicks = [capacitor_size("spice/dahlo_current_array.sp", f"Xkick{line}") for line in range(15)]
    kick_lines = "\n".join(KICK_LINE.format(line=line, w=w, l=l) for line, (w, l) in enumerate(kicks))
    kick_echoes = "\n".join(KICK_ECHO.format(line=line) for line in range(15))
    text = CAPACITORS.format(header=header, couple=capacitor_size("spice/dahlo_buffer.sp", "Xcouple_p"),
                             kick_lines=kick_lines, kick_echoes=kick_echoes)
    table |= model_fit.read_characterisation(deck.run(blocks, "capacitors", text))
    parameters = fit_blocks(table, vdd, iref)
    parameters["c_couple"] = model_fit.one(table, "buffer", "capacitance")
    for line in range(15):
        parameters[f"c_kick{line + 1}"] = model_fit.one(table, f"kick{line}", "capacitance")
    parameters["v_logic"] = 0.03
    parameters["c_common"] = 0.2e-12

    # VVAR range of the fine input at the end codes
    fine_low = np.interp(1.0, table["code0", "fine_vfine"], table["code0", "fine_vvar"])
    fine_high = np.interp(0.2, table["code15", "fine_vfine"], table["code15", "fine_vvar"])
    levels = np.linspace(min(fine_low, fine_high) - 0.02, max(fine_low, fine_high) + 0.02, points)
    vvar_codes = np.array([model_fit.one(table, f"code{band}", "vvar") for band in CODES])
    held_bands = [int(np.argmin(np.abs(vvar_codes - level))) for level in levels]

    # Four more held runs, each at a code far from its level's own, which
    # give the tank law its term in the code
    for index, shift in code_points:
        levels = np.append(levels, levels[index])
        held_bands.append(int(np.clip(held_bands[index] + shift, 0, 15)))
    return table, parameters, levels, held_bands


def start_held(runs, levels, held_bands) -> list:
    return [runs.oscillation(f"held{index}", band, 0.6, hold=level)
            for index, (band, level) in enumerate(zip(held_bands, levels))]


def fit_tank(folder, header, corner, vdd, runs, parameters, levels, held_bands, held) -> tuple[Path, dict]:
    """The model card of the corner from the held runs, and their amplitude and the fitted drive."""
    blocks = folder / "blocks"
    held = [run.result() for run in held]
    frequency = np.array([run.frequency for run in held])
    amplitude = np.array([run.amplitude for run in held])
    swing, ripple = np.array([swing_coefficients(run) for run in held]).T

    # Tank capacitance that resonates with the network at each held point
    points = "".join(NETWORK_POINT.format(index=index, vvar=level, frequency=value)
                     for index, (level, value) in enumerate(zip(levels, frequency)))
    network = model_fit.read_characterisation(deck.run(blocks, "network", NETWORK.format(header=header, root=ROOT,
                                                                               points=points)))
    susceptance = np.array([model_fit.one(network, f"point{index}", "susceptance") for index in range(len(levels))])
    capacitance = model_fit.side_capacitance(frequency, susceptance)
    u = vdd - levels
    # A level held twice means runs at a far code, which the code's term needs
    distances = (np.array(held_bands) - model_fit.path_value(parameters, levels)
                 if len(set(levels)) < len(levels) else None)
    parameters |= model_fit.tank_law(u, capacitance, distances=distances)
    parameters |= model_fit.swing_law(u, swing, parameters["u_centre"])
    parameters |= model_fit.line_law(u - parameters["u_centre"], ripple, ("k_ripple_0", "k_ripple_1"))
    parameters["drive"] = 1.0
    parameters["drive_slope"] = 0.0

    # Corrections from the model's own frequency and swing at the held points
    for step in range(CORRECTIONS):
        card = folder / f"dahlo_vco_{corner or 'corner'}_step{step}.sp"
        card.write_text(model_fit.model_card(parameters, f"fit at {corner} before correction {step + 1}"))
        check = [runs.oscillation(f"model_held{step}_{index}", band, 0.6, model=card, hold=level)
                 for index, (band, level) in enumerate(zip(held_bands, levels))]
        check = [run.result() for run in check]
        capacitance = capacitance * (np.array([run.frequency for run in check]) / frequency) ** 2
        parameters |= model_fit.tank_law(u, capacitance, distances=distances)
        # The drive follows the amplitude's ratio as a line in the code
        drive = parameters["drive"] + parameters["drive_slope"] * (np.array(held_bands) - 7.5)
        drive = drive * amplitude / np.array([run.amplitude for run in check])
        slope, level = np.polyfit(np.array(held_bands) - 7.5, drive, 1)
        parameters["drive"], parameters["drive_slope"] = float(level), float(slope)
    card = folder / f"dahlo_vco_{corner or 'corner'}.sp"
    card.write_text(model_fit.model_card(parameters, f"DAHLO model parameters at {corner}, "
                                         f"written by benches/model.py"))
    return card, {"amplitude": amplitude, "drive": parameters["drive"]}


# ------------------------------------------------------------------------------
# Agreement with the transistors
# ------------------------------------------------------------------------------

def start_references(runs) -> dict:
    return {(band, fine): runs.oscillation(f"transistors_code{band}_fine{fine:g}", band, fine)
            for band in BANDS for fine in FINE_V}


def agreement(runs, card, reference) -> None:
    model = {(band, fine): runs.oscillation(f"model_code{band}_fine{fine:g}", band, fine, model=card)
             for band in BANDS for fine in FINE_V}
    errors = {key: (model[key].result().frequency - run.result().frequency) / run.result().frequency * 100
              for key, run in reference.items()}
    measure.figure("freq_error_pct", max(abs(error) for error in errors.values()))
    for (band, fine), error in errors.items():
        measure.figure(f"error_code{band}_fine{round(fine * 10):02d}_pct", error)


# ------------------------------------------------------------------------------
# The model's 16-code curve after trim
# ------------------------------------------------------------------------------

def curve(folder, runs, card, table, fitted, production) -> None:
    # Trim from the model of the corner's process at 27 C and 1.20 V, as
    # production sets it, then every code and fine input at that trim
    trim_runs, trim_card = production
    trimmed, asked = trim_tool.choose(trim_runs.trim_source(trim_card))
    grid = {(band, fine): runs.oscillation(f"model_code{band}_fine{fine:g}", band, fine, model=card,
                                           trim=trimmed.code)
            for band in CODES for fine in FINE_V}
    poles = runs.pool.submit(runs.model_poles, card, TRIM)
    grid = {key: run.result().frequency for key, run in grid.items()}
    poles = poles.result()

    with open(folder / "curve.csv", "w") as curve_file:
        curve_file.write("band_code,fine_v,trim,frequency_hz\n")
        for (band, fine), value in sorted(grid.items()):
            curve_file.write(f"{band},{fine:.1f},{trimmed.code},{value:.9g}\n")

    # Figures over all 16 codes, after trim
    centre = np.array([grid[band, 0.6] for band in CODES])
    steps = np.diff(centre)
    mean_step = (centre[-1] - centre[0]) / 15
    low = np.array([min(grid[band, 0.2], grid[band, 1.0]) for band in CODES])
    high = np.array([max(grid[band, 0.2], grid[band, 1.0]) for band in CODES])
    gains = (high - low) / 0.8
    measure.figure("trim_code", trimmed.code)
    measure.figure("trim_error_mhz", trimmed.error_hz / 1e6)
    measure.figure("trim_at_end", int(trimmed.at_end))
    for code, (low_code, high_code) in asked.items():
        measure.figure(f"trim{code}_code0_ghz", low_code / 1e9)
        measure.figure(f"trim{code}_code15_ghz", high_code / 1e9)
    measure.figure("low_edge_ghz", low[0] / 1e9)
    measure.figure("high_edge_ghz", high[-1] / 1e9)
    measure.figure("step_error_pct", float(np.max(np.abs(steps - mean_step)) / mean_step * 100))
    measure.figure("overlap_steps", float(np.min(high[:-1] - low[1:]) / mean_step))
    measure.figure("span_steps", float(np.min(high - low) / mean_step))
    measure.figure("gain_ratio", float(gains.max() / gains.min()))
    for band in CODES[1:]:
        measure.figure(f"step_code{band}_mhz", steps[band - 1] / 1e6)
    for band in CODES:
        measure.figure(f"gain_code{band}_mhz_per_v", (grid[band, 1.0] - grid[band, 0.2]) / 0.8 / 1e6)

    # Fine path's pole at trim 4, model against the extracted blocks
    transistor_poles = np.array([model_fit.one(table, f"code{band}", "pole") for band in CODES])
    measure.figure("pole_lowest_mhz", float(poles.min()) / 1e6)
    measure.figure("transistor_pole_lowest_mhz", float(transistor_poles.min()) / 1e6)
    measure.figure("pole_error_pct", float(np.max(np.abs(poles / transistor_poles - 1))) * 100)
    for band in CODES:
        measure.figure(f"pole_code{band}_mhz", poles[band] / 1e6)
        measure.figure(f"transistor_pole_code{band}_mhz", transistor_poles[band] / 1e6)
    measure.figure("held_amplitude_mv", float(np.min(fitted["amplitude"])) * 1e3)
    measure.figure("drive", fitted["drive"])


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> None:
    if len(sys.argv) != 2 or sys.argv[1] not in ("agreement", "curve"):
        sys.exit("usage: model.py agreement|curve")
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER", "")
    vdd = float(os.environ["SIGNOFF_VDD"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    iref = 20e-6 * (1 + deck.IREF_TC_PER_K * (temp - 27))

    runs = Runs(folder, header, netlist)
    try:
        # The held runs come first, since the fit waits on them
        table, parameters, levels, held_bands = characterise(folder, header, netlist, vdd, iref)
        held = start_held(runs, levels, held_bands)
        if sys.argv[1] == "agreement":
            reference = start_references(runs)
            card, _ = fit_tank(folder, header, corner, vdd, runs, parameters, levels, held_bands, held)
            agreement(runs, card, reference)
            return

        # A second fit at 27 C and 1.20 V gives production's trim at corners
        # that lie elsewhere. Its held runs share the pool with the corner's.
        text = header.read_text()
        elsewhere = deck.header_conditions(text) != deck.PRODUCTION
        if elsewhere:
            trim_folder = folder / "production"
            trim_folder.mkdir(parents=True, exist_ok=True)
            trim_header = trim_folder / "header.spice"
            trim_header.write_text(deck.header_at(text, deck.PRODUCTION))
            trim_runs = Runs(trim_folder, trim_header, netlist, pool=runs.pool)
            # The trim reads codes 0 and 15 at fine input 0.6 V alone, which lie
            # on the held runs' own path, so this fit needs no code term and
            # release 3's seven levels.
            _, trim_parameters, trim_levels, trim_bands = characterise(trim_folder, trim_header, netlist,
                                                                       deck.PRODUCTION.vdd, 20e-6,
                                                                       points=TRIM_POINTS, code_points=())
            trim_held = start_held(trim_runs, trim_levels, trim_bands)
        card, fitted = fit_tank(folder, header, corner, vdd, runs, parameters, levels, held_bands, held)
        production = (runs, card)
        if elsewhere:
            trim_card, _ = fit_tank(trim_folder, trim_header, f"{corner}_production", deck.PRODUCTION.vdd,
                                    trim_runs, trim_parameters, trim_levels, trim_bands, trim_held)
            production = (trim_runs, trim_card)
        curve(folder, runs, card, table, fitted, production)
    finally:
        runs.close()


if __name__ == "__main__":
    main()
