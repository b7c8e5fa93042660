# ==============================================================================
# noise_budget.py    VVAR noise at 1 MHz grouped by block and role
# ==============================================================================

import math
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parents[1]))

from dahlo import measure

BANDS          = (0, 7, 15)
OFFSET_HZ      = 1e6
SUM_LIMIT      = 1e-3
TANK_LIMIT     = 0.02
BALANCE_LIMIT  = 1e-3

# First match wins. Names are the device paths without ngspice's type prefix.
# The kit's MIM capacitor holds a series resistor, which makes noise.
GROUPS = (
    ("vbp filter resistor",        r"xvco\.xbias\.xfilter_r\."),
    ("vbp filter capacitor",       r"xvco\.xbias\.xfilter_c\."),
    ("PMOS diode of the bias",     r"xvco\.xbias\.xpdiode\."),
    ("trim and reference mirrors", r"xvco\.xbias\.x(ref|base|bit)"),
    ("vbn and vbs branches",       r"xvco\.xbias\."),
    ("unit sources",               r"xvco\.xcore\.xcurrent\.xunit\d+\."),
    ("base source",                r"xvco\.xcore\.xcurrent\.xbase\."),
    ("steering switches",          r"xvco\.xcore\.xcurrent\.x(steer|dump)\d+\."),
    ("kick capacitors",            r"xvco\.xcore\.xcurrent\.xkick"),
    ("fine V-I",                   r"xvco\.xcore\.xcurrent\.xfine_"),
    ("resistor ladder",            r"xvco\.xcore\.xresistor\."),
    ("oscillator",                 r"xvco\.xcore\.xoscillator\."),
    ("bench sources and load",     r"(?!xvco\.)"),
    ("other",                      r""),
)

# Groups whose noise reaches vvar through vbp and the unit sources
THROUGH_VBP = ("vbp filter resistor", "vbp filter capacitor", "PMOS diode of the bias",
               "trim and reference mirrors")

# The r3_cmc instance inside the kit's rppd subcircuit
RPPD_DEVICE = re.compile(r"\.nr1$")
CORE_DEVICE = re.compile(r"([a-z]\.)?xvco\.xcore\.")


class BenchError(RuntimeError):
    pass


# ------------------------------------------------------------------------------
# Raw file names
# ------------------------------------------------------------------------------

def readable_copy(path: Path) -> Path:
    """A copy of a noise raw file whose vector names the raw reader takes.

    ngspice names the partial noise sources of the kit's devices with spaces
    (body 1/f noise) and repeats some (flicker), which the reader refuses. The
    copy joins the words with underscores and numbers the repeats; the data
    stay as ngspice wrote them.
    """
    try:
        data = path.read_bytes()
    except OSError as error:
        raise measure.RawFileError(f"cannot read raw file {path}: {error}") from error
    marker = data.find(b"\nBinary:\n")
    if marker < 0:
        raise measure.RawFileError(f"{path} has no binary data marker")
    try:
        header = data[:marker + 1].decode("utf-8").split("\n")
    except UnicodeDecodeError as error:
        raise measure.RawFileError(f"unreadable bytes in the header of {path}") from error

    lines, seen, in_variables = [], set(), False
    for line in header:
        if in_variables and line.startswith("\t"):
            fields = line.split("\t")
            if len(fields) < 4:
                raise measure.RawFileError(f"bad variable line '{line.strip()}' in {path}")
            name = "_".join(fields[2].split())
            if name in seen:
                name = f"{name}_{fields[1]}"
            seen.add(name)
            fields[2] = name
            line = "\t".join(fields)
        else:
            in_variables = line.startswith("Variables:")
        lines.append(line)

    copy = path.with_suffix(".readable.raw")
    copy.write_bytes("\n".join(lines).encode("utf-8") + data[marker + 1:])
    return copy


# ------------------------------------------------------------------------------
# Contributions
# ------------------------------------------------------------------------------

def device_spectra(path: Path) -> tuple[np.ndarray, np.ndarray, dict[str, np.ndarray]]:
    """Frequency, total output noise and each device's total, in V/sqrt(Hz)."""
    plots = [plot for plot in measure.read_raw(readable_copy(path)) if "noise" in plot.name.lower()]
    if len(plots) != 1:
        raise BenchError(f"{path.name} holds {len(plots)} noise plots, 1 expected")
    vectors = plots[0].vectors
    for name in ("frequency", "onoise_spectrum"):
        if name not in vectors:
            raise BenchError(f"{path.name} lacks {name}")

    # A device's partial sources extend its own name with '_'
    names = {name for name in vectors if name.startswith("onoise_") and name != "onoise_spectrum"}
    devices = {}
    for name in names:
        cuts = [index for index, letter in enumerate(name) if letter == "_"][1:]
        if not any(name[:cut] in names for cut in cuts):
            devices[name.removeprefix("onoise_")] = np.real(vectors[name])
    if not devices:
        raise BenchError(f"{path.name} holds no device spectra; is the points-per-summary argument given?")
    return np.real(vectors["frequency"]), np.real(vectors["onoise_spectrum"]), devices


def at_offset(frequency: np.ndarray, spectrum: np.ndarray) -> float:
    index = np.flatnonzero(np.isclose(frequency, OFFSET_HZ, rtol=1e-6))
    if index.size != 1:
        raise BenchError(f"the sweep has no point at {OFFSET_HZ:g} Hz")
    return float(spectrum[index[0]])


def group_of(device: str) -> str:
    path = re.sub(r"^[a-z]\.", "", device)
    for group, pattern in GROUPS:
        if re.match(pattern, path):
            return group
    raise AssertionError("the last group takes every device")


def budget(path: Path) -> tuple[float, dict[str, float]]:
    """Total noise density at the offset and each group's power there."""
    frequency, total, devices = device_spectra(path)
    total = at_offset(frequency, total)
    powers = {group: 0.0 for group, _ in GROUPS}
    for device, spectrum in devices.items():
        group = group_of(device)
        if group == "other" and CORE_DEVICE.match(device):
            raise BenchError(f"{path.name}: the core's device {device} matches no group. Add "
                             f"one, or, on an extracted core, which renumbers its devices, "
                             f"run on the schematic")
        powers[group] += at_offset(frequency, spectrum) ** 2

    # The groups must hold all of the total
    if abs(sum(powers.values()) / total ** 2 - 1) > SUM_LIMIT:
        raise BenchError(f"{path.name}: the devices sum to {math.sqrt(sum(powers.values())) * 1e9:.4g} "
                         f"nV/rtHz against a total of {total * 1e9:.4g}")

    # Poly resistors must make noise
    rppd = [device for device in devices if RPPD_DEVICE.search(device)]
    if not rppd or max(at_offset(frequency, devices[device]) for device in rppd) <= 0:
        raise BenchError(f"{path.name}: no rppd device among the contributors")
    return total, powers


# ------------------------------------------------------------------------------
# Table
# ------------------------------------------------------------------------------

def print_table(band: int, vvar: float, total: float, powers: dict[str, float]) -> None:
    print(f"\nband code {band}, vvar {vvar:.4f} V, noise of vvar at {OFFSET_HZ / 1e6:g} MHz")
    print(f"  {'group':<28} {'nV/rtHz':>8} {'power %':>8}")
    for group, power in powers.items():
        print(f"  {group:<28} {math.sqrt(power) * 1e9:8.3f} {power / total ** 2 * 100:8.1f}")
    print(f"  {'total':<28} {total * 1e9:8.3f} {100:8.1f}", flush=True)


def resting_vvar(path: Path, vdd: float) -> float:
    """vvar at an operating point where the oscillator rests balanced at vdd."""
    vvar, tankp, tankn = (float(np.real(vector[0])) for vector in
                          measure.vectors(path, ["v(xvco.vvar)", "v(xvco.tankp)", "v(xvco.tankn)"]))
    if max(abs(tankp - vdd), abs(tankn - vdd)) > TANK_LIMIT or abs(tankp - tankn) > BALANCE_LIMIT:
        raise BenchError(f"{path.name}: the tank sits at {tankp:.4g} and {tankn:.4g} V, "
                         f"not balanced at vdd {vdd:g} V")
    if not 0 < vvar < vdd:
        raise BenchError(f"{path.name}: vvar is {vvar:.4g} V")
    return vvar


def main() -> None:
    folder = Path(os.environ["SIGNOFF_DIR"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    for band in BANDS:
        vvar = resting_vvar(folder / f"noise_budget_op_code{band}.raw", vdd)
        total, powers = budget(folder / f"noise_budget_code{band}.raw")
        print_table(band, vvar, total, powers)
        measure.figure(f"vvar_code{band}_v", vvar)
        measure.figure(f"vvar_noise_code{band}_nv_rthz", total * 1e9)
        measure.figure(f"filter_resistor_code{band}_pct", powers["vbp filter resistor"] / total ** 2 * 100)
        measure.figure(f"through_vbp_code{band}_pct",
                       sum(powers[group] for group in THROUGH_VBP) / total ** 2 * 100)


if __name__ == "__main__":
    try:
        main()
    except (BenchError, measure.MeasureError, measure.RawFileError) as error:
        print(f"noise_budget bench: {error}", file=sys.stderr)
        sys.exit(1)
