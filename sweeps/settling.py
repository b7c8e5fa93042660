# ==============================================================================
# settling.py    VVAR settling after enable and code changes
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

TOLERANCE   = 1e-3
DRIFT_SPAN  = 300e-9
EDGE_MARGIN = 10e-9
EARLY       = 100e-9


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Events
# ------------------------------------------------------------------------------

def edges(time, signal, level) -> tuple[np.ndarray, np.ndarray]:
    return (measure.rising_crossings(time, signal - level),
            measure.rising_crossings(time, level - signal))


def expect(found: np.ndarray, count: int, what: str) -> None:
    if found.size != count:
        raise BenchError(f"{found.size} {what} in the run, {count} expected")


def events(time, enable, code, vdd) -> list[tuple[str, float, float]]:
    """Each measured event with its start and the end of its window."""
    enable_rising, enable_falling = edges(time, enable, vdd / 2)
    code_rising, code_falling = edges(time, code, vdd / 2)
    expect(enable_rising, 2, "rising edges of en")
    expect(enable_falling, 1, "falling edges of en")
    expect(code_rising, 2, "rising edges of the code")
    expect(code_falling, 1, "falling edges of the code")
    every_edge = np.sort(np.concatenate([enable_rising, enable_falling, code_rising, code_falling]))

    # A window closes 10 ns before the next edge, since the drivers start to
    # couple into vvar before their outputs cross the threshold.
    def window(start):
        later = every_edge[every_edge > start]
        return start, float(later[0]) - EDGE_MARGIN if later.size else float(time[-1])

    return [("enable_code0",  *window(enable_rising[0])),
            ("code_0_to_15",  *window(code_rising[0])),
            ("code_15_to_0",  *window(code_falling[0])),
            ("enable_code15", *window(enable_rising[1]))]


# ------------------------------------------------------------------------------
# Settling
# ------------------------------------------------------------------------------

def settle(time, signal, start, end) -> dict[str, float]:
    inside = (time >= start) & (time < end)
    time, signal = time[inside], signal[inside]
    if time.size < 2 or time[-1] - time[0] < 2 * DRIFT_SPAN:
        raise BenchError(f"window from {start * 1e9:.1f} ns holds too few samples")
    final = signal[-1]

    # Drift over the window's last 300 ns
    earlier = signal[np.searchsorted(time, time[-1] - DRIFT_SPAN)]
    drift = final - earlier
    if abs(drift) > TOLERANCE / 4:
        raise BenchError(f"vvar still moves {drift * 1e3:.3g} mV in the last "
                         f"{DRIFT_SPAN * 1e9:.0f} ns of the window from {start * 1e9:.1f} ns")

    # Settling, and the largest excursion once vvar first comes within the band
    error = np.abs(signal - final)
    outside = np.flatnonzero(error > TOLERANCE)
    settled = 0.0 if outside.size == 0 else float(time[outside[-1] + 1] - start)
    first_inside = np.flatnonzero(error <= TOLERANCE)[0]

    # Largest error from 100 ns after the event on, signed
    late = np.flatnonzero(time >= start + EARLY)
    worst = late[np.argmax(error[late])]
    return {"settling": settled, "final": float(final),
            "excursion": float(error[first_inside:].max()), "drift_rate": drift / DRIFT_SPAN,
            "error_after_early": float(signal[worst] - final)}


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    time, vvar, enable, code = measure.vectors(
        folder / "settling.raw", ["time", "v(xvco.vvar)", "v(en)", "v(code3)"])

    failures = []
    for name, start, end in events(time, enable, code, vdd):
        try:
            result = settle(time, vvar, start, end)
        except BenchError as error:
            failures.append(f"{name}: {error}")
            continue
        measure.figure(f"settling_{name}_ns", result["settling"] * 1e9)
        measure.figure(f"vvar_final_{name}_v", result["final"])
        measure.figure(f"excursion_{name}_mv", result["excursion"] * 1e3)
        measure.figure(f"drift_{name}_mv_per_us", result["drift_rate"] * 1e-3)
        measure.figure(f"error_after_100ns_{name}_mv", result["error_after_early"] * 1e3)
    if failures:
        raise BenchError("; ".join(failures))


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, measure.RawFileError) as error:
        print(f"settling bench: {error}", file=sys.stderr)
        sys.exit(1)
