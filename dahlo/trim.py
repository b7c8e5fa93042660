# ==============================================================================
# trim.py    Trim code search and its production command line
# ==============================================================================

import argparse
import csv
import math
import re
import sys
from collections.abc import Callable, Sequence
from dataclasses import dataclass
from pathlib import Path

from dahlo import model_run

FIRST_CODE        = 0
LAST_CODE         = 7
START_CODE        = 4
TARGET_HZ         = 5.60e9
STEP_HZ           = 75e6
MEASUREMENT_LIMIT = 8

BANDS             = (0, 15)
FINE_V            = 0.6
FINE_TOLERANCE_V  = 1e-6
LOWEST_HZ         = 1e9
HIGHEST_HZ        = 20e9
HEADER            = ("trim", "band_code", "fine_v", "frequency_hz")

# A source gives the frequencies of band codes 0 and 15 at one trim code
Source = Callable[[int], tuple[float, float]]


@dataclass(frozen=True)
class TrimResult:
    code:      int
    frequency: float
    error_hz:  float
    at_end:    bool
    measured:  dict[int, float]


# ------------------------------------------------------------------------------
# Measurements
# ------------------------------------------------------------------------------

class _Measurements:
    """Measures each trim code once and checks that frequency rises with code."""

    def __init__(self, measure: Callable[[int], float]):
        self.measure = measure
        self.frequencies: dict[int, float] = {}

    def __call__(self, code: int) -> float:
        if code not in self.frequencies:
            if len(self.frequencies) >= MEASUREMENT_LIMIT:
                raise RuntimeError(f"trim search needs more than {MEASUREMENT_LIMIT} measurements")
            frequency = float(self.measure(code))
            if not (math.isfinite(frequency) and frequency > 0):
                raise ValueError(f"trim code {code} measured {frequency} Hz")
            self.frequencies[code] = frequency
            self.check_rising()
        return self.frequencies[code]

    def check_rising(self) -> None:
        codes = sorted(self.frequencies)
        for lower, upper in zip(codes, codes[1:]):
            if self.frequencies[upper] <= self.frequencies[lower]:
                raise ValueError(
                    f"frequency does not rise with trim code: code {lower} gives "
                    f"{self.frequencies[lower]:.6g} Hz, code {upper} gives "
                    f"{self.frequencies[upper]:.6g} Hz")


# ------------------------------------------------------------------------------
# Search
# ------------------------------------------------------------------------------

def search(measure: Callable[[int], float], target: float = TARGET_HZ, step_hz: float = STEP_HZ) -> TrimResult:
    """Trim 4, the code that the trim law predicts from it, then the neighbour that brackets the target."""
    frequency_of = _Measurements(measure)

    # Law: each trim code moves the midpoint by about step_hz
    code = START_CODE
    predicted = round(code + (target - frequency_of(code)) / step_hz)
    code = min(max(predicted, FIRST_CODE), LAST_CODE)

    # Walk to the codes that bracket the target
    if frequency_of(code) <= target:
        while code < LAST_CODE and frequency_of(code + 1) <= target:
            code += 1
        if code == LAST_CODE:
            return _result(code, target, frequency_of)
        low, high = code, code + 1
    else:
        while code > FIRST_CODE and frequency_of(code - 1) > target:
            code -= 1
        if code == FIRST_CODE:
            return _result(code, target, frequency_of)
        low, high = code - 1, code

    # Nearer neighbour, a tie going to the lower code
    if target - frequency_of(low) <= frequency_of(high) - target:
        return _result(low, target, frequency_of)
    return _result(high, target, frequency_of)


def _result(code: int, target: float, frequency_of: _Measurements) -> TrimResult:
    frequency = frequency_of(code)
    beyond_first = code == FIRST_CODE and target < frequency
    beyond_last = code == LAST_CODE and target > frequency
    return TrimResult(code=code,
                      frequency=frequency,
                      error_hz=frequency - target,
                      at_end=beyond_first or beyond_last,
                      measured=dict(sorted(frequency_of.frequencies.items())))


# ------------------------------------------------------------------------------
# Choice from a source of band frequencies
# ------------------------------------------------------------------------------

def choose(source: Source, target: float = TARGET_HZ) -> tuple[TrimResult, dict[int, tuple[float, float]]]:
    """The search's result and the band frequencies of every code that it asked for."""
    asked: dict[int, tuple[float, float]] = {}

    def midpoint(code: int) -> float:
        low, high = source(code)
        check_bands(code, low, high)
        asked[code] = (low, high)
        return (low + high) / 2

    result = search(midpoint, target)
    return result, dict(sorted(asked.items()))


def check_bands(code: int, low: float, high: float) -> None:
    # Midpoints hide a swap of the two bands, so check their order too
    if not high > low:
        raise ValueError(f"trim code {code}: band code 15 at {high:.0f} Hz is not above "
                         f"band code 0 at {low:.0f} Hz")


# ------------------------------------------------------------------------------
# Tester's table
# ------------------------------------------------------------------------------

class TableError(ValueError):
    pass


INTEGER = re.compile(r"[0-9]+")
DECIMAL = re.compile(r"[+-]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][+-]?[0-9]+)?")


def _integer(text: str, line: int, column: str) -> int:
    if not INTEGER.fullmatch(text):
        raise TableError(f"line {line}: {column} {text!r} is not a whole number")
    return int(text)


def _decimal(text: str, line: int, column: str) -> float:
    if not DECIMAL.fullmatch(text):
        raise TableError(f"line {line}: {column} {text!r} is not a number")
    return float(text)


def _row(fields: list[str], line: int) -> tuple[int, int, float]:
    if len(fields) != len(HEADER):
        raise TableError(f"line {line} has {len(fields)} fields, {len(HEADER)} expected")
    trim_text, band_text, fine_text, frequency_text = (field.strip() for field in fields)

    code = _integer(trim_text, line, "trim")
    if not FIRST_CODE <= code <= LAST_CODE:
        raise TableError(f"line {line}: trim code {code} is outside {FIRST_CODE} to {LAST_CODE}")
    band = _integer(band_text, line, "band_code")
    if band not in BANDS:
        raise TableError(f"line {line}: band code {band} is neither 0 nor 15")
    fine = _decimal(fine_text, line, "fine_v")
    if abs(fine - FINE_V) > FINE_TOLERANCE_V:
        raise TableError(f"line {line}: fine input {fine_text} V is not {FINE_V} V")

    # A frequency written in MHz or GHz would still parse and choose an end code
    frequency = _decimal(frequency_text, line, "frequency_hz")
    if not LOWEST_HZ <= frequency <= HIGHEST_HZ:
        raise TableError(f"line {line}: frequency {frequency_text} Hz is outside "
                         f"{LOWEST_HZ / 1e9:g} to {HIGHEST_HZ / 1e9:g} GHz")
    return code, band, frequency


def read_table(path: Path) -> dict[int, tuple[float, float]]:
    """Band frequencies by trim code from a tester's CSV file, checked throughout."""
    # utf-8-sig drops the byte order mark that spreadsheet exports put first
    with open(path, newline="", encoding="utf-8-sig") as file:
        reader = csv.reader(file, strict=True)
        try:
            header = next(reader, None)
            if header is None:
                raise TableError("the file is empty")
            if tuple(field.strip() for field in header) != HEADER:
                raise TableError(f"line 1: header {','.join(header)!r} is not {','.join(HEADER)!r}")

            found: dict[tuple[int, int], tuple[float, int]] = {}
            for fields in reader:
                line = reader.line_num
                if not fields:
                    raise TableError(f"line {line} is empty")
                code, band, frequency = _row(fields, line)
                if (code, band) in found:
                    raise TableError(f"line {line}: trim code {code}, band code {band} "
                                     f"is already on line {found[code, band][1]}")
                found[code, band] = (frequency, line)
        except csv.Error as error:
            raise TableError(f"line {reader.line_num}: {error}") from None

    if not found:
        raise TableError("the file holds a header and no measurements")

    # Both bands of every code
    table = {}
    for code in sorted({code for code, _ in found}):
        for band in BANDS:
            if (code, band) not in found:
                raise TableError(f"trim code {code} has no row for band code {band}")
        table[code] = tuple(found[code, band][0] for band in BANDS)
    check_table(table)
    return table


def check_table(table: dict[int, tuple[float, float]]) -> None:
    # Every code of the file, asked for or not
    for code, (low, high) in table.items():
        check_bands(code, low, high)
    codes = sorted(table)
    for lower, upper in zip(codes, codes[1:]):
        below, above = sum(table[lower]) / 2, sum(table[upper]) / 2
        if not above > below:
            raise TableError(f"midpoint frequency does not rise with trim code: code {lower} gives "
                             f"{below:.0f} Hz, code {upper} gives {above:.0f} Hz")


def table_source(table: dict[int, tuple[float, float]]) -> Source:
    def frequencies(code: int) -> tuple[float, float]:
        if code not in table:
            raise TableError(f"the file holds no trim code {code}, which the search asks for")
        return table[code]
    return frequencies


# ------------------------------------------------------------------------------
# Report
# ------------------------------------------------------------------------------

def print_report(result: TrimResult, asked: dict[int, tuple[float, float]],
                 unused: list[int], origin: str, target: float = TARGET_HZ) -> None:
    error_pct = result.error_hz / target * 100
    if not result.at_end:
        end = "no"
    elif result.code == FIRST_CODE:
        end = "yes, target below the trim range"
    else:
        end = "yes, target above the trim range"

    print(f"Trim of {origin} at fine input {FINE_V} V, target {target / 1e9:.6f} GHz")
    print()
    print("Codes asked for, frequency in GHz")
    print(f"{'trim':>4} {'band 0':>11} {'band 15':>11} {'midpoint':>11}")
    for code, (low, high) in asked.items():
        print(f"{code:>4} {low / 1e9:>11.6f} {high / 1e9:>11.6f} {(low + high) / 2e9:>11.6f}")
    print(f"Not asked for   {', '.join(str(code) for code in unused) or 'none'}")
    print()
    print(f"Chosen code     {result.code}")
    print(f"Frequency       {result.frequency / 1e9:.6f} GHz")
    print(f"Error           {result.error_hz / 1e6:+.3f} MHz, {error_pct:+.4f} %")
    print(f"End code        {end}")


# ------------------------------------------------------------------------------
# Command line
# ------------------------------------------------------------------------------

DESCRIPTION = """\
Chooses DAHLO's trim code from a tester's table of measured frequencies, or
from the Verilog-A model at a sign-off corner. The chosen code is the one
whose midpoint of f(band code 0) and f(band code 15), at fine input 0.6 V,
27 C and 1.20 V for a table, is nearest 5.60 GHz. A target midway between two
codes takes the lower code."""

EPILOG = """\
1. Table

The table is a CSV file with one header line and one row for each
measurement. The header line is exactly the line below.

  trim,band_code,fine_v,frequency_hz

Each row gives a trim code from 0 to 7, a band code of 0 or 15, the fine input
in volts and the measured frequency in hertz. The rows below are an example.

  4,0,0.6,4998000000
  4,15,0.6,6226000000

Rows may come in any order. Each trim code in the file has one row for band
code 0 and one for band code 15, and the file needs only the trim codes that
the search asks for. The search starts at trim code 4, asks for the code
that the midpoint there predicts and its neighbour on the target's side, and
walks on one code at a time where the prediction falls short.

2. Checks

The fine input is 0.6 V in every row. Every frequency lies between 1 and
20 GHz, band code 15 lies above band code 0 at each trim code, and the
midpoint rises with the trim code. A file that breaks any of these rules,
holds an unreadable number, an empty line, a duplicate row or another header,
or lacks a trim code that the search asks for, is an error. The tool then
prints the reason on stderr, chooses no code and exits with status 1.

3. Report

The report gives the codes that the search asked for with their frequencies,
the chosen code, its midpoint frequency, its error from 5.60 GHz in MHz and in
percent, and whether it is an end code. An error above zero means the chosen
code lies above the target. An end code is code 0 with the target below its
frequency, or code 7 with the target above its frequency.

4. Model

With --model CORNER the frequencies come from transients of the Verilog-A
model, model/dahlo_vco_model.sp with the parameter card --card, at a corner
of signoff/dahlo.limits.toml (typical, slow or fast), whose supply and
temperature replace the table's 1.20 V and 27 C. Each trim code that the
search asks for takes two transients of 25 ns, band codes 0 and 15 in
parallel, measured over their last 8 ns, and a search takes a few minutes.
The runs are kept under --folder. The model needs PDK_ROOT and the compiled model
of `make model`. A missing card or compiled model, an unknown corner or a
failed run is an error, with the reason on stderr, no code and exit status 1.
The report is that of a table, and names the card and the corner."""


def main(argv: Sequence[str] | None = None) -> int:
    parser = argparse.ArgumentParser(prog="python -m dahlo.trim", description=DESCRIPTION, epilog=EPILOG,
                                     formatter_class=argparse.RawDescriptionHelpFormatter)
    source = parser.add_mutually_exclusive_group(required=True)
    source.add_argument("table", type=Path, nargs="?", help="the tester's CSV file of measured frequencies")
    source.add_argument("--model", metavar="CORNER",
                        help="simulate the model at this sign-off corner instead of reading a table")
    parser.add_argument("--card", type=Path, metavar="PATH",
                        help="the model's parameter card (default model/params/dahlo_vco_CORNER.sp)")
    parser.add_argument("--folder", type=Path, metavar="DIR",
                        help="the folder for the model's runs (default build/trim/CORNER)")
    arguments = parser.parse_args(argv)

    if arguments.model is None:
        if arguments.card is not None or arguments.folder is not None:
            parser.error("--card and --folder go with --model only")
        return _from_table(arguments.table)
    return _from_model(arguments.model, arguments.card, arguments.folder)


def _from_table(path: Path) -> int:
    try:
        table = read_table(path)
        result, asked = choose(table_source(table))
    except (OSError, ValueError, RuntimeError) as error:
        print(f"dahlo.trim: {path}: {error}", file=sys.stderr)
        return 1

    unused = [code for code in table if code not in asked]
    print_report(result, asked, unused, str(path))
    return 0


def _from_model(corner: str, card: Path | None, folder: Path | None) -> int:
    card = card if card is not None else model_run.ROOT / f"model/params/dahlo_vco_{corner}.sp"
    folder = folder if folder is not None else model_run.ROOT / "build/trim" / corner
    try:
        source = model_run.ModelSource(corner, card, folder)
        result, asked = choose(source)
    except (OSError, ValueError, RuntimeError) as error:
        print(f"dahlo.trim: model at {corner}: {error}", file=sys.stderr)
        return 1

    unused = [code for code in range(FIRST_CODE, LAST_CODE + 1) if code not in asked]
    print_report(result, asked, unused, f"the model card {card} at corner {corner}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
