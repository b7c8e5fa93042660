# ==============================================================================
# pushing.py    Static and small-signal supply pushing
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS           = (0, 15)
SUPPLIES        = ("1.14", "1.20", "1.26")
FINES           = ("0.5", "0.7")
OFFSETS_HZ      = (1e4, 1e5, 1e6, 1e7)
WINDOW_S        = 8e-9
VVAR_STEP_LIMIT = 0.005


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Transients
# ------------------------------------------------------------------------------

def window_mean(time: np.ndarray, signal: np.ndarray) -> float:
    inside = time >= time[-1] - WINDOW_S
    return float(np.trapezoid(signal[inside], time[inside]) / (time[inside][-1] - time[inside][0]))


def steady(path: Path) -> tuple[float, float]:
    """Oscillation frequency and mean vvar over the last 8 ns."""
    time, outp, outn, vvar = measure.vectors(path, ["time", "v(outp)", "v(outn)", "v(xvco.vvar)"])
    return measure.frequency(time, outp - outn, WINDOW_S), window_mean(time, vvar)


# ------------------------------------------------------------------------------
# Small signal
# ------------------------------------------------------------------------------

def supply_to_bias(path: Path, at: float) -> complex:
    """The transfer from vdd to vdd - vvar at one frequency."""
    frequency, supply, vvar = measure.vectors(path, ["frequency", "v(vdd)", "v(xvco.vvar)"])
    frequency = np.real(frequency)
    if not frequency[0] <= at <= frequency[-1]:
        raise BenchError(f"{path.name}: {at:g} Hz lies outside the sweep")
    if np.any(np.abs(supply) == 0):
        raise BenchError(f"{path.name}: the supply carries no signal")
    transfer = (supply - vvar) / supply
    where = np.log(at)
    return complex(np.interp(where, np.log(frequency), transfer.real),
                   np.interp(where, np.log(frequency), transfer.imag))


# ------------------------------------------------------------------------------
# Pushing
# ------------------------------------------------------------------------------

def pushing(folder: Path, band: int) -> None:
    # Static, against the supply
    supplies = np.array([float(supply) for supply in SUPPLIES])
    runs = [steady(folder / f"pushing_code{band}_vdd{supply}.raw") for supply in SUPPLIES]
    frequencies = np.array([frequency for frequency, _ in runs])
    biases = supplies - np.array([vvar for _, vvar in runs])
    static = np.polyfit(supplies, frequencies, 1)[0]

    # K_var from the fine input's two steps at 1.20 V
    (low_f, low_vvar), (high_f, high_vvar) = (steady(folder / f"pushing_code{band}_fine{fine}.raw")
                                              for fine in FINES)
    if abs(high_vvar - low_vvar) < VVAR_STEP_LIMIT:
        raise BenchError(f"code {band}: vvar moves only {(high_vvar - low_vvar) * 1e3:.3g} mV "
                         f"over the fine input's steps")
    kvar = (high_f - low_f) / (high_vvar - low_vvar)

    # The varactor sees vdd - vvar, and f rises with vvar, so a supply step
    # moves f by -K_var times the step in vdd - vvar. The estimate takes that
    # as the only path. It leaves out the supply's pull on the tank's other
    # capacitances (the pair's and the buffer's junctions and gates), on the
    # swing and so on the varactors' large-signal capacitance, and on the tail
    # current; the shift of vvar that the oscillation rectifies, since the .ac
    # run linearises the still operating point; and any supply noise on the
    # drivers, the reference and the loop filter, which the bench holds quiet.
    varactor_static = -kvar * np.polyfit(supplies, biases, 1)[0]

    for supply, frequency in zip(SUPPLIES, frequencies):
        measure.figure(f"freq_code{band}_vdd{supply.replace('.', '')}_ghz", frequency / 1e9)
    measure.figure(f"static_pushing_code{band}_mhz_per_v", static / 1e6)
    measure.figure(f"kvar_code{band}_ghz_per_v", kvar / 1e9)
    measure.figure(f"varactor_static_pushing_code{band}_mhz_per_v", varactor_static / 1e6)
    for offset in OFFSETS_HZ:
        transfer = supply_to_bias(folder / f"pushing_ac_code{band}.raw", offset)
        measure.figure(f"pushing_code{band}_{label(offset)}_mhz_per_v", abs(kvar * transfer) / 1e6)


def label(frequency: float) -> str:
    exponent = round(math.log10(frequency))
    return f"{10 ** (exponent % 3)}{('hz', 'khz', 'mhz', 'ghz')[exponent // 3]}"


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    for band in BANDS:
        pushing(folder, band)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, measure.RawFileError) as error:
        print(f"pushing bench: {error}", file=sys.stderr)
        sys.exit(1)
