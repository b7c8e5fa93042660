# ==============================================================================
# startup.py    Start-up time of the four enable runs
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS     = (0, 15)
SIGNS     = (1, -1)
THRESHOLD = 0.300


def enable_time(time, enable, vdd) -> float:
    """The time at which the en pin crosses half the supply, rising."""
    crossings = measure.rising_crossings(time, enable - vdd / 2)
    if crossings.size != 1:
        raise measure.MeasureError(f"en crosses vdd/2 rising {crossings.size} times, once expected")
    return float(crossings[0])


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    times = {}
    for band in BANDS:
        for sign in SIGNS:
            time, outp, outn, enable = measure.vectors(
                folder / f"startup_code{band}_kick{sign}.raw", ["time", "v(outp)", "v(outn)", "v(en)"])
            start = enable_time(time, enable, vdd)
            times[(band, sign)] = measure.startup_time(time, outp - outn, start, THRESHOLD)

    measure.figure("time_ns", measure.worst(times, "max")[1] * 1e9)
    for (band, sign), value in times.items():
        polarity = "plus" if sign > 0 else "minus"
        measure.figure(f"time_code{band}_{polarity}_ns", value * 1e9)


if __name__ == "__main__":
    main()
