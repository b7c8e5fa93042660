# ==============================================================================
# decoder_flow.py    Band decoder through the kit's OpenROAD flow
# ==============================================================================

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from dataclasses import dataclass
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT))

from dahlo import measure

FLOW         = ROOT / "flow"
DESIGN       = "dahlo_decoder"
PLATFORM     = "ihp-sg13g2"
DRC_METRIC   = "detailedroute__route__drc_errors"
SIMULATED    = ROOT / "spice" / "dahlo_decoder.sp"
SOURCES_LINE = re.compile(r"(?m)^\* Sources sha256 .*\n")

# The macro runs from 1.14 to 1.26 V. These are the kit's nearest corners.
CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}


class FlowError(Exception):
    pass


@dataclass(frozen=True)
class CornerSlack:
    setup: float
    hold:  float

    @property
    def worst(self) -> float:
        return worst_of(self.setup, self.hold)


def worst_of(*slacks) -> float:
    if not slacks:
        raise FlowError("no slack to pick from")
    return min(slacks)


def read_report(path) -> str:
    path = Path(path)
    if not path.is_file():
        raise FlowError(f"report {path} is missing")
    return path.read_text()


# ------------------------------------------------------------------------------
# Routing violations
# ------------------------------------------------------------------------------

DRC_LINES = (
    re.compile(r"violation type: \S.*"),
    re.compile(r"\tsrcs:( \S+)*"),
    re.compile(r"\tbbox = \([-\d.]+, [-\d.]+\) - \([-\d.]+, [-\d.]+\) on Layer \S+"),
)


def drc_report_count(text) -> int:
    """Counts the violations in the detailed router's report, which is empty when there are none."""
    lines = text.splitlines()
    for number, line in enumerate(lines, 1):
        if not DRC_LINES[(number - 1) % 3].fullmatch(line):
            raise FlowError(f"routing report line {number} is not understood: {line!r}")
    if len(lines) % 3:
        raise FlowError("routing report ends inside a violation")
    return len(lines) // 3


def drc_metric(text) -> int:
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise FlowError(f"routing metrics are not JSON: {error}") from None
    value = metrics.get(DRC_METRIC) if isinstance(metrics, dict) else None
    if type(value) is not int or value < 0:
        raise FlowError(f"routing metrics hold {DRC_METRIC} = {value!r}, a count expected")
    return value


def route_violations(metrics_text, report_text) -> int:
    from_metrics = drc_metric(metrics_text)
    from_report = drc_report_count(report_text)
    if from_metrics != from_report:
        raise FlowError(f"the router's metrics give {from_metrics} violations and its report {from_report}")
    return from_metrics


# ------------------------------------------------------------------------------
# Slack
# ------------------------------------------------------------------------------

WORST_LINE       = re.compile(r"(?m)^worst slack (max|min) (\S+)$")
OUTPUTS_LINE     = re.compile(r"(?m)^outputs (\d+)$")
CHECKS_LINE      = re.compile(r"(?m)^timed checks (\d+)$")
UNTIMED_LINE     = re.compile(r"(?m)^unconstrained (\S+ \S+)$")


def _one(pattern, text, what) -> str:
    found = pattern.findall(text)
    if len(found) != 1:
        raise FlowError(f"the timing report holds {len(found)} {what} lines, 1 expected")
    return found[0]


def _slack(text, delay) -> float:
    values = [value for kind, value in WORST_LINE.findall(text) if kind == delay]
    if len(values) != 1:
        raise FlowError(f"the timing report holds {len(values)} 'worst slack {delay}' lines, 1 expected")
    try:
        value = float(values[0])
    except ValueError:
        raise FlowError(f"worst slack {delay} reads {values[0]!r}, not a number") from None
    if not math.isfinite(value):
        raise FlowError(f"worst slack {delay} is {value}, so no path was timed")
    return value


def corner_slack(text) -> CornerSlack:
    untimed = UNTIMED_LINE.findall(text)
    if untimed:
        raise FlowError(f"outputs without a timed path: {', '.join(untimed)}")
    outputs = int(_one(OUTPUTS_LINE, text, "'outputs'"))
    checks = int(_one(CHECKS_LINE, text, "'timed checks'"))
    if outputs == 0 or checks != 2 * outputs:
        raise FlowError(f"{checks} timed checks on {outputs} outputs, a setup and a hold check each expected")
    return CornerSlack(setup=_slack(text, "max"), hold=_slack(text, "min"))


# ------------------------------------------------------------------------------
# Runs
# ------------------------------------------------------------------------------

def environment_path(name) -> Path:
    value = os.environ.get(name)
    if not value:
        raise FlowError(f"{name} is not set")
    return Path(value)


def run(command, log, cwd, extra=None) -> None:
    environment = dict(os.environ, **(extra or {}))
    with open(log, "w") as output:
        result = subprocess.run(command, cwd=cwd, env=environment, stdout=output,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"{command[0]} exited with {result.returncode}, see {log}")


def write_config(template, folder) -> str:
    text = template.replace("@RUN@", str(folder)).replace("@FLOW@", str(FLOW))
    left = re.findall(r"@[A-Z]+@", text)
    if left:
        raise FlowError(f"config.mk keeps the placeholders {', '.join(sorted(set(left)))}")
    return text


def synthesise(folder) -> Path:
    netlist = folder / "synth" / f"{DESIGN}.v"
    run(["yosys", "-q", "-c", "rtl/synth.tcl"], folder / "synth.log", ROOT,
        {"DECODER_OUT": str(netlist.parent), "TMPDIR": "/tmp"})
    if not netlist.is_file():
        raise FlowError(f"synthesis wrote no {netlist}")
    return netlist


def same_circuit(written, committed) -> bool:
    """Compares two gate-level decks, leaving out the hash of the files that wrote them."""
    return SOURCES_LINE.sub("", written) == SOURCES_LINE.sub("", committed)


def check_simulated(folder) -> None:
    written = folder / "synth" / SIMULATED.name
    run([sys.executable, "spice/write_decoder.py", str(folder / "synth" / f"{DESIGN}.json"), str(written)],
        folder / "write_decoder.log", ROOT)
    if not same_circuit(read_report(written), read_report(SIMULATED)):
        raise FlowError(f"{SIMULATED.relative_to(ROOT)} is not the circuit that this synthesis gives, "
                        "so run `make decoder`")


def run_flow(folder, flow_home) -> float:
    (folder / "config.mk").write_text(write_config((FLOW / "config.mk").read_text(), folder))
    shutil.copy(FLOW / "decoder.sdc", folder / "decoder.sdc")
    start = time.monotonic()
    run(["make", "-f", str(flow_home / "Makefile"), f"DESIGN_CONFIG={folder / 'config.mk'}",
         f"WORK_HOME={folder}"], folder / "flow.log", folder)
    return time.monotonic() - start


def time_corner(folder, liberty, corner) -> CornerSlack:
    results = folder / "results" / PLATFORM / DESIGN / "base"
    inputs = {
        "TIMING_ODB":     results / "6_final.odb",
        "TIMING_SPEF":    results / "6_final.spef",
        "TIMING_SDC":     folder / "decoder.sdc",
        "TIMING_LIBERTY": liberty / CORNER_LIBERTY[corner],
    }
    for path in inputs.values():
        if not path.is_file():
            raise FlowError(f"{path} is missing")
    report = folder / f"timing_{corner}.rpt"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(FLOW / "corner_timing.tcl")],
        report, folder, {name: str(path) for name, path in inputs.items()})
    return corner_slack(read_report(report))


# ------------------------------------------------------------------------------
# Main
# ------------------------------------------------------------------------------

def main() -> None:
    folder = environment_path("SIGNOFF_DIR").resolve() / "decoder_flow"
    flow_home = environment_path("FLOW_HOME")
    liberty = environment_path("PDK_ROOT") / PLATFORM / "libs.ref" / "sg13g2_stdcell" / "lib"

    # A stale run would let make skip its steps, so each run starts empty.
    shutil.rmtree(folder, ignore_errors=True)
    folder.mkdir(parents=True)

    synthesise(folder)
    check_simulated(folder)
    seconds = run_flow(folder, flow_home)

    logs = folder / "logs" / PLATFORM / DESIGN / "base"
    reports = folder / "reports" / PLATFORM / DESIGN / "base"
    violations = route_violations(read_report(logs / "5_2_route.json"),
                                  read_report(reports / "5_route_drc.rpt"))
    slacks = {corner: time_corner(folder, liberty, corner) for corner in CORNER_LIBERTY}

    # Locked figures
    measure.figure("violations", violations)
    for corner, slack in slacks.items():
        measure.figure(f"slack_{corner}_ns", slack.worst)

    # Reported figures
    for corner, slack in slacks.items():
        measure.figure(f"setup_{corner}_ns", slack.setup)
        measure.figure(f"hold_{corner}_ns", slack.hold)
    measure.figure("flow_seconds", seconds)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        sys.exit(f"decoder_flow: {error}")
