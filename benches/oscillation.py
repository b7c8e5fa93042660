# ==============================================================================
# oscillation.py    Frequency, amplitude and swing at fixed band codes
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure, model_run, weak_point

# Code 8 serves oscillates_typical alone, which holds at typical only
TYPICAL_BANDS  = (0, 8, 15)
CORNER_BANDS   = (0, 15)
TRIM_CODE      = 4
FINE_V         = 0.6
STOP_S         = 25e-9
WINDOW_S       = 8e-9
WORKERS        = 2


def run_band(folder, header, netlist, band, trim=TRIM_CODE, fine=FINE_V, name=None) -> dict[str, float]:
    title = f"oscillation: dahlo_vco at band code {band}, trim {trim}, fine input {fine:g} V"
    run = model_run.oscillation(folder / (name or f"code{band}"), title, header, netlist, band, trim, fine,
                                top=deck.STATIC_TOP, kick_ua=deck.KICK_UA, stop_s=STOP_S, window_s=WINDOW_S)
    time, outp, outn, tankp, tankn = measure.vectors(
        run.raw, ["time", "v(outp)", "v(outn)", "v(xvco.tankp)", "v(xvco.tankn)"])
    vdd = deck.header_conditions(Path(header).read_text()).vdd
    return {"frequency": run.frequency,
            "amplitude": measure.amplitude(time, outp - outn, WINDOW_S),
            "swing":     max(measure.largest_swing(time, tankp - vdd, WINDOW_S),
                             measure.largest_swing(time, tankn - vdd, WINDOW_S)),
            "peak":      float(max(tankp.max(), tankn.max()))}


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    corner = os.environ.get("SIGNOFF_CORNER")
    bands = TYPICAL_BANDS if corner == "typical" else CORNER_BANDS

    # The slow process adds the weakest point, hot at the weakest trim code
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {band: pool.submit(run_band, folder, header, netlist, band) for band in bands}
        if os.environ.get("SIGNOFF_PROCESS") == weak_point.PROCESS:
            hot_header = weak_point.write_header(header, folder)
            runs["hot"] = pool.submit(run_band, folder, hot_header, netlist, weak_point.BAND,
                                      weak_point.TRIM, weak_point.FINE_V, "hot")
        results = {key: run.result() for key, run in runs.items()}

    # Locked figures
    if 8 in results:
        measure.figure("freq_ghz", results[8]["frequency"] / 1e9)
    amplitude_runs = [*CORNER_BANDS, "hot"] if "hot" in results else CORNER_BANDS
    measure.figure("amplitude_mv", measure.worst({key: results[key]["amplitude"] for key in amplitude_runs},
                                                 "min")[1] * 1e3)

    # Reported figures
    for key, result in results.items():
        name = key if key == "hot" else f"code{key}"
        measure.figure(f"freq_{name}_ghz", result["frequency"] / 1e9)
        measure.figure(f"amplitude_{name}_mv", result["amplitude"] * 1e3)
    if "hot" in results:
        measure.figure("hot_trim_code", weak_point.TRIM)
    measure.figure("largest_swing_mv", measure.worst({band: result["swing"] for band, result in results.items()},
                                                     "max")[1] * 1e3)
    measure.figure("tank_peak_v", measure.worst({band: result["peak"] for band, result in results.items()},
                                                "max")[1])


if __name__ == "__main__":
    main()
