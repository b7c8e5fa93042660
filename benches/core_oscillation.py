# ==============================================================================
# core_oscillation.py    Divider amplitude with the extracted core
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS = (0, 15)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    amplitude = {}
    for band in BANDS:
        time, outp, outn = measure.vectors(folder / f"core_oscillation_code{band}.raw",
                                           ["time", "v(outp)", "v(outn)"])
        amplitude[band] = measure.amplitude(time, outp - outn)

    measure.figure("amplitude_mv", measure.worst(amplitude, "min")[1] * 1e3)
    for band in BANDS:
        measure.figure(f"amplitude_code{band}_mv", amplitude[band] * 1e3)


if __name__ == "__main__":
    main()
