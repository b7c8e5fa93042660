# ==============================================================================
# test_trim.py    Tests of the trim code search on frequency tables
# ==============================================================================

import subprocess
import sys
from pathlib import Path

import pytest

from dahlo import trim
from dahlo.trim import MEASUREMENT_LIMIT, TARGET_HZ, TrimResult, search

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

# Whole hertz keep the midpoints exact in floating point
RISING_TABLE = [5.20e9, 5.31e9, 5.43e9, 5.52e9, 5.66e9, 5.77e9, 5.85e9, 5.98e9]


class Table:
    """Stands in for the simulation and counts the measurements."""

    def __init__(self, frequencies):
        self.frequencies = frequencies
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.frequencies[code]


def run(target, frequencies=RISING_TABLE):
    table = Table(frequencies)
    result = search(table, target)
    assert len(table.calls) <= MEASUREMENT_LIMIT
    assert len(set(table.calls)) == len(table.calls)
    assert result.measured == {code: frequencies[code] for code in table.calls}
    assert result.frequency == frequencies[result.code]
    assert result.error_hz == result.frequency - target
    return result


# ------------------------------------------------------------------------------
# Nearest code
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("code", range(8))
def test_target_at_a_code_frequency(code):
    result = run(RISING_TABLE[code])
    assert result.code == code
    assert result.error_hz == 0
    assert not result.at_end


@pytest.mark.parametrize("lower", range(7))
def test_target_midway_goes_to_lower_code(lower):
    midway = (RISING_TABLE[lower] + RISING_TABLE[lower + 1]) / 2
    assert run(midway).code == lower
    assert run(midway + 1.0).code == lower + 1
    assert run(midway - 1.0).code == lower


def test_default_target():
    table = Table(RISING_TABLE)
    result = search(table)
    assert TARGET_HZ == 5.60e9
    assert result.code == 4
    assert result.error_hz == pytest.approx(0.06e9)


def test_result_fields():
    result = run(5.50e9)
    assert isinstance(result, TrimResult)
    assert result == TrimResult(code=3, frequency=5.52e9, error_hz=5.52e9 - 5.50e9,
                                at_end=False, measured=result.measured)
    assert list(result.measured) == [2, 3, 4]


# ------------------------------------------------------------------------------
# Codes asked for by the trim law
# ------------------------------------------------------------------------------

def asked(target, step_hz=trim.STEP_HZ):
    table = Table(RISING_TABLE)
    result = search(table, target, step_hz)
    return result, table.calls


def test_trim_4_the_predicted_code_and_one_neighbour():
    # Code 4 at 5.66 GHz, so the law predicts 2 for 5.50 GHz, and code 3 brackets it
    result, calls = asked(5.50e9)
    assert calls == [4, 2, 3]
    assert result.code == 3


def test_only_a_neighbour_when_trim_4_is_nearest():
    result, calls = asked(5.64e9)
    assert calls == [4, 3]
    assert result.code == 4


def test_the_search_walks_on_when_the_law_falls_short():
    result, calls = asked(5.97e9, step_hz=300e6)
    assert calls == [4, 5, 6, 7]
    assert result.code == 7


def test_the_search_walks_back_when_the_law_overshoots():
    result, calls = asked(5.45e9, step_hz=40e6)
    assert calls == [4, 0, 1, 2, 3]
    assert result.code == 2


def test_nearest_code_whatever_the_law_step():
    for step_hz in (40e6, 75e6, 150e6):
        for step in range(201):
            target = 5.0e9 + step * 6.0e6
            result, calls = asked(target, step_hz)
            nearest = min(range(8), key=lambda code: (abs(RISING_TABLE[code] - target), code))
            assert result.code == nearest, (step_hz, target)
            assert calls[0] == 4 and len(calls) >= 2


# ------------------------------------------------------------------------------
# Ends of the trim range
# ------------------------------------------------------------------------------

def test_target_below_code_0():
    result = run(5.00e9)
    assert (result.code, result.at_end) == (0, True)
    assert result.error_hz == pytest.approx(0.20e9)


def test_target_above_code_7():
    result = run(6.20e9)
    assert (result.code, result.at_end) == (7, True)
    assert result.error_hz == pytest.approx(-0.22e9)


@pytest.mark.parametrize("code", [0, 7])
def test_target_at_an_end_code_is_not_beyond(code):
    result = run(RISING_TABLE[code])
    assert (result.code, result.at_end) == (code, False)


def test_an_end_code_is_chosen_from_trim_4_and_the_end():
    table = Table(RISING_TABLE)
    search(table, 5.00e9)
    assert table.calls == [4, 0]


# ------------------------------------------------------------------------------
# Faults and measurement count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies", [
    list(reversed(RISING_TABLE)),
    [5.20e9, 5.31e9, 5.43e9, 6.10e9, 5.66e9, 5.77e9, 5.85e9, 5.98e9],
    # Listed miss (signoff/pending): the search measures codes 4, 2 and 3 for
    # this target and never sees the flat pair at codes 4 and 5. A tester's
    # table is checked whole when it is read.
    pytest.param([5.20e9, 5.31e9, 5.43e9, 5.52e9, 5.77e9, 5.77e9, 5.85e9, 5.98e9],
                 marks=pytest.mark.xfail(strict=True, reason="the flat pair lies outside the codes searched")),
    [5.20e9] * 8,
])
def test_frequency_not_rising_raises(frequencies):
    with pytest.raises(ValueError, match="does not rise"):
        search(Table(frequencies), 5.60e9)


def test_reversed_trim_raises_even_beyond_the_ends():
    with pytest.raises(ValueError, match="does not rise"):
        search(Table(list(reversed(RISING_TABLE))), 5.00e9)


def test_measurement_count_over_many_targets():
    counts = []
    for step in range(201):
        target = 5.0e9 + step * 6.0e6
        table = Table(RISING_TABLE)
        result = search(table, target)
        nearest = min(range(8), key=lambda code: (abs(RISING_TABLE[code] - target), code))
        assert result.code == nearest
        assert len(set(table.calls)) == len(table.calls)
        counts.append(len(table.calls))
    assert max(counts) <= MEASUREMENT_LIMIT == 8
    assert max(counts) == 4


# ------------------------------------------------------------------------------
# Command line on tester tables
# ------------------------------------------------------------------------------

def report_lines(stdout):
    """The report's lines without the first, which names the file."""
    lines = stdout.splitlines()
    assert lines[0].endswith(" at fine input 0.6 V, target 5.600000 GHz")
    return lines[1:]


def expected_report(rows, unused, code, frequency, error, end):
    return ["",
            "Codes asked for, frequency in GHz",
            "trim      band 0     band 15    midpoint",
            *rows,
            f"Not asked for   {unused}",
            "",
            f"Chosen code     {code}",
            f"Frequency       {frequency} GHz",
            f"Error           {error}",
            f"End code        {end}"]


ORDINARY_ROWS = ["   3    4.950000    6.214000    5.582000",
                 "   4    4.998000    6.226000    5.612000"]

GOOD_CASES = {
    "trim_ordinary.csv": expected_report(
        ORDINARY_ROWS, "0, 1, 2, 5, 6, 7", 4, "5.612000", "+12.000 MHz, +0.2143 %", "no"),
    "trim_asked_only.csv": expected_report(
        ORDINARY_ROWS, "none", 4, "5.612000", "+12.000 MHz, +0.2143 %", "no"),
    # Target midway between codes 2 and 3, the tie going to code 2
    "trim_boundary.csv": expected_report(
        ["   2    4.952000    6.218000    5.585000",
         "   3    4.994000    6.236000    5.615000",
         "   4    5.040000    6.300000    5.670000"],
        "0, 1, 5, 6, 7", 2, "5.585000", "-15.000 MHz, -0.2679 %", "no"),
    "trim_at_code.csv": expected_report(
        ["   4    4.930000    6.190000    5.560000",
         "   5    4.980000    6.220000    5.600000",
         "   6    5.030000    6.270000    5.650000"],
        "0, 1, 2, 3, 7", 5, "5.600000", "+0.000 MHz, +0.0000 %", "no"),
    "trim_below_range.csv": expected_report(
        ["   0    5.020000    6.240000    5.630000",
         "   1    5.060000    6.300000    5.680000",
         "   4    5.180000    6.480000    5.830000"],
        "2, 3, 5, 6, 7", 0, "5.630000", "+30.000 MHz, +0.5357 %",
        "yes, target below the trim range"),
    "trim_above_range.csv": expected_report(
        ["   4    4.760000    6.040000    5.400000",
         "   7    4.880000    6.220000    5.550000"],
        "0, 1, 2, 3, 5, 6", 7, "5.550000", "-50.000 MHz, -0.8929 %",
        "yes, target above the trim range"),
}


def run_main(capsys, path):
    status = trim.main([str(path)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


@pytest.mark.parametrize("name", GOOD_CASES)
def test_cli_chooses_from_a_table(capsys, name):
    status, out, err = run_main(capsys, CASES / name)
    assert (status, err) == (0, "")
    assert out.splitlines()[0] == f"Trim of {CASES / name} at fine input 0.6 V, target 5.600000 GHz"
    assert report_lines(out) == GOOD_CASES[name]


def test_cli_through_python_dash_m():
    completed = subprocess.run([sys.executable, "-m", "dahlo.trim", "tests/cases/trim_ordinary.csv"],
                               cwd=ROOT, capture_output=True, text=True, check=False)
    assert (completed.returncode, completed.stderr) == (0, "")
    assert report_lines(completed.stdout) == GOOD_CASES["trim_ordinary.csv"]


def test_cli_error_through_python_dash_m():
    completed = subprocess.run([sys.executable, "-m", "dahlo.trim", "tests/cases/trim_missing_code.csv"],
                               cwd=ROOT, capture_output=True, text=True, check=False)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr == ("dahlo.trim: tests/cases/trim_missing_code.csv: "
                                "the file holds no trim code 3, which the search asks for\n")


def shifted(tmp_path, line, new_line):
    text = (CASES / "trim_boundary.csv").read_text()
    assert text.count(line + "\n") == 1
    path = tmp_path / "shifted.csv"
    path.write_text(text.replace(line + "\n", new_line + "\n"))
    return path


@pytest.mark.parametrize("line, new_line, code", [
    # Code 2 raised by 1 Hz at its midpoint
    ("2,0,0.6,4952000000", "2,0,0.6,4952000002", 2),
    # Code 3 lowered by 1 Hz at its midpoint
    ("3,0,0.6,4994000000", "3,0,0.6,4993999998", 3),
])
def test_cli_boundary_off_by_one_hertz(capsys, tmp_path, line, new_line, code):
    status, out, err = run_main(capsys, shifted(tmp_path, line, new_line))
    assert (status, err) == (0, "")
    assert f"Chosen code     {code}" in out.splitlines()


def test_cli_help_gives_the_table_format(capsys):
    with pytest.raises(SystemExit) as exit:
        trim.main(["--help"])
    assert exit.value.code == 0
    out = capsys.readouterr().out
    assert "  trim,band_code,fine_v,frequency_hz\n" in out
    assert "  4,0,0.6,4998000000\n" in out


# ------------------------------------------------------------------------------
# Command line on bad tables
# ------------------------------------------------------------------------------

BAD_CASES = {
    "trim_bad_number.csv":    "line 10: frequency_hz '49980O0000' is not a number",
    "trim_bad_header.csv":    "line 1: header 'trim,band_code,frequency_hz,fine_v' is not "
                              "'trim,band_code,fine_v,frequency_hz'",
    "trim_duplicate.csv":     "line 18: trim code 3, band code 0 is already on line 7",
    "trim_bad_band.csv":      "line 11: band code 8 is neither 0 nor 15",
    "trim_bad_fine.csv":      "line 9: fine input 1.0 V is not 0.6 V",
    "trim_bad_trim.csv":      "line 16: trim code 8 is outside 0 to 7",
    "trim_short_row.csv":     "line 5 has 3 fields, 4 expected",
    "trim_empty_line.csv":    "line 9 is empty",
    "trim_in_ghz.csv":        "line 2: frequency 4.810 Hz is outside 1 to 20 GHz",
    "trim_half_code.csv":     "trim code 6 has no row for band code 15",
    "trim_missing_code.csv":  "the file holds no trim code 3, which the search asks for",
    "trim_not_rising.csv":    "midpoint frequency does not rise with trim code: code 3 gives "
                              "5612000000 Hz, code 4 gives 5582000000 Hz",
    "trim_bands_swapped.csv": "trim code 5: band code 15 at 5041000000 Hz is not above "
                              "band code 0 at 6297000000 Hz",
    "trim_empty.csv":         "the file is empty",
    "trim_header_only.csv":   "the file holds a header and no measurements",
}


@pytest.mark.parametrize("name", BAD_CASES)
def test_cli_rejects_a_bad_table(capsys, name):
    status, out, err = run_main(capsys, CASES / name)
    assert status == 1
    assert out == ""
    assert err == f"dahlo.trim: {CASES / name}: {BAD_CASES[name]}\n"


def test_cli_rejects_a_missing_file(capsys, tmp_path):
    status, out, err = run_main(capsys, tmp_path / "absent.csv")
    assert (status, out) == (1, "")
    assert err.startswith(f"dahlo.trim: {tmp_path / 'absent.csv'}: ")


def test_every_trim_case_is_listed():
    listed = set(GOOD_CASES) | set(BAD_CASES)
    assert {path.name for path in CASES.glob("trim_*.csv")} == listed


# ------------------------------------------------------------------------------
# Choice from a source function
# ------------------------------------------------------------------------------

def test_choose_asks_the_source_for_searched_codes_only():
    bands = {code: (4.8e9 + code * 40e6, 6.0e9 + code * 50e6) for code in range(8)}
    asked = []

    def source(code):
        asked.append(code)
        return bands[code]

    result, frequencies = trim.choose(source)
    # Midpoints 5.40 + 0.045 * code GHz, so code 4 at 5.58 and code 5 at 5.625
    assert (result.code, result.at_end) == (4, False)
    assert result.frequency == (bands[4][0] + bands[4][1]) / 2
    assert result.error_hz == pytest.approx(-20e6, abs=1e-3)
    assert asked == [4, 5]
    assert frequencies == {code: bands[code] for code in (4, 5)}


def test_choose_rejects_bands_out_of_order():
    with pytest.raises(ValueError, match="trim code 4: band code 15 at 4800000000 Hz is not above"):
        trim.choose(lambda code: (6.0e9, 4.8e9))


def test_choose_rejects_a_falling_source():
    with pytest.raises(ValueError, match="does not rise"):
        trim.choose(lambda code: (5.0e9 - code * 10e6, 6.2e9 - code * 10e6))
