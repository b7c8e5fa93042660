# ==============================================================================
# model_curve.py    Model tuning curve against the transistor points
# ==============================================================================

import argparse
import csv
import re
import sys
from collections.abc import Sequence
from dataclasses import dataclass
from pathlib import Path

from dahlo import curve
from dahlo.trim import DECIMAL, FIRST_CODE, HIGHEST_HZ, INTEGER, LAST_CODE, LOWEST_HZ

CORNERS          = ("typical", "slow", "fast")
BAND_CODES       = range(16)
FINE_INPUTS      = tuple(curve.FINES.values())
FINE_TOLERANCE_V = 1e-6
BAND_LOW_GHZ     = 5.2
BAND_HIGH_GHZ    = 6.0
HEADER           = ("band_code", "fine_v", "trim", "frequency_hz")
COLOURS          = ("tab:blue", "tab:orange", "tab:green")

POINT            = re.compile(r"freq_code(\d+)_(fine\d+)_ghz")
FIGURE_NAMES     = re.compile(r"(freq_code|trim_code)\w*")


class CurveError(ValueError):
    def __init__(self, path: Path, message: str, line: int | None = None):
        place = f"{path}: line {line}: " if line is not None else f"{path}: "
        super().__init__(place + message)


# Frequencies in GHz by band code and fine input, at one trim code
@dataclass(frozen=True)
class Curve:
    trim:  int
    table: dict[int, dict[float, float]]


# ------------------------------------------------------------------------------
# Transistor tuning log
# ------------------------------------------------------------------------------

def check_log(path: Path) -> None:
    """Checks the figures that the plot uses, so that a bad log names its line."""
    expected = {f"freq_code{band}_{tag}_ghz" for band in curve.BANDS for tag in curve.FINES}
    seen: dict[str, int] = {}
    try:
        lines = path.read_text().splitlines()
    except UnicodeDecodeError:
        raise CurveError(path, "the file is not text") from None
    for line, text in enumerate(lines, start=1):
        match = curve.FIGURE.match(text.strip())
        if not match:
            # Free text may hold anything, but not a broken figure of ours
            if FIGURE_NAMES.match(text.strip()):
                raise CurveError(path, f"{text.strip()!r} is not a figure line", line)
            continue
        name, value = match[1], match[2]

        # read_figures turns every figure into a number and stops on any other
        try:
            float(value)
        except ValueError:
            raise CurveError(path, f"{name} {value!r} is not a number", line) from None
        if name != "trim_code" and not POINT.fullmatch(name):
            continue

        if name in seen:
            raise CurveError(path, f"{name} is already on line {seen[name]}", line)
        seen[name] = line
        if name == "trim_code":
            if not INTEGER.fullmatch(value) or not FIRST_CODE <= int(value) <= LAST_CODE:
                raise CurveError(path, f"trim code {value!r} is not a whole number "
                                       f"from {FIRST_CODE} to {LAST_CODE}", line)
            continue
        if name not in expected:
            raise CurveError(path, f"{name} is not one of the bench's points", line)
        if not DECIMAL.fullmatch(value):
            raise CurveError(path, f"{name} {value!r} is not a number", line)
        if not LOWEST_HZ <= float(value) * 1e9 <= HIGHEST_HZ:
            raise CurveError(path, f"{name} {value} GHz is outside "
                                   f"{LOWEST_HZ / 1e9:g} to {HIGHEST_HZ / 1e9:g} GHz", line)
    if "trim_code" not in seen:
        raise CurveError(path, "the log holds no figure trim_code")


def read_log(path: Path) -> Curve:
    check_log(path)
    figures = curve.read_figures(path)
    try:
        table = curve.grid(figures)
    except KeyError as error:
        raise CurveError(path, error.args[0]) from None
    return Curve(int(figures["trim_code"]), table)


# ------------------------------------------------------------------------------
# Model bench curve
# ------------------------------------------------------------------------------

def _integer(path: Path, text: str, line: int, column: str) -> int:
    if not INTEGER.fullmatch(text):
        raise CurveError(path, f"{column} {text!r} is not a whole number", line)
    return int(text)


def _decimal(path: Path, text: str, line: int, column: str) -> float:
    if not DECIMAL.fullmatch(text):
        raise CurveError(path, f"{column} {text!r} is not a number", line)
    return float(text)


def _fine_input(path: Path, text: str, line: int) -> float:
    value = _decimal(path, text, line, "fine_v")
    for fine in FINE_INPUTS:
        if abs(value - fine) <= FINE_TOLERANCE_V:
            return fine
    raise CurveError(path, f"fine input {text} V is none of "
                           f"{', '.join(f'{fine:g}' for fine in FINE_INPUTS)} V", line)


def read_model(path: Path) -> Curve:
    # utf-8-sig drops a byte order mark, should a spreadsheet have saved the file
    with open(path, newline="", encoding="utf-8-sig") as file:
        reader = csv.reader(file, strict=True)
        try:
            header = next(reader, None)
            if header is None:
                raise CurveError(path, "the file is empty")
            if tuple(field.strip() for field in header) != HEADER:
                raise CurveError(path, f"header {','.join(header)!r} is not {','.join(HEADER)!r}", 1)

            found: dict[tuple[int, float], tuple[float, int]] = {}
            trim: tuple[int, int] | None = None
            for fields in reader:
                line = reader.line_num
                if not fields:
                    raise CurveError(path, "the line is empty", line)
                if len(fields) != len(HEADER):
                    raise CurveError(path, f"the line has {len(fields)} fields, {len(HEADER)} expected", line)
                band_text, fine_text, trim_text, frequency_text = (field.strip() for field in fields)

                band = _integer(path, band_text, line, "band_code")
                if band not in BAND_CODES:
                    raise CurveError(path, f"band code {band} is outside 0 to 15", line)
                fine = _fine_input(path, fine_text, line)
                code = _integer(path, trim_text, line, "trim")
                if not FIRST_CODE <= code <= LAST_CODE:
                    raise CurveError(path, f"trim code {code} is outside {FIRST_CODE} to {LAST_CODE}", line)
                if trim is None:
                    trim = (code, line)
                elif code != trim[0]:
                    raise CurveError(path, f"trim code {code} differs from trim code {trim[0]} "
                                           f"on line {trim[1]}", line)

                # A frequency written in GHz would still parse and draw near zero
                frequency = _decimal(path, frequency_text, line, "frequency_hz")
                if not LOWEST_HZ <= frequency <= HIGHEST_HZ:
                    raise CurveError(path, f"frequency {frequency_text} Hz is outside "
                                           f"{LOWEST_HZ / 1e9:g} to {HIGHEST_HZ / 1e9:g} GHz", line)

                if (band, fine) in found:
                    raise CurveError(path, f"band code {band} at fine input {fine:g} V "
                                           f"is already on line {found[band, fine][1]}", line)
                found[band, fine] = (frequency, line)
        except csv.Error as error:
            raise CurveError(path, str(error), reader.line_num) from None
        except UnicodeDecodeError:
            raise CurveError(path, "the file is not text") from None

    if trim is None:
        raise CurveError(path, "the file holds a header and no rows")

    # Every band code at every fine input
    table = {}
    for band in BAND_CODES:
        table[band] = {}
        for fine in FINE_INPUTS:
            if (band, fine) not in found:
                raise CurveError(path, f"the file holds no row for band code {band} at fine input {fine:g} V")
            table[band][fine] = found[band, fine][0] / 1e9
    return Curve(trim[0], table)


# ------------------------------------------------------------------------------
# Run folder
# ------------------------------------------------------------------------------

def _corner_file(run: Path, bench: str, corner: str, name: str) -> Path:
    folder = run / "spec" / bench / corner
    if not folder.is_dir():
        raise CurveError(folder, f"the run holds no {corner} corner of the {bench} bench")
    path = folder / name
    if not path.is_file():
        raise CurveError(path, "the file is missing")
    return path


def read_run(run: Path) -> dict[str, tuple[Curve, Curve]]:
    """Model and transistor curves by corner, all read before anything is drawn."""
    if not run.is_dir():
        raise CurveError(run, "the run folder is missing")
    curves = {}
    for corner in CORNERS:
        model = read_model(_corner_file(run, "model", corner, "curve.csv"))
        transistors = read_log(_corner_file(run, "tuning", corner, "command.log"))
        curves[corner] = (model, transistors)
    return curves


# ------------------------------------------------------------------------------
# Table and plot
# ------------------------------------------------------------------------------

def print_table(curves: dict[str, tuple[Curve, Curve]]) -> None:
    print("Model against transistors, frequency in GHz, difference of the model in percent")
    for corner, (model, transistors) in curves.items():
        print()
        print(f"{corner.capitalize()} corner, model trim code {model.trim}, "
              f"transistor trim code {transistors.trim}")
        if model.trim != transistors.trim:
            print(f"The model sits at trim code {model.trim} and the transistors at trim code "
                  f"{transistors.trim}, so each difference holds the step between the two codes.")
        print(f"{'code':>4} {'fine (V)':>8} {'transistors':>12} {'model':>12} {'difference':>11}")
        for band, row in transistors.table.items():
            for fine, measured in row.items():
                modelled = model.table[band][fine]
                difference = (modelled - measured) / measured * 100
                print(f"{band:>4} {fine:>8.1f} {measured:>12.5f} {modelled:>12.5f} {difference:>+10.3f}%")


def plot(curves: dict[str, tuple[Curve, Curve]], path: Path) -> None:
    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt
    from matplotlib.lines import Line2D

    figure, panels = plt.subplots(1, len(curves), figsize=(9.0, 4.2), dpi=100, sharey=True)
    for axes, (corner, (model, transistors)) in zip(panels, curves.items()):
        axes.axhspan(BAND_LOW_GHZ, BAND_HIGH_GHZ, color="0.92", zorder=0)
        for fine, colour in zip(FINE_INPUTS, COLOURS):
            axes.plot(list(model.table), [row[fine] for row in model.table.values()],
                      color=colour, linewidth=1.2)
            axes.plot(list(transistors.table), [row[fine] for row in transistors.table.values()],
                      color=colour, linestyle="none", marker="o", markersize=4)
        axes.set_title(f"{corner}, model trim {model.trim}, transistor trim {transistors.trim}", fontsize=9)
        axes.set_xlabel("Band code")
        axes.set_xticks(range(0, 16, 5))
        axes.set_xlim(-0.5, 15.5)
        axes.grid(True, linewidth=0.3)
        axes.tick_params(labelsize=8)

    # Legend of colour for the fine input and of style for the source
    handles = [Line2D([], [], color=colour, linewidth=1.2, label=f"fine {fine:.1f} V")
               for fine, colour in zip(FINE_INPUTS, COLOURS)]
    handles += [Line2D([], [], color="0.3", linewidth=1.2, label="model"),
                Line2D([], [], color="0.3", linestyle="none", marker="o", markersize=4, label="transistors")]
    panels[0].legend(handles=handles, fontsize=7, loc="upper left")
    panels[0].set_ylabel("Frequency (GHz)")
    figure.tight_layout()
    figure.savefig(path)
    plt.close(figure)


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

DESCRIPTION = """\
Draws DAHLO's 16-code tuning curve from the model_curve bench at the typical, slow
and fast corners, with the tuning bench's transistor points over it, and
prints the two side by side."""


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dahlo.model_curve", description=DESCRIPTION)
    parser.add_argument("run", type=Path, help="the sign-off run folder, build/signoff/dahlo")
    parser.add_argument("picture", type=Path, help="the PNG file to write")
    arguments = parser.parse_args(argv)

    try:
        curves = read_run(arguments.run)
    except (OSError, ValueError) as error:
        print(f"dahlo.model_curve: {error}", file=sys.stderr)
        return 1

    print_table(curves)
    plot(curves, arguments.picture)
    return 0


if __name__ == "__main__":
    sys.exit(main())
