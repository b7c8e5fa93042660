# ==============================================================================
# static_lines.py    Macro top against the static-line top
# ==============================================================================

import os
import sys
from concurrent.futures import ThreadPoolExecutor
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import deck, measure, model_run

BANDS            = (0, 8, 15)
TRIM_CODE        = 4
FINE_V           = 0.6
STOP_S           = 25e-9
WINDOW_S         = 8e-9
WORKERS          = 3
FREQUENCY_LIMIT  = 0.01
AMPLITUDE_LIMIT  = 1.0
TOPS             = {"macro": deck.MACRO_TOP, "static": deck.STATIC_TOP}


def run(folder, header, netlist, top, band) -> tuple[float, float]:
    """Frequency and divider amplitude of one transient."""
    title = f"static_lines: dahlo_vco ({top} top) at band code {band}, trim {TRIM_CODE}, fine input {FINE_V:g} V"
    result = model_run.oscillation(folder / f"{top}_code{band}", title, header, netlist, band, TRIM_CODE, FINE_V,
                                   top=TOPS[top], kick_ua=deck.KICK_UA, stop_s=STOP_S, window_s=WINDOW_S)
    samples, outp, outn = measure.vectors(result.raw, ["time", "v(outp)", "v(outn)"])
    return result.frequency, measure.amplitude(samples, outp - outn, WINDOW_S)


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    header = Path(os.environ["SIGNOFF_HEADER"])
    netlist = Path(os.environ["SIGNOFF_NETLIST"])
    with ThreadPoolExecutor(max_workers=WORKERS) as pool:
        runs = {(top, band): pool.submit(run, folder, header, netlist, top, band) for top in TOPS for band in BANDS}
        results = {key: future.result() for key, future in runs.items()}

    worst_frequency, worst_amplitude = 0.0, 0.0
    for band in BANDS:
        (macro_f, macro_a), (static_f, static_a) = results["macro", band], results["static", band]
        frequency_pct = (static_f / macro_f - 1) * 100
        amplitude_pct = (static_a / macro_a - 1) * 100
        measure.figure(f"macro_code{band}_ghz", macro_f / 1e9)
        measure.figure(f"static_code{band}_ghz", static_f / 1e9)
        measure.figure(f"frequency_code{band}_pct", frequency_pct)
        measure.figure(f"amplitude_code{band}_pct", amplitude_pct)
        worst_frequency = max(worst_frequency, abs(frequency_pct))
        worst_amplitude = max(worst_amplitude, abs(amplitude_pct))
    measure.figure("largest_frequency_change_pct", worst_frequency)
    measure.figure("largest_amplitude_change_pct", worst_amplitude)
    if worst_frequency > FREQUENCY_LIMIT or worst_amplitude > AMPLITUDE_LIMIT:
        sys.exit(f"static_lines: the static top moves a frequency by {worst_frequency:.4f} % "
                 f"or an amplitude by {worst_amplitude:.3f} %")


if __name__ == "__main__":
    main()
