# ==============================================================================
# settling.py    VVAR settling time after the enable edge
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS     = (0, 15)
TOLERANCE = 1e-3


def settling_time(time, signal, start, tolerance) -> float:
    """Time from start until signal stays within tolerance of its last value."""
    outside = np.flatnonzero(np.abs(signal - signal[-1]) > tolerance)
    if outside.size == 0 or time[outside[-1]] < start:
        raise measure.MeasureError("the signal never left its final band after the start")
    if outside[-1] + 1 >= time.size:
        raise measure.MeasureError("the signal has not settled by the end of the run")
    return float(time[outside[-1] + 1] - start)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for band in BANDS:
        time, vvar, enable = measure.vectors(folder / f"settling_code{band}.raw", ["time", "v(vvar)", "v(en)"])
        start = float(measure.rising_crossings(time, enable - vdd / 2)[0])
        measure.figure(f"settling_code{band}_ns", settling_time(time, vvar, start, TOLERANCE) * 1e9)
        measure.figure(f"vvar_final_code{band}_v", vvar[-1])


if __name__ == "__main__":
    main()
