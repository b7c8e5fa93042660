# ==============================================================================
# weak_point.py    Weakest oscillation point and its production trim
# ==============================================================================

from concurrent.futures import Executor
from pathlib import Path

from dahlo import deck, model_run, trim

# ss, 125 C and 1.14 V at band code 0 and fine input 1.0 V hold the lowest
# vvar, the lowest frequency and the hottest tank loss together.
PROCESS        = "ss"
TEMP           = 125.0
VDD            = 1.14
BAND           = 0
FINE_V         = 1.0
CONDITIONS     = deck.Conditions(vdd=VDD, temp=TEMP)

# Shorter than the 25 ns of the tuning bench. The design notes record that
# the chosen code is the same (section 13).
TRIM_STOP_S    = 12e-9
TRIM_WINDOW_S  = 6e-9


def write_header(header: Path, folder: Path, name: str, conditions: deck.Conditions) -> Path:
    path = folder / f"header_{name}.spice"
    path.write_text(deck.header_at(header.read_text(), conditions))
    return path


# ------------------------------------------------------------------------------
# Production trim
# ------------------------------------------------------------------------------

def production_trim(pool: Executor, folder: Path, header: Path, netlist: Path) -> trim.TrimResult:
    """The trim code that production chooses on this header's process, from short static-top runs."""
    trim_header = write_header(header, folder, "trim", deck.PRODUCTION)

    def run(code: int, band: int) -> float:
        title = (f"trim: dahlo_vco at {deck.PRODUCTION.temp:g} C and {deck.PRODUCTION.vdd:g} V, trim {code}, "
                 f"band code {band}, fine input {trim.FINE_V:g} V")
        return model_run.oscillation(folder / "trim" / f"trim{code}_code{band}", title, trim_header, netlist,
                                     band, code, trim.FINE_V, top=deck.STATIC_TOP, kick_ua=deck.KICK_UA,
                                     stop_s=TRIM_STOP_S, window_s=TRIM_WINDOW_S).frequency

    def source(code: int) -> tuple[float, float]:
        low, high = (pool.submit(run, code, band) for band in trim.BANDS)
        return low.result(), high.result()

    result, _ = trim.choose(source)
    return result
