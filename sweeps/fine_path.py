# ==============================================================================
# fine_path.py    Fine path gain and pole at every band code
# ==============================================================================

import math
import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS      = range(16)
FLAT_LIMIT = 0.01
FLAT_HZ    = 1e4


class BenchError(RuntimeError):
    pass


def response(path: Path) -> tuple[float, float]:
    """Low-frequency gain, signed, and the -3 dB frequency of one sweep."""
    frequency, vvar = measure.vectors(path, ["frequency", "v(xvco.vvar)"])
    frequency, magnitude = np.real(frequency), np.abs(vvar)
    if frequency[0] >= FLAT_HZ or np.any(magnitude <= 0):
        raise BenchError(f"{path.name}: the sweep must start below {FLAT_HZ:g} Hz with no zero")

    # Flat band
    low = magnitude[0]
    flat = np.interp(math.log(FLAT_HZ), np.log(frequency), magnitude)
    if abs(flat / low - 1) > FLAT_LIMIT:
        raise BenchError(f"{path.name}: the gain moves {abs(flat / low - 1):.1%} by {FLAT_HZ:g} Hz, "
                         f"so the sweep starts inside the roll-off")

    # -3 dB point, log-log between the points around it
    below = np.flatnonzero(magnitude < low / math.sqrt(2))
    if below.size == 0:
        raise BenchError(f"{path.name}: the gain stays above -3 dB up to {frequency[-1]:g} Hz")
    index = below[0]
    span = np.log(magnitude[index - 1:index + 1])
    fraction = (math.log(low / math.sqrt(2)) - span[0]) / (span[1] - span[0])
    corner = math.exp(math.log(frequency[index - 1])
                      + fraction * math.log(frequency[index] / frequency[index - 1]))
    return float(math.copysign(low, np.real(vvar[0]))), corner


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    corners = {}
    for band in BANDS:
        gain, corner = response(folder / f"fine_path_code{band}.raw")
        corners[band] = corner
        measure.figure(f"fine_gain_code{band}_mv_per_v", gain * 1e3)
        measure.figure(f"fine_pole_code{band}_mhz", corner / 1e6)
    measure.figure("lowest_fine_pole_mhz", measure.worst(corners, "min")[1] / 1e6)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, measure.RawFileError) as error:
        print(f"fine_path bench: {error}", file=sys.stderr)
        sys.exit(1)
