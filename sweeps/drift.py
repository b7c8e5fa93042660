# ==============================================================================
# drift.py    Band-edge frequencies of the drift runs
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS = (0, 15)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    for band in BANDS:
        time, outp, outn, vvar = measure.vectors(
            folder / f"drift_code{band}.raw", ["time", "v(outp)", "v(outn)", "v(xvco.vvar)"])
        measure.figure(f"freq_code{band}_ghz", measure.frequency(time, outp - outn) / 1e9)
        measure.figure(f"vvar_code{band}_v", vvar[time >= time[-1] - 8e-9].mean())


if __name__ == "__main__":
    main()
