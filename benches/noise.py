# ==============================================================================
# noise.py    Phase noise at 1 MHz by Leeson's formula
# ==============================================================================

import os
import re
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, leeson, measure

# Code 7 is the code nearest 5.6 GHz at typical, about 5.63 GHz at trim 4
BAND_CODE        = 7
TRIM_CODE        = 4
FINE_V           = 0.6
FINE_STEP_V      = 0.1
OFFSET_HZ        = 1e6
STOP_S           = 25e-9
WINDOW_S         = 8e-9
PARALLEL_RUNS    = 2

SETTLED_LIMIT    = 0.03
TANK_DROP_LIMIT  = 0.02
TAIL_CURRENT_A   = (3.0e-3, 6.5e-3)   # code 8 draws about 4.8 mA at typical
VVAR_STEP_LIMIT  = 0.005

TAIL_NODE        = "xvco.xcore.xoscillator_tail"
COIL_CURRENTS    = "i(l.xvco.xtank.xcoil.l_plus) i(l.xvco.xtank.xcoil.l_minus)"
TRANSIENT_SAVES  = f"v(xvco.tankp) v(xvco.tankn) v(xvco.vvar) {COIL_CURRENTS}"


class BenchError(RuntimeError):
    pass


def pair_device(netlist: str) -> str:
    """One finger of the pair in the flat extraction, which renumbers devices."""
    core = re.search(r"(?ims)^\.subckt dahlo_core\b(.*?)^\.ends", netlist)
    if not core:
        raise BenchError("the netlist holds no dahlo_core")
    finger = re.search(r"(?im)^(x\w+) tankp tankn xoscillator_source vss sg13_lv_nmos\b", core[1])
    if not finger:
        raise BenchError("no pair finger (tankp, tankn, xoscillator_source) in dahlo_core")
    return f"n.xvco.xcore.{finger[1].lower()}.nsg13_lv_nmos"


# ------------------------------------------------------------------------------
# Decks
# ------------------------------------------------------------------------------

def deck_head(title: str, fine: float, top=deck.MACRO_TOP) -> str:
    return deck.vco_head(title, os.environ["SIGNOFF_HEADER"], os.environ["SIGNOFF_NETLIST"],
                         BAND_CODE, TRIM_CODE, fine, top=top)


def fine_name(fine: float) -> str:
    return f"noise_fine{round(fine * 1000)}mv"


def transient_deck(fine: float) -> str:
    name = fine_name(fine)
    return deck_head(f"{name}: dahlo_vco at band code {BAND_CODE}, fine input {fine:g} V", fine,
                     top=deck.STATIC_TOP) + f"""
.control
save {TRANSIENT_SAVES}
tran 2p {STOP_S:g}
write {name}.raw {TRANSIENT_SAVES}
.endc
.end
"""


# The noise input source only serves .noise's syntax: no output depends on it.
# The deck keeps the macro's own top, since .noise fails with the static
# top's KLU solver.
# Each probe draws 1 A of AC in its own sweep. The second coil, on nodes of
# its own, gives the coil's impedance at f0.
NOISE_DECK_TAIL = """
Vnoise_ref  noise_ref  0          dc 0 ac 1
Itail_probe {tail} 0 dc 0 ac 0
Icoil_probe coil_p     coil_n     dc 0 ac 0
Xcoil_alone coil_p     coil_n     0      0      dahlo_coil

.control
op
let tail_current = i(l.xvco.xtank.xcoil.l_plus) + i(l.xvco.xtank.xcoil.l_minus)
let pair_gm      = @{pair}[gm]
let pair_sid     = @{pair}[sid]
write noise_op.raw v(xvco.tankp) v(xvco.tankn) v(xvco.vvar) tail_current pair_gm pair_sid

noise v(xvco.vvar) vnoise_ref dec 20 1e5 2e10
setplot noise1
write noise_vvar.raw onoise_spectrum

noise v({tail}) vnoise_ref dec 20 1e5 2e10
setplot noise3
write noise_tail.raw onoise_spectrum

alter itail_probe acmag = 1
ac dec 20 1e5 2e10
write noise_tail_impedance.raw v({tail})

alter itail_probe acmag = 0
alter icoil_probe acmag = 1
ac lin 501 3g 8g
write noise_coil.raw v(coil_p) v(coil_n)
.endc
.end
"""


def noise_deck() -> str:
    title = f"noise_small_signal: dahlo_vco at band code {BAND_CODE}, operating point, .noise and .ac"
    pair = pair_device(Path(os.environ["SIGNOFF_NETLIST"]).read_text())
    return deck_head(title, FINE_V) + NOISE_DECK_TAIL.format(tail=TAIL_NODE, pair=pair)


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def run_all(folder: Path) -> None:
    fines = (FINE_V, FINE_V - FINE_STEP_V, FINE_V + FINE_STEP_V)
    jobs = [(fine_name(fine), transient_deck(fine)) for fine in fines]
    jobs.append(("noise_small_signal", noise_deck()))
    with ThreadPoolExecutor(max_workers=PARALLEL_RUNS) as pool:
        futures = [pool.submit(deck.run, folder, name, text) for name, text in jobs]
        for future in futures:
            future.result()


# ------------------------------------------------------------------------------
# Steady oscillation
# ------------------------------------------------------------------------------

def window_mean(time: np.ndarray, signal: np.ndarray) -> float:
    inside = time >= time[-1] - WINDOW_S
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def steady_state(path: Path) -> dict[str, float]:
    time, tankp, tankn, vvar, current_plus, current_minus = measure.vectors(
        path, ["time", "v(xvco.tankp)", "v(xvco.tankn)", "v(xvco.vvar)",
               "i(l.xvco.xtank.xcoil.l_plus)", "i(l.xvco.xtank.xcoil.l_minus)"])
    differential = tankp - tankn
    amplitude = measure.amplitude(time, differential, WINDOW_S)

    # Settling against the window before
    earlier = time <= time[-1] - WINDOW_S
    before = measure.amplitude(time[earlier], differential[earlier], WINDOW_S)
    if abs(amplitude - before) > SETTLED_LIMIT * amplitude:
        raise BenchError(f"{path.name}: amplitude {before:.4g} V then {amplitude:.4g} V, "
                         f"not settled within {SETTLED_LIMIT:.0%}")

    return {"frequency":    measure.frequency(time, differential, WINDOW_S),
            "amplitude":    amplitude,
            "vvar":         window_mean(time, vvar),
            "tail_current": window_mean(time, current_plus + current_minus)}


# ------------------------------------------------------------------------------
# Small-signal results
# ------------------------------------------------------------------------------

def log_interpolate(frequency: np.ndarray, values: np.ndarray, at: float) -> float:
    """A magnitude at one frequency, by log-log interpolation of a sweep."""
    frequency = np.real(frequency)
    magnitude = np.abs(values)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{at:.4g} Hz lies outside the sweep {frequency[0]:.4g} to {frequency[-1]:.4g} Hz")
    if np.any(magnitude <= 0):
        raise BenchError("a magnitude of zero in the sweep")
    return float(np.exp(np.interp(np.log(at), np.log(frequency), np.log(magnitude))))


def check_operating_point(folder: Path, vdd: float) -> dict[str, float]:
    names = ["v(xvco.tankp)", "v(xvco.tankn)", "v(xvco.vvar)", "tail_current", "pair_gm", "pair_sid"]
    values = dict(zip(names, (float(np.real(vector[0])) for vector in
                              measure.vectors(folder / "noise_op.raw", names))))
    for tank in ("v(xvco.tankp)", "v(xvco.tankn)"):
        if abs(values[tank] - vdd) > TANK_DROP_LIMIT:
            raise BenchError(f"operating point: {tank} is {values[tank]:.4g} V, not at vdd {vdd:g} V")
    low, high = TAIL_CURRENT_A
    if not low <= values["tail_current"] <= high:
        raise BenchError(f"operating point: tail current {values['tail_current'] * 1e3:.4g} mA "
                         f"lies outside {low * 1e3:g} to {high * 1e3:g} mA")
    if not 0 < values["v(xvco.vvar)"] < vdd:
        raise BenchError(f"operating point: vvar is {values['v(xvco.vvar)']:.4g} V")
    return values


def tail_noise_current(folder: Path, at: float) -> float:
    """The tail node's Norton noise current, from .noise over the node's impedance."""
    frequency, spectrum = measure.vectors(folder / "noise_tail.raw", ["frequency", "onoise_spectrum"])
    ac_frequency, response = measure.vectors(folder / "noise_tail_impedance.raw",
                                             ["frequency", f"v({TAIL_NODE})"])
    impedance = log_interpolate(ac_frequency, response, at)
    return log_interpolate(frequency, spectrum, at) / impedance


def coil_impedance(folder: Path, at: float) -> complex:
    # The probe draws its current out of coil_p, so the impedance is -(vp - vn)
    frequency, plus, minus = measure.vectors(folder / "noise_coil.raw",
                                             ["frequency", "v(coil_p)", "v(coil_n)"])
    frequency = np.real(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"f0 {at:.4g} Hz lies outside the coil sweep")
    impedance = -(plus - minus)
    return complex(np.interp(at, frequency, impedance.real), np.interp(at, frequency, impedance.imag))


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    temperature = leeson.kelvin(float(os.environ["SIGNOFF_TEMP"]))
    run_all(folder)

    # Carrier, swing and tail current
    centre = steady_state(folder / f"{fine_name(FINE_V)}.raw")
    low = steady_state(folder / f"{fine_name(FINE_V - FINE_STEP_V)}.raw")
    high = steady_state(folder / f"{fine_name(FINE_V + FINE_STEP_V)}.raw")
    carrier, amplitude = centre["frequency"], centre["amplitude"]

    # K_var from the fine input's two steps
    vvar_step = high["vvar"] - low["vvar"]
    if abs(vvar_step) < VVAR_STEP_LIMIT:
        raise BenchError(f"vvar moves only {vvar_step * 1e3:.3g} mV over the fine input's steps")
    kvar = abs((high["frequency"] - low["frequency"]) / vvar_step)

    # Small-signal noise. The tail's is taken at 2 f0, where the switching
    # pair mixes it to the carrier.
    operating_point = check_operating_point(folder, vdd)
    frequency, spectrum = measure.vectors(folder / "noise_vvar.raw", ["frequency", "onoise_spectrum"])
    vvar_noise = log_interpolate(frequency, spectrum, OFFSET_HZ)
    tail_noise = tail_noise_current(folder, 2 * carrier)

    # Tank, with the coil's own Q as the loaded Q. The varactors, the buffer
    # and the pair's output conductance load it further, so the figure is
    # optimistic by their share of the loss.
    coil = coil_impedance(folder, carrier)
    loaded_q = leeson.quality_factor(coil)
    parallel_resistance = leeson.parallel_resistance(coil)
    signal_power = leeson.signal_power(amplitude, parallel_resistance)

    # Noise factor
    gamma = leeson.channel_noise_gamma(operating_point["pair_sid"], operating_point["pair_gm"],
                                       temperature)
    pair_factor = leeson.pair_noise_factor(gamma, centre["tail_current"], parallel_resistance,
                                           amplitude)
    tail_factor = leeson.tail_noise_factor(tail_noise ** 2, temperature, parallel_resistance)
    noise_factor = leeson.noise_factor(pair_factor, tail_factor)

    # Leeson and the VVAR term
    tank_ratio = leeson.leeson(noise_factor, temperature, signal_power, carrier, loaded_q, OFFSET_HZ)
    vvar_ratio = leeson.vvar_term(kvar, vvar_noise, OFFSET_HZ)

    # Locked figure
    measure.figure("phase_noise_dbc", leeson.dbc(tank_ratio + vvar_ratio))

    # Reported figures
    measure.figure("leeson_dbc", leeson.dbc(tank_ratio))
    measure.figure("vvar_term_dbc", leeson.dbc(vvar_ratio))
    measure.figure("f0_ghz", carrier / 1e9)
    measure.figure("amplitude_mv", amplitude * 1e3)
    measure.figure("tail_current_ma", centre["tail_current"] * 1e3)
    measure.figure("loaded_q", loaded_q)
    measure.figure("parallel_resistance_ohm", parallel_resistance)
    measure.figure("pair_gamma", gamma)
    measure.figure("pair_noise_factor", pair_factor)
    measure.figure("tail_noise_factor", tail_factor)
    measure.figure("noise_factor", noise_factor)
    measure.figure("tail_noise_pa_rthz", tail_noise * 1e12)
    measure.figure("vvar_noise_nv_rthz", vvar_noise * 1e9)
    measure.figure("kvar_ghz_per_v", kvar / 1e9)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, deck.SimulationError, measure.MeasureError, measure.RawFileError, ValueError) as error:
        print(f"noise bench: {error}", file=sys.stderr)
        sys.exit(1)
