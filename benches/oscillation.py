# ==============================================================================
# oscillation.py    Frequency, amplitude and swing at fixed band codes
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure, model_run

# Code 8 serves oscillates_typical alone, which holds at typical only
TYPICAL_BANDS  = (0, 8, 15)
CORNER_BANDS   = (0, 15)
TRIM_CODE      = 4
FINE_V         = 0.6
STOP_S         = 25e-9
WINDOW_S       = 8e-9


def run_band(folder, header, netlist, band) -> dict[str, float]:
    title = f"oscillation: dahlo_vco at band code {band}, trim {TRIM_CODE}, fine input {FINE_V:g} V"
    run = model_run.oscillation(folder / f"code{band}", title, header, netlist, band, TRIM_CODE, FINE_V,
                                top=deck.STATIC_TOP, kick_ua=deck.KICK_UA, stop_s=STOP_S, window_s=WINDOW_S)
    time, outp, outn, tankp, tankn = measure.vectors(
        run.raw, ["time", "v(outp)", "v(outn)", "v(xvco.tankp)", "v(xvco.tankn)"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    return {"frequency": run.frequency,
            "amplitude": measure.amplitude(time, outp - outn, WINDOW_S),
            "swing":     max(measure.largest_swing(time, tankp - vdd, WINDOW_S),
                             measure.largest_swing(time, tankn - vdd, WINDOW_S)),
            "peak":      float(max(tankp.max(), tankn.max()))}


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    bands = TYPICAL_BANDS if os.environ.get("SIGNOFF_CORNER") == "typical" else CORNER_BANDS

    with ThreadPoolExecutor(max_workers=len(bands)) as pool:
        runs = {band: pool.submit(run_band, folder, header, netlist, band) for band in bands}
        results = {band: run.result() for band, run in runs.items()}

    # Locked figures
    if 8 in results:
        measure.figure("freq_ghz", results[8]["frequency"] / 1e9)
    measure.figure("amplitude_mv", measure.worst({band: results[band]["amplitude"] for band in CORNER_BANDS},
                                                 "min")[1] * 1e3)

    # Reported figures
    for band, result in results.items():
        measure.figure(f"freq_code{band}_ghz", result["frequency"] / 1e9)
        measure.figure(f"amplitude_code{band}_mv", result["amplitude"] * 1e3)
    measure.figure("largest_swing_mv", measure.worst({band: result["swing"] for band, result in results.items()},
                                                     "max")[1] * 1e3)
    measure.figure("tank_peak_v", measure.worst({band: result["peak"] for band, result in results.items()},
                                                "max")[1])


if __name__ == "__main__":
    main()
