# ==============================================================================
# weak_point.py    Weakest oscillation point and its production trim
# ==============================================================================

import re
from concurrent.futures import Executor
from dataclasses import dataclass
from pathlib import Path

from dahlo import deck, model_run, trim

# ss, 125 C and 1.14 V at band code 0 and fine input 1.0 V hold the lowest
# vvar, the lowest frequency and the hottest tank loss together.
PROCESS        = "ss"
TEMP           = 125.0
VDD            = 1.14
BAND           = 0
FINE_V         = 1.0

# Production trims at 27 C and 1.20 V from band codes 0 and 15
TRIM_TEMP      = 27.0
TRIM_VDD       = 1.20
TRIM_BANDS     = (0, 15)
TRIM_FINE_V    = 0.6

# Shorter than the 25 ns of the tuning bench. The design notes record that
# the chosen code is the same (section 11).
TRIM_STOP_S    = 12e-9
TRIM_WINDOW_S  = 6e-9


@dataclass(frozen=True)
class Conditions:
    vdd:  float
    temp: float


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

TEMP_LINE = re.compile(r"(?im)^\.temp\s+(\S+)\s*$")
VDD_LINE  = re.compile(r"(?im)^\.param\s+vdd\s*=\s*(\S+)\s*$")


def _one_value(pattern, text, what) -> float:
    found = pattern.findall(text)
    if len(found) != 1:
        raise ValueError(f"the header holds {len(found)} {what} lines, 1 expected")
    return float(found[0])


def header_conditions(text) -> Conditions:
    return Conditions(vdd=_one_value(VDD_LINE, text, ".param vdd"),
                      temp=_one_value(TEMP_LINE, text, ".temp"))


def header_at(text, conditions) -> str:
    header_conditions(text)
    text = TEMP_LINE.sub(f".temp {conditions.temp:g}", text)
    return VDD_LINE.sub(f".param vdd={conditions.vdd:g}", text)


def write_header(header: Path, folder: Path, name: str, conditions: Conditions) -> Path:
    path = folder / f"header_{name}.spice"
    path.write_text(header_at(header.read_text(), conditions))
    return path


# ------------------------------------------------------------------------------
# Production trim
# ------------------------------------------------------------------------------

def production_trim(pool: Executor, folder: Path, header: Path, netlist: Path) -> trim.TrimResult:
    """The trim code that production chooses on this header's process, from short static-top runs."""
    trim_header = write_header(header, folder, "trim", Conditions(vdd=TRIM_VDD, temp=TRIM_TEMP))

    def run(code: int, band: int) -> float:
        title = (f"trim: dahlo_vco at {TRIM_TEMP:g} C and {TRIM_VDD:g} V, trim {code}, "
                 f"band code {band}, fine input {TRIM_FINE_V:g} V")
        return model_run.oscillation(folder / "trim" / f"trim{code}_code{band}", title, trim_header, netlist,
                                     band, code, TRIM_FINE_V, top=deck.STATIC_TOP, kick_ua=deck.KICK_UA,
                                     stop_s=TRIM_STOP_S, window_s=TRIM_WINDOW_S).frequency

    def source(code: int) -> tuple[float, float]:
        low, high = (pool.submit(run, code, band) for band in TRIM_BANDS)
        return low.result(), high.result()

    result, _ = trim.choose(source)
    return result
