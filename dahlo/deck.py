# ==============================================================================
# deck.py    Deck head and ngspice runs for command benches
# ==============================================================================

import re
import subprocess
import sys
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
    deck.write_text(text)
    with open(log, "w") as output:
        done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder,
                              stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    found = FAILURE.search(text)
    if done.returncode != 0 or found:
        cause = _line_at(text, found.start()) if found else f"exit code {done.returncode}"
        raise SimulationError(f"ngspice failed on {deck}: {cause}; see {log}")
    if re.search(r"transient op", text, re.IGNORECASE):
        print(f"note: {name} reached its operating point through ngspice's transient fallback",
              file=sys.stderr)
    return text
