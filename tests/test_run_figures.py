# ==============================================================================
# test_run_figures.py    Tests of the sign-off run's figures file
# ==============================================================================

import hashlib
import json
import shutil
import subprocess
from pathlib import Path

import pytest

from dahlo import run_figures
from dahlo.run_figures import RunError

CASES    = Path(__file__).resolve().parent / "cases"
RUN      = CASES / "run"
NAMES    = ("dahlo", "dahlo_core")
ROOT     = Path(__file__).resolve().parents[1]
COMMIT   = subprocess.run(["git", "-C", str(ROOT), "rev-parse", "HEAD"], check=True, capture_output=True,
                         text=True).stdout.strip()


def read_fixture(runs=RUN, names=NAMES):
    # The fixture's report.json files list no inputs, so only the commit's presence is checked
    return run_figures.read_run(runs, COMMIT, ".ci/run", names)


def copy_run(tmp_path):
    shutil.copytree(RUN, tmp_path / "run")
    return tmp_path / "run"


# ------------------------------------------------------------------------------
# Reading a run
# ------------------------------------------------------------------------------

def test_fixture_figures():
    lookup = read_fixture().lookup()
    assert lookup["oscillation", "slow", "amplitude_mv"].value == "351.985"
    assert lookup["headroom", "fast_vdd_1.14", "smallest_vsd_v"].value == "0.352329"
    assert lookup["supply", "typical", "current_ma"].value == "8.01203"
    assert lookup["core_oscillation", "typical", "amplitude_mv"].configuration == "dahlo_core"


def test_whole_range_gain_from_end_frequencies():
    lookup = read_fixture().lookup()
    gain = lookup["tuning", "typical", "gain_code0_mhz_per_v"]
    assert float(gain.value) == pytest.approx((4.82885 - 5.05925) * 1e3 / 0.8)
    assert gain.source.startswith("derived")
    assert float(lookup["tuning", "typical", "gain_code15_mhz_per_v"].value) == pytest.approx(-232.7125, abs=1e-3)


def test_written_file_reads_back(tmp_path):
    run = read_fixture()
    path = tmp_path / "figures.csv"
    run_figures.write(path, run)
    text = path.read_text()
    assert run_figures.WRITTEN_BY in text
    assert f"# commit   {COMMIT}" in text
    again = run_figures.read(path)
    assert again.commit == COMMIT and again.command == ".ci/run"
    assert again.verdicts == {"dahlo": "SIGNOFF OPEN", "dahlo_core": "SIGNOFF PASS"}
    assert again.lookup() == run.lookup()


def test_file_without_header_fails(tmp_path):
    path = tmp_path / "figures.csv"
    path.write_text(",".join(run_figures.COLUMNS) + "\ndahlo,supply,typical,current_ma,8.01203,printed\n")
    with pytest.raises(RunError, match="header"):
        run_figures.read(path)


# ------------------------------------------------------------------------------
# Runs that must fail
# ------------------------------------------------------------------------------

def test_bad_log_line_fails():
    with pytest.raises(RunError, match="line 3: 'step_error_pct = failed'"):
        run_figures.read_log(CASES / "run_figures_bad_line.log")


def test_text_after_a_figure_fails():
    with pytest.raises(RunError, match="line 2"):
        run_figures.read_log(CASES / "run_figures_bad_tail.log")


def test_measure_tail_and_free_text_pass(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("Doing analysis at TEMP = 27.000000 and TNOM = 27.000000\n"
                   "note: free text = anything\n"
                   "time_ns = 1.234e-09 at= 2.0e-08\n")
    assert run_figures.read_log(log) == [("time_ns", "1.234e-09")]


def test_missing_log_fails(tmp_path):
    runs = copy_run(tmp_path)
    (runs / "dahlo" / "spec" / "oscillation" / "slow" / "command.log").unlink()
    with pytest.raises(RunError, match="oscillation/slow: no command.log"):
        read_fixture(runs)


def test_started_log_that_is_missing_fails(tmp_path):
    runs = copy_run(tmp_path)
    (runs / "dahlo" / "spec" / "supply" / "typical" / "post.log").rename(
        runs / "dahlo" / "spec" / "supply" / "typical" / "post.log.cmd")
    with pytest.raises(RunError, match="post.log is missing"):
        read_fixture(runs)


def test_corner_without_figures_fails(tmp_path):
    runs = copy_run(tmp_path)
    (runs / "dahlo" / "spec" / "decoder_bench" / "typical" / "command.log").write_text("note: no figure\n")
    with pytest.raises(RunError, match="no figure"):
        read_fixture(runs)


def test_bench_without_corner_fails(tmp_path):
    runs = copy_run(tmp_path)
    (runs / "dahlo" / "spec" / "noise").mkdir()
    with pytest.raises(RunError, match="noise: the bench has no corner"):
        read_fixture(runs)


def test_judged_value_that_no_log_prints_fails(tmp_path):
    runs = copy_run(tmp_path)
    values = runs / "dahlo" / "spec" / "values.csv"
    values.write_text(values.read_text().replace("8.01203", "8.11203"))
    with pytest.raises(RunError, match="supply_current reads 8.11203"):
        read_fixture(runs)


def test_figure_printed_twice_with_two_values_fails(tmp_path):
    runs = copy_run(tmp_path)
    log = runs / "dahlo" / "spec" / "supply" / "typical" / "run.log"
    log.write_text(log.read_text() + "current_ma = 7.5\n")
    with pytest.raises(RunError, match="current_ma is printed"):
        read_fixture(runs)


def test_unfinished_run_fails(tmp_path):
    runs = copy_run(tmp_path)
    (runs / "dahlo_core" / "report.json").unlink()
    with pytest.raises(RunError, match="did not finish"):
        read_fixture(runs)


def test_missing_configuration_fails():
    with pytest.raises(RunError, match="no run of configuration nokit"):
        read_fixture(names=("dahlo", "nokit"))


# ------------------------------------------------------------------------------
# The run's commit
# ------------------------------------------------------------------------------

def git(folder, *arguments):
    return subprocess.run(["git", "-C", str(folder), *arguments], check=True, capture_output=True, text=True).stdout


@pytest.fixture
def repository(tmp_path):
    folder = tmp_path / "repository"
    folder.mkdir()
    git(folder, "init", "-q")
    (folder / "deck.sp").write_text("* deck\n")
    git(folder, "add", "deck.sp")
    git(folder, "-c", "user.name=ci", "-c", "user.email=ci@localhost", "commit", "-q", "-m", "Add a deck")
    return folder


def test_inputs_of_the_commit_pass(repository):
    digest = hashlib.sha256(b"* deck\n").hexdigest()
    commit = git(repository, "rev-parse", "HEAD").strip()
    run_figures.check_inputs(repository, commit, {"deck.sp": digest, "build/untracked.spice": "0"}, "dahlo")


def test_input_that_differs_from_the_commit_fails(repository):
    commit = git(repository, "rev-parse", "HEAD").strip()
    with pytest.raises(RunError, match="deck.sp that is not commit"):
        run_figures.check_inputs(repository, commit, {"deck.sp": hashlib.sha256(b"* other\n").hexdigest()}, "dahlo")


def test_tree_with_changes_has_no_commit(repository):
    assert run_figures.tree_commit(repository) == git(repository, "rev-parse", "HEAD").strip()
    (repository / "deck.sp").write_text("* changed\n")
    with pytest.raises(RunError, match="not committed"):
        run_figures.tree_commit(repository)


def test_report_inputs_are_read(tmp_path):
    runs = copy_run(tmp_path)
    report = runs / "dahlo" / "report.json"
    report.write_text(json.dumps({"verdict": "OPEN", "inputs": ["signoff/dahlo.toml"]}))
    with pytest.raises(RunError, match="inputs is not a table"):
        read_fixture(runs)
