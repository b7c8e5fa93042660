# ==============================================================================
# supply.py    Average macro supply current while oscillating
# ==============================================================================

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS  = (0, 15)
WINDOW = 8e-9


def cycle_average(time, signal, current) -> float:
    """Mean of current over the whole cycles of signal in the last 8 ns."""
    crossings = measure.rising_crossings(time, signal)
    crossings = crossings[crossings >= time[-1] - WINDOW]
    if crossings.size < 3:
        raise measure.MeasureError(f"{crossings.size} rising crossings in the window, 3 needed")
    first, last = crossings[0], crossings[-1]
    grid = np.linspace(first, last, 20001)
    return float(np.trapezoid(np.interp(grid, time, current), grid) / (last - first))


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    currents = {}
    for band in BANDS:
        time, outp, outn, supply = measure.vectors(
            folder / f"supply_code{band}.raw", ["time", "v(outp)", "v(outn)", "i(vsupply)"])
        # The source's branch current flows into its plus node, so the macro draws its negative
        currents[band] = -cycle_average(time, outp - outn, supply)

    measure.figure("current_ma", measure.worst(currents, "max")[1] * 1e3)
    for band, value in currents.items():
        measure.figure(f"current_code{band}_ma", value * 1e3)


if __name__ == "__main__":
    main()
