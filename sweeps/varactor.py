# ==============================================================================
# varactor.py    Large-signal tank capacitance against varactor bias
# ==============================================================================

import math
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BIASES     = ("0.06", "0.10", "0.15", "0.20", "0.30", "0.40", "0.50", "0.60", "0.70")
HALF_COIL  = 0.5e-9


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    for bias in BIASES:
        time, tankp, tankn = measure.vectors(folder / f"varactor_{bias}.raw", ["time", "v(tankp)", "v(tankn)"])
        frequency = measure.frequency(time, tankp - tankn)
        capacitance = 1 / ((2 * math.pi * frequency) ** 2 * HALF_COIL)
        tag = bias.replace(".", "")
        measure.figure(f"freq_vvar{tag}_ghz", frequency / 1e9)
        measure.figure(f"capacitance_vvar{tag}_ff", capacitance * 1e15)
        measure.figure(f"amplitude_vvar{tag}_mv", measure.amplitude(time, tankp - tankn) * 1e3)


if __name__ == "__main__":
    main()
