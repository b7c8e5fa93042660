# ==============================================================================
# deck.py    Deck head and ngspice runs for command benches
# ==============================================================================

import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]

IREF_TC_PER_K = 2000e-6
KICK_UA       = 0.5
MACRO_TOP     = ROOT / "spice/dahlo_vco.sp"
STATIC_TOP    = ROOT / "benches/dahlo_vco_static.sp"


def vco_head(title: str, header, netlist, band: int, trim: int, fine: float,
             kick_ua: float = KICK_UA, top=MACRO_TOP, en_delay: float = 0,
             kick_sign: str = "{sgn(agauss(0, 1, 1))}") -> str:
    """Title, corner, cells and the bench around the macro, as the plain decks have them."""
    return f"""{title}
.include "{header}"
.include "{netlist}"

.param code      = {band}
.param trim      = {trim}
.param vfine_v   = {fine:g}
.param iref_tc   = {IREF_TC_PER_K:g}
.param en_delay  = {en_delay:g}
.param kick_ua   = {kick_ua:g}
.param kick_sign = {kick_sign}

.include "{ROOT}/benches/vco_bench.sp"
.include "{ROOT}/benches/divider_load.sp"
.include "{top}"
"""


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

@dataclass(frozen=True)
class Conditions:
    vdd:  float
    temp: float


# Production trims at these conditions on the part's own process
PRODUCTION = Conditions(vdd=1.2, temp=27.0)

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


def write_header_at(header: Path, path: Path, conditions) -> Path:
    """A copy of a corner's header at other conditions, written to path."""
    path.write_text(header_at(header.read_text(), conditions))
    return path


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

# Lines of an ngspice log that void a run, since ngspice -b often exits 0 after them
FAILURE = re.compile(r"^\s*(error|fatal)|error:|simulation\(s\) aborted|interrupted due to error|"
                     r"timestep too small|no such command|unable to open|could not find|"
                     r"undefined parameter|too (few|many) parameters",
                     re.IGNORECASE | re.MULTILINE)


class SimulationError(RuntimeError):
    pass


def _line_at(text: str, position: int) -> str:
    start = text.rfind("\n", 0, position) + 1
    end = text.find("\n", position)
    return text[start:end if end >= 0 else len(text)].strip()


def run(folder: Path, name: str, text: str) -> str:
    """Writes NAME.sp in folder, runs ngspice on it there and returns NAME.log."""
    deck = folder / f"{name}.sp"
    log = folder / f"{name}.log"
    errors = folder / f"{name}.err"
    deck.write_text(text)
    # ngspice buffers its output but not its notes, so a note written to the
    # same file can split a long echoed line. They go to files of their own.
    with open(log, "w") as output, open(errors, "w") as notes:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, stdout=output, stderr=notes)
    text = log.read_text(errors="replace")
    both = text + "\n" + errors.read_text(errors="replace")
    found = FAILURE.search(both)
    if done.returncode != 0 or found:
        cause = _line_at(both, found.start()) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {cause}; see {log} and {errors}")
    if re.search(r"transient op", both, re.IGNORECASE):
        print(f"note: {name} reached its operating point through ngspice's transient fallback",
              file=sys.stderr)
    return text
