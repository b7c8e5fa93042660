# ==============================================================================
# decoder_bench.py    Band decoder RTL and netlist against the reference
# ==============================================================================

import os
import re
import subprocess
import sys
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import measure

RTL             = Path("rtl/dahlo_decoder.sv")
SYNTHESIS       = Path("rtl/synth.tcl")
BENCH_FILES     = (Path("benches/decoder_reference.sv"), Path("benches/decoder_tb.sv"))
CELL_MODELS     = Path("ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog")
CELL_FILES      = ("sg13g2_stdcell.v", "sg13g2_udp.v")
NETLIST         = "dahlo_decoder.v"
TOP             = "decoder_tb"
DESIGNS         = ("rtl", "netlist")

# The bench checks once in reset, then twice for each ordered pair of its 32
# code and enable states.
STATES          = 32
RESET_CHECKS    = 1
FUNCTION_CHECKS = 2 * STATES * (STATES - 1)


class BenchError(RuntimeError):
    pass


@dataclass(frozen=True)
class Counts:
    failures:        int
    unknown_outputs: int


# ------------------------------------------------------------------------------
# Bench log
# ------------------------------------------------------------------------------

SUMMARY       = ("reset_checks", "function_checks", "failures", "unknown_outputs")
SUMMARY_LINE  = re.compile(r"(\w+) = (\d+)")
MISMATCH_LINE = re.compile(r"mismatch: (reset|function) code \S+ en \S+ therm(_b)?\[\d+\] = \S, expected \S")
END_LINE      = "end of bench"


def parse_log(text: str) -> Counts:
    """Counts from one Icarus run. Every line must be a mismatch, a summary line or the end."""
    lines = text.splitlines()
    if not lines or lines[-1] != END_LINE:
        raise BenchError(f"the log does not end with '{END_LINE}'")
    values = {}
    mismatches = 0
    for number, line in enumerate(lines[:-1], start=1):
        if MISMATCH_LINE.fullmatch(line):
            mismatches += 1
            continue
        found = SUMMARY_LINE.fullmatch(line)
        if not found or found[1] not in SUMMARY:
            raise BenchError(f"line {number} of the log is not understood: {line!r}")
        if found[1] in values:
            raise BenchError(f"the log gives {found[1]} twice")
        values[found[1]] = int(found[2])

    missing = [name for name in SUMMARY if name not in values]
    if missing:
        raise BenchError(f"the log lacks {', '.join(missing)}")
    if values["reset_checks"] != RESET_CHECKS or values["function_checks"] != FUNCTION_CHECKS:
        raise BenchError(f"the bench made {values['reset_checks']} reset and {values['function_checks']} "
                         f"function checks, {RESET_CHECKS} and {FUNCTION_CHECKS} expected")
    counts = Counts(values["failures"], values["unknown_outputs"])
    if (mismatches > 0) != (counts.failures + counts.unknown_outputs > 0):
        raise BenchError(f"the log shows {mismatches} mismatch lines against {counts.failures} failures "
                         f"and {counts.unknown_outputs} unknown outputs")
    return counts


# ------------------------------------------------------------------------------
# Tools
# ------------------------------------------------------------------------------

# Icarus answers each ifnone edge path of the kit's cell models with a 'sorry'
# and skips it. Every path delay in those models is zero and the bench runs
# without specify, so these lines are dropped and any other message voids
# the run.
SKIPPED_PATH = re.compile(r".*/sg13g2_stdcell\.v:\d+: sorry: ifnone with an edge-sensitive path is not supported\.")


def run(command: list[str], log: Path, cwd: Path, environment: dict | None = None) -> str:
    with open(log, "w") as output:
        done = subprocess.run(command, cwd=cwd, env=environment, stdout=output, stderr=subprocess.STDOUT)
    text = log.read_text(errors="replace")
    if done.returncode != 0:
        raise BenchError(f"{command[0]} exited with code {done.returncode}; see {log}")
    return text


def compiler_messages(text: str) -> list[str]:
    return [line for line in text.splitlines() if line.strip() and not SKIPPED_PATH.fullmatch(line)]


def synthesise(folder: Path) -> Path:
    # A fresh netlist on every run, so that a change of the RTL reaches it
    folder.mkdir(parents=True, exist_ok=True)
    netlist = folder / NETLIST
    netlist.unlink(missing_ok=True)
    environment = dict(os.environ, DECODER_OUT=str(folder), TMPDIR="/tmp")
    text = run(["yosys", "-q", "-c", str(SYNTHESIS)], folder / "synthesis.log", ROOT, environment)
    if not netlist.is_file():
        raise BenchError(f"synthesis wrote no {netlist}")
    for line in text.splitlines():
        if line.strip():
            print(f"note: yosys: {line.strip()}", file=sys.stderr)
    return netlist


def simulate(folder: Path, design: str, sources: list[Path]) -> Counts:
    program = folder / f"{design}.vvp"
    compiled = run(["iverilog", "-g2012", "-s", TOP, "-o", str(program),
                    *(str(ROOT / path) for path in BENCH_FILES), *map(str, sources)],
                   folder / f"{design}_compile.log", folder)
    messages = compiler_messages(compiled)
    if messages:
        raise BenchError(f"iverilog on the {design}: {messages[0]}")
    log = folder / f"{design}.log"
    try:
        return parse_log(run(["vvp", "-n", str(program)], log, folder))
    except BenchError as error:
        raise BenchError(f"{design}: {error}; see {log}") from None


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    models = Path(os.environ["PDK_ROOT"]) / CELL_MODELS
    cells = [models / name for name in CELL_FILES]
    for path in cells:
        if not path.is_file():
            raise BenchError(f"kit file missing: {path}")

    netlist = synthesise(folder / "synthesis")
    sources = {"rtl": [ROOT / RTL], "netlist": [netlist, *cells]}
    counts = {design: simulate(folder, design, sources[design]) for design in DESIGNS}

    # Locked figures
    measure.figure("failures", sum(each.failures for each in counts.values()))
    measure.figure("unknown_outputs", sum(each.unknown_outputs for each in counts.values()))

    # Reported figures
    for design in DESIGNS:
        measure.figure(f"{design}_failures", counts[design].failures)
        measure.figure(f"{design}_unknown_outputs", counts[design].unknown_outputs)


if __name__ == "__main__":
    try:
        main()
    except BenchError as error:
        sys.exit(f"decoder_bench: {error}")
