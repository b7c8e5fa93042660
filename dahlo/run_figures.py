# ==============================================================================
# run_figures.py    Every figure of one sign-off run, as CSV
# ==============================================================================

import argparse
import csv
import hashlib
import io
import json
import math
import re
import subprocess
import sys
from collections.abc import Iterable, Sequence
from dataclasses import dataclass
from pathlib import Path

ROOT           = Path(__file__).resolve().parents[1]
FIGURES_FILE   = ROOT / "doc" / "run" / "figures.csv"
COLUMNS        = ("configuration", "bench", "corner", "figure", "value", "source")
WRITTEN_BY     = "Written by dahlo/run_figures.py (make run-figures) from the run named below. Do not edit."

# The sign-off tool's own reading of a figure line, prefix and all
FIGURE_LINE    = re.compile(r"^\s*(?:(?:const|[a-z]+\d+)\.)?([A-Za-z_]\w*)\s*=\s*(\S*)(.*)$")
NUMBER         = re.compile(r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?")
IMAGINARY_ZERO = re.compile(r",-?0\.0*e\+00")
MEASURE_TAIL   = re.compile(r"^\s+(at|from|targ|trig|with)\s*=")
MEMORY_TAIL    = "bytes."
LOGS           = ("command.log", "run.log", "post.log")
FINE_LOW_V     = 0.2
FINE_HIGH_V    = 1.0


class RunError(ValueError):
    pass


@dataclass(frozen=True)
class Figure:
    configuration: str
    bench:         str
    corner:        str
    name:          str
    value:         str
    source:        str = "printed"

    @property
    def key(self) -> tuple[str, str, str]:
        return (self.bench, self.corner, self.name)


@dataclass
class RunFigures:
    commit:   str
    command:  str
    verdicts: dict[str, str]
    figures:  list[Figure]

    def lookup(self) -> dict[tuple[str, str, str], Figure]:
        return {figure.key: figure for figure in self.figures}


# ------------------------------------------------------------------------------
# Logs of one bench at one corner
# ------------------------------------------------------------------------------

def read_log(path: Path) -> list[tuple[str, str]]:
    """(name, value as printed) of every figure line. A line shaped like a figure that holds no number fails."""
    try:
        text = path.read_text()
    except UnicodeDecodeError:
        raise RunError(f"{path}: the log is not text") from None
    found = []
    for number, line in enumerate(text.splitlines(), start=1):
        match = FIGURE_LINE.match(line)
        if not match or match[3].strip() == MEMORY_TAIL:
            continue
        name, value, tail = match[1].lower(), match[2], match[3]
        value = IMAGINARY_ZERO.sub("", value, count=1) if IMAGINARY_ZERO.search(value) else value
        if not NUMBER.fullmatch(value) or not math.isfinite(float(value)):
            raise RunError(f"{path}: line {number}: {line.strip()!r} is a figure line without one finite number")
        if tail.strip() and not MEASURE_TAIL.match(tail):
            raise RunError(f"{path}: line {number}: {line.strip()!r} has text after its number that is not a measure's")
        found.append((name, value))
    return found


def read_point(folder: Path) -> dict[str, str]:
    """The figures of one bench at one corner, from its command's log or its deck's and post script's logs."""
    for started in folder.glob("*.log.cmd"):
        if not started.with_suffix("").is_file():
            raise RunError(f"{folder}: {started.name} was started but {started.with_suffix('').name} is missing")
    logs = [folder / name for name in LOGS if (folder / name).is_file()]
    if not logs:
        raise RunError(f"{folder}: no {', '.join(LOGS)}")
    figures: dict[str, str] = {}
    for log in logs:
        for name, value in read_log(log):
            if name in figures and float(figures[name]) != float(value):
                raise RunError(f"{log}: {name} is printed as {figures[name]} and as {value}")
            figures.setdefault(name, value)
    if not figures:
        raise RunError(f"{folder}: no figure in {', '.join(log.name for log in logs)}")
    return figures


# ------------------------------------------------------------------------------
# One configuration's run folder
# ------------------------------------------------------------------------------

def read_verdict(folder: Path) -> tuple[str, dict]:
    report = folder / "report.json"
    try:
        data = json.loads(report.read_text())
    except FileNotFoundError:
        raise RunError(f"{folder}: no report.json, so the run did not finish") from None
    except json.JSONDecodeError as error:
        raise RunError(f"{report}: {error}") from None
    verdict = data.get("verdict")
    if not isinstance(verdict, str) or not verdict:
        raise RunError(f"{report}: no verdict")
    inputs = data.get("inputs", {})
    if not isinstance(inputs, dict):
        raise RunError(f"{report}: inputs is not a table of files")
    return f"SIGNOFF {verdict}", inputs


def point_folder(where: str) -> str:
    # The sign-off tool names a run's folder this way after its conditions
    return re.sub(r"[^\w.+-]", "_", where)


def check_values(folder: Path, figures: list[Figure]) -> None:
    """Every row that the run judged must show its value among the logs' figures at its point."""
    table = folder / "spec" / "values.csv"
    try:
        rows = list(csv.DictReader(io.StringIO(table.read_text())))
    except FileNotFoundError:
        raise RunError(f"{folder}: no spec/values.csv") from None
    if not rows or set(rows[0]) < {"row", "where", "value"}:
        raise RunError(f"{table}: no rows, or a header without row, where and value")
    by_point: dict[str, set[float]] = {}
    for figure in figures:
        by_point.setdefault(figure.corner, set()).add(float(figure.value))
    for line, row in enumerate(rows, start=2):
        try:
            value = float(row["value"])
        except (TypeError, ValueError):
            raise RunError(f"{table}: line {line}: value {row['value']!r} is not a number") from None
        corner = point_folder(row["where"] or "")
        if corner not in by_point:
            raise RunError(f"{table}: line {line}: row {row['row']} at {row['where']!r} has no logs at {corner}")
        if value not in by_point[corner]:
            raise RunError(f"{table}: line {line}: row {row['row']} reads {row['value']} at {row['where']}, "
                           f"which no log at {corner} prints")


def read_configuration(folder: Path) -> list[Figure]:
    configuration = folder.name
    spec = folder / "spec"
    benches = sorted(path for path in spec.iterdir() if path.is_dir()) if spec.is_dir() else []
    if not benches:
        raise RunError(f"{folder}: no bench under spec/")
    figures = []
    for bench in benches:
        points = sorted(path for path in bench.iterdir() if path.is_dir())
        if not points:
            raise RunError(f"{bench}: the bench has no corner")
        for point in points:
            figures += [Figure(configuration, bench.name, point.name, name, value)
                        for name, value in read_point(point).items()]
    check_values(folder, figures)
    return figures


# ------------------------------------------------------------------------------
# Figures that follow from printed ones
# ------------------------------------------------------------------------------

def derived(figures: Iterable[Figure]) -> list[Figure]:
    """The tuning gain of each band code over the whole fine range, from its end frequencies."""
    lookup = {figure.key: figure for figure in figures}
    made = []
    for (bench, corner, name), figure in sorted(lookup.items()):
        match = re.fullmatch(r"freq_code(\d+)_fine02_ghz", name)
        if bench != "tuning" or not match:
            continue
        high = lookup.get((bench, corner, f"freq_code{match[1]}_fine10_ghz"))
        if high is None:
            raise RunError(f"tuning at {corner}: {name} is printed without freq_code{match[1]}_fine10_ghz")
        gain = (float(high.value) - float(figure.value)) * 1e3 / (FINE_HIGH_V - FINE_LOW_V)
        made.append(Figure(figure.configuration, bench, corner, f"gain_code{match[1]}_mhz_per_v", f"{gain:.6g}",
                           f"derived from freq_code{match[1]}_fine02_ghz and freq_code{match[1]}_fine10_ghz"))
    return made


# ------------------------------------------------------------------------------
# Commit of the run
# ------------------------------------------------------------------------------

def git(repository: Path, *arguments: str, text: bool = True):
    done = subprocess.run(["git", "-C", str(repository), *arguments], capture_output=True, text=text)
    if done.returncode:
        message = done.stderr if text else done.stderr.decode(errors="replace")
        raise RunError(f"git {' '.join(arguments)}: {message.strip()}")
    return done.stdout


def tree_commit(folder: Path) -> str:
    """The commit of the tree that holds the run, which must hold no change to a tracked file."""
    done = subprocess.run(["git", "-C", str(folder), "rev-parse", "--show-toplevel"], capture_output=True, text=True)
    if done.returncode:
        raise RunError(f"{folder} lies in no git tree, so give the run's commit")
    tree = Path(done.stdout.strip())
    if git(tree, "status", "--porcelain", "--untracked-files=no").strip():
        raise RunError(f"{tree} has changes that are not committed, so its run belongs to no commit")
    return git(tree, "rev-parse", "HEAD").strip()


def check_inputs(repository: Path, commit: str, inputs: dict[str, str], configuration: str) -> None:
    """Each file that the run read and the commit holds must be the commit's own."""
    commit = git(repository, "rev-parse", "--verify", f"{commit}^{{commit}}").strip()
    tracked = set(git(repository, "ls-tree", "-r", "--name-only", commit).splitlines())
    for path, digest in sorted(inputs.items()):
        if path not in tracked:
            continue
        content = git(repository, "show", f"{commit}:{path}", text=False)
        if hashlib.sha256(content).hexdigest() != digest:
            raise RunError(f"{configuration}: the run read a {path} that is not commit {commit[:7]}'s")


# ------------------------------------------------------------------------------
# Whole run
# ------------------------------------------------------------------------------

def configurations(root: Path = ROOT) -> list[str]:
    return sorted(path.stem for path in (root / "signoff").glob("*.toml") if not path.name.endswith(".limits.toml"))


def read_run(runs: Path, commit: str, command: str, names: Sequence[str],
             repository: Path = ROOT) -> RunFigures:
    verdicts, figures = {}, []
    for name in names:
        folder = runs / name
        if not folder.is_dir():
            raise RunError(f"{folder}: no run of configuration {name}")
        verdicts[name], inputs = read_verdict(folder)
        check_inputs(repository, commit, inputs, name)
        figures += read_configuration(folder)
    benches: dict[str, str] = {}
    for figure in figures:
        if benches.setdefault(figure.bench, figure.configuration) != figure.configuration:
            raise RunError(f"bench {figure.bench} runs in both {benches[figure.bench]} and {figure.configuration}")
    return RunFigures(commit, command, verdicts, figures + derived(figures))


def write(path: Path, run: RunFigures) -> None:
    width = max(map(len, run.verdicts)) + 2
    lines = ["# " + "=" * 78,
             f"# {path.name}    Every figure of one sign-off run",
             "# " + "=" * 78,
             f"# {WRITTEN_BY}",
             f"# commit   {run.commit}",
             f"# command  {run.command}"]
    lines += [f"# verdict  {name:<{width}}{verdict}" for name, verdict in run.verdicts.items()]
    body = io.StringIO()
    table = csv.writer(body, lineterminator="\n")
    table.writerow(COLUMNS)
    for figure in sorted(run.figures, key=lambda one: (one.configuration, one.bench, one.corner, one.name)):
        table.writerow([figure.configuration, figure.bench, figure.corner, figure.name, figure.value, figure.source])
    path.parent.mkdir(parents=True, exist_ok=True)
    path.write_text("\n".join(lines) + "\n" + body.getvalue())


def read(path: Path) -> RunFigures:
    """The figures file as written, with its commit, command and verdicts."""
    text = path.read_text()
    header = [line[2:] for line in text.splitlines() if line.startswith("# ")]
    fields = {}
    for line in header:
        match = re.match(r"(commit|command|verdict)\s+(.*)$", line)
        if match:
            fields.setdefault(match[1], []).append(match[2].strip())
    if WRITTEN_BY not in header or "commit" not in fields or "command" not in fields or "verdict" not in fields:
        raise RunError(f"{path}: the header lacks the generator's line, the commit, the command or a verdict")
    verdicts = dict(line.split(None, 1) for line in fields["verdict"])
    rows = list(csv.reader(line for line in text.splitlines() if line and not line.startswith("#")))
    if not rows or tuple(rows[0]) != COLUMNS:
        raise RunError(f"{path}: the table's header is not {','.join(COLUMNS)}")
    figures = []
    for number, row in enumerate(rows[1:], start=2):
        if len(row) != len(COLUMNS) or not NUMBER.fullmatch(row[4]):
            raise RunError(f"{path}: table row {number} is not six fields with a number: {row}")
        figures.append(Figure(*row))
    if not figures:
        raise RunError(f"{path}: no figure")
    return RunFigures(fields["commit"][0], fields["command"][0], verdicts, figures)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

DESCRIPTION = """\
Reads the sign-off run of every configuration from the folder where signoff
run left them (build/signoff of the tree that ran), and writes every figure that their benches printed, with
the tuning gain of each band code over the whole fine range, to one CSV file
headed by the run's commit and command."""


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dahlo.run_figures", description=DESCRIPTION)
    parser.add_argument("runs", type=Path, help="the folder that holds NAME/ for each configuration, such as build/signoff")
    parser.add_argument("--command", required=True, help="the command that made the run, such as .ci/run")
    parser.add_argument("--commit", help="the run's commit, where the runs lie in no clean git tree")
    parser.add_argument("--configuration", action="append", help="a configuration's name (default: every one in signoff/)")
    parser.add_argument("--out", type=Path, default=FIGURES_FILE, help="the CSV file to write")
    arguments = parser.parse_args(argv)

    try:
        commit = arguments.commit or tree_commit(arguments.runs)
        commit = git(ROOT, "rev-parse", "--verify", f"{commit}^{{commit}}").strip()
        run = read_run(arguments.runs, commit, arguments.command, arguments.configuration or configurations())
        write(arguments.out, run)
    except (OSError, RunError) as error:
        print(f"dahlo.run_figures: {error}", file=sys.stderr)
        return 1
    print(f"{arguments.out}: {len(run.figures)} figures of commit {commit[:7]}, "
          + ", ".join(f"{name} {verdict}" for name, verdict in run.verdicts.items()))
    return 0


if __name__ == "__main__":
    sys.exit(main())
