# ==============================================================================
# oscillation.py    Frequency, amplitude and swing of the oscillation runs
# ==============================================================================

import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS = (0, 8, 15)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    frequency, amplitude, swing, peak = {}, {}, {}, {}
    for band in BANDS:
        time, outp, outn, tankp, tankn = measure.vectors(
            folder / f"oscillation_code{band}.raw",
            ["time", "v(outp)", "v(outn)", "v(xvco.tankp)", "v(xvco.tankn)"])
        frequency[band] = measure.frequency(time, outp - outn)
        amplitude[band] = measure.amplitude(time, outp - outn)
        swing[band] = max(measure.largest_swing(time, tankp - vdd),
                          measure.largest_swing(time, tankn - vdd))
        peak[band] = max(tankp.max(), tankn.max())

    # Locked figures
    measure.figure("freq_ghz", frequency[8] / 1e9)
    measure.figure("amplitude_mv", measure.worst({0: amplitude[0], 15: amplitude[15]}, "min")[1] * 1e3)

    # Reported figures
    for band in BANDS:
        measure.figure(f"freq_code{band}_ghz", frequency[band] / 1e9)
        measure.figure(f"amplitude_code{band}_mv", amplitude[band] * 1e3)
    measure.figure("largest_swing_mv", measure.worst(swing, "max")[1] * 1e3)
    measure.figure("tank_peak_v", measure.worst(peak, "max")[1])


if __name__ == "__main__":
    main()
