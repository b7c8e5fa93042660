# ==============================================================================
# bias_startup.py    Tail reference start-up time after power-up
# ==============================================================================

import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

RAMP_S    = 1e-6
RELEASE_S = 1e-6
TOLERANCE = 0.05


def settling_time(path: Path, final: float, start: float) -> float:
    """Time from start until the tail unit stays within 5 % of its DC current."""
    # The unit sinks its current, so the source's current is negative
    time, source = measure.vectors(path, ["time", "i(vvbn_unit)"])
    unit = -source
    outside = np.flatnonzero(np.abs(unit - final) > TOLERANCE * final)
    if outside.size and outside[-1] + 1 >= time.size:
        raise measure.MeasureError(f"{path.name}: the tail unit ends at {unit[-1] * 1e6:.3g} uA, "
                                   f"not within {TOLERANCE:.0%} of its {final * 1e6:.3g} uA")
    settled = time[outside[-1] + 1] if outside.size else time[0]
    return max(settled - start, 0.0)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    text = (folder / "bias_startup_dc.txt").read_text()
    found = re.fullmatch(r"unit_dc_ua = (\S+)\s*", text)
    if not found:
        raise measure.MeasureError(f"unreadable operating point: {text!r}")
    final = float(found[1])
    if not final > 0:
        raise measure.MeasureError(f"the operating point has no tail current ({final:g} A)")

    measure.figure("start_time_us", settling_time(folder / "bias_startup.raw", final, RAMP_S) * 1e6)
    measure.figure("restart_time_us", settling_time(folder / "bias_restart.raw", final, RELEASE_S) * 1e6)
    measure.figure("unit_ua", final * 1e6)


if __name__ == "__main__":
    main()
