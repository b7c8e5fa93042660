# ==============================================================================
# test_datasheet_check.py    Tests of the datasheet against its run
# ==============================================================================

import dataclasses
from pathlib import Path

import re

import pytest

from dahlo import datasheet_check, run_figures

from test_run_figures import COMMIT, read_fixture

ROOT      = Path(__file__).resolve().parents[1]
CASES     = ROOT / "tests" / "cases"
DATASHEET = ROOT / "doc" / "datasheet.rst"
FIGURES   = ROOT / "doc" / "run" / "figures.csv"


@pytest.fixture(scope="module")
def run():
    # The cases name commit 0123456
    return dataclasses.replace(read_fixture(), commit="0123456" + COMMIT[7:])


def case(name):
    return (CASES / name).read_text()


# ------------------------------------------------------------------------------
# The project's datasheet
# ------------------------------------------------------------------------------

def test_datasheet_markup_accounts_for_every_number():
    outcome = datasheet_check.check(DATASHEET.read_text(), None)
    assert outcome.errors == []
    assert outcome.unresolved > 150


# The run that the datasheet names left no logs here, so there is no figures
# file until the next sign-off run writes one (signoff/pending).
@pytest.mark.xfail(not FIGURES.exists(), raises=FileNotFoundError, strict=True,
                   reason="doc/run/figures.csv waits for the next sign-off run")
def test_datasheet_against_its_run():
    outcome = datasheet_check.check(DATASHEET.read_text(), run_figures.read(FIGURES))
    assert outcome.errors + outcome.mismatches == []


# ------------------------------------------------------------------------------
# Cases
# ------------------------------------------------------------------------------

def test_base_case_passes(run):
    outcome = datasheet_check.check(case("datasheet_base.rst"), run)
    assert outcome.errors + outcome.mismatches == []
    assert outcome.checked == 11
    assert outcome.outside == ["table at line 78 (2. Other tables): 3 numbers from a sweep of the case, not checked"]


def test_figure_that_differs_fails_and_fill_mends_it(run):
    text = case("datasheet_differs.rst")
    outcome = datasheet_check.check(text, run)
    assert outcome.errors == []
    assert len(outcome.mismatches) == 2
    assert "4.831 against tuning.low_edge_ghz at typical = 4.82885" in outcome.mismatches[0]
    assert "-290 against tuning.gain_code0_mhz_per_v" in outcome.mismatches[1]
    filled = datasheet_check.apply(text, outcome.changes)
    assert filled == case("datasheet_base.rst").replace("datasheet_base.rst    Datasheet case marked up from the fixture run",
                                                        "datasheet_differs.rst    Datasheet case with two figures off the run")


def test_precision_is_the_printed_one(run):
    text = case("datasheet_base.rst")
    coarse = datasheet_check.check(text.replace("4.829 GHz", "4.83 GHz"), run)
    fine = datasheet_check.check(text.replace("4.829 GHz", "4.8288 GHz"), run)
    off = datasheet_check.check(text.replace("4.829 GHz", "4.8285 GHz"), run)
    assert coarse.mismatches == [] and fine.mismatches == []
    assert len(off.mismatches) == 1


def test_sign_is_checked(run):
    outcome = datasheet_check.check(case("datasheet_base.rst").replace("-288, -341", "288, -341"), run)
    assert len(outcome.mismatches) == 1


def test_missing_figure_fails(run):
    outcome = datasheet_check.check(case("datasheet_missing_figure.rst"), run)
    assert outcome.errors == ["table at line 20 (1. Figures), row 'Lowest frequency, code 0', column typical: "
                              "4.829 stands for tuning.lowest_edge_ghz at typical, which the run lacks"]


def test_unmarked_numbers_fail(run):
    outcome = datasheet_check.check(case("datasheet_unmarked_number.rst"), run)
    assert len(outcome.errors) == 1
    assert "'352 mV (code 0)' holds 2 numbers and the markup names 1" in outcome.errors[0]
    without_first = case("datasheet_unmarked_number.rst").replace("352 mV (code 0)", "352 mV")
    outcome = datasheet_check.check(without_first, run)
    assert "'0.41 V' holds numbers where the markup names no figure" in outcome.errors[0]


def test_unmarked_number_fails_without_a_run():
    outcome = datasheet_check.check(case("datasheet_unmarked_number.rst"), None)
    assert len(outcome.errors) == 1


def test_unmarked_table_and_row_fail(run):
    outcome = datasheet_check.check(case("datasheet_unmarked_table.rst"), run)
    assert len(outcome.errors) == 2
    assert "no markup row for 'Tank peak'" in outcome.errors[0]
    assert "(2. Other tables): no '.. figures:' markup" in outcome.errors[1]


def test_cell_without_figures_fails_where_the_run_has_them(run):
    text = case("datasheet_not_run.rst")
    outcome = datasheet_check.check(text, run)
    assert len(outcome.mismatches) == 2
    assert "prints 'next run'" in outcome.mismatches[0]
    filled = datasheet_check.apply(text, outcome.changes)
    assert "     - -288, -341, -235\n" in filled and "     - -233, -244, -221\n" in filled
    assert datasheet_check.check(filled, run).mismatches == []


def test_commit_that_differs_fails_and_fill_names_the_run(run):
    text = case("datasheet_base.rst").replace("of commit 0123456", "of commit 1d025c8")
    outcome = datasheet_check.check(text, run)
    assert outcome.mismatches == ["the datasheet names commit 1d025c8 and the figures are of 0123456"]
    assert ".. run figures: run/figures.csv of commit 0123456\n" in datasheet_check.apply(text, outcome.changes)


def test_fill_leaves_everything_else_alone(run, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(case("datasheet_differs.rst"))
    figures = tmp_path / "figures.csv"
    run_figures.write(figures, run)
    assert datasheet_check.main([str(sheet), "--figures", str(figures)]) == 1
    assert datasheet_check.main([str(sheet), "--figures", str(figures), "--fill"]) == 0
    before, after = case("datasheet_differs.rst").splitlines(), sheet.read_text().splitlines()
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(before) == len(after)
    assert changed == [("     - 4.831 GHz", "     - 4.829 GHz"), ("     - -290, -341, -235", "     - -288, -341, -235")]


def test_fill_writes_nothing_when_the_markup_is_wrong(run, tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(case("datasheet_missing_figure.rst"))
    figures = tmp_path / "figures.csv"
    run_figures.write(figures, run)
    assert datasheet_check.main([str(sheet), "--figures", str(figures), "--fill"]) == 1
    assert sheet.read_text() == case("datasheet_missing_figure.rst")


def test_missing_figures_file_fails(tmp_path):
    sheet = tmp_path / "datasheet.rst"
    sheet.write_text(case("datasheet_base.rst"))
    assert datasheet_check.main([str(sheet)]) == 1


def test_bad_markup_line_fails():
    text = case("datasheet_base.rst").replace("   decimals 0\n", "   decimal places 0\n")
    outcome = datasheet_check.check(text, None)
    assert "'decimal places 0' is no columns, decimals or row line" in outcome.errors[0]


def test_other_table_kinds_fail():
    text = case("datasheet_base.rst") + "\n=====  =====\nA      B\n=====  =====\n"
    outcome = datasheet_check.check(text, None)
    assert "only list-tables can be checked" in outcome.errors[0]


# ------------------------------------------------------------------------------
# The project's datasheet filled from a run of its own numbers
# ------------------------------------------------------------------------------

def run_of_printed_numbers(shift):
    """A run whose every figure is the datasheet's printed number, moved by shift units of its last digit."""
    outcome = datasheet_check.check(DATASHEET.read_text(), None)
    figures = []
    for item, column, number in outcome.references:
        point = item.point.replace("*", "1") if item.reduction else item.where(column)
        value = float(number.text) + shift * 10 ** -datasheet_check.decimals_of(number.text)
        figures.append(run_figures.Figure("dahlo", item.bench, point, item.figure, repr(value)))
    named = re.search(r"of commit ([0-9a-f]{7,40})", DATASHEET.read_text())[1]
    return run_figures.RunFigures(named + COMMIT[len(named):], "case", {"dahlo": "SIGNOFF OPEN"}, figures)


def test_datasheet_holds_its_own_numbers():
    outcome = datasheet_check.check(DATASHEET.read_text(), run_of_printed_numbers(0))
    assert outcome.errors + outcome.mismatches == []
    assert outcome.checked == len(datasheet_check.check(DATASHEET.read_text(), None).references)


def test_fill_of_the_datasheet_changes_only_marked_numbers():
    text = DATASHEET.read_text()
    outcome = datasheet_check.check(text, run_of_printed_numbers(1))
    assert outcome.errors == []
    filled = datasheet_check.apply(text, outcome.changes)
    before, after = text.splitlines(), filled.splitlines()
    assert len(before) == len(after)
    changed = [(old, new) for old, new in zip(before, after) if old != new]
    assert len(changed) == len({text.count("\n", 0, start) for start, _, _ in outcome.changes}) > 100
    for old, new in changed:
        assert datasheet_check.NUMBER.sub("#", old) == datasheet_check.NUMBER.sub("#", new)
    assert datasheet_check.check(filled, run_of_printed_numbers(1)).mismatches == []


# ------------------------------------------------------------------------------
# Figures in running text
# ------------------------------------------------------------------------------

def test_prose_case_passes(run):
    outcome = datasheet_check.check(case("datasheet_prose.rst"), run)
    assert outcome.errors + outcome.mismatches == []
    assert outcome.checked == 2 and outcome.phrases == 2


def test_prose_figure_that_differs_fails_and_fill_mends_it(run):
    text = case("datasheet_prose.rst").replace("8.01 mA at", "8.10 mA at").replace("draws 8.01 mA =", "draws 8.10 mA =")
    outcome = datasheet_check.check(text, run)
    assert len(outcome.mismatches) == 1
    filled = datasheet_check.apply(text, outcome.changes)
    assert "draws\n8.01 mA at typical" in filled and "draws 8.01 mA =" in filled
    assert datasheet_check.check(filled, run).failed is False


def test_prose_phrase_not_in_the_paragraph_fails(run):
    text = case("datasheet_prose.rst").replace("is 352 mV at", "is 353 mV at")
    outcome = datasheet_check.check(text, run)
    assert "stands 0 times in the paragraph above" in outcome.errors[0]


def test_prose_figure_without_corner_fails():
    text = case("datasheet_prose.rst").replace("oscillation.amplitude_mv@slow", "oscillation.amplitude_mv")
    outcome = datasheet_check.check(text, None)
    assert "names its corner" in outcome.errors[0]
