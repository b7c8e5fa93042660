# ==============================================================================
# test_model_curve.py    Tests of the model tuning curve plot
# ==============================================================================

import shutil
import struct
import subprocess
import sys
from pathlib import Path

import pytest

from dahlo import model_curve

ROOT  = Path(__file__).resolve().parents[1]
CASES = ROOT / "tests" / "cases"

MODEL_CASE  = CASES / "model_curve_model.csv"
TUNING_CASE = CASES / "model_curve_tuning.log"

SAME_TRIM   = "The model sits at trim code"


def make_run(tmp_path):
    run = tmp_path / "dahlo"
    for corner in model_curve.CORNERS:
        (run / "spec" / "model" / corner).mkdir(parents=True)
        (run / "spec" / "tuning" / corner).mkdir(parents=True)
        shutil.copy(MODEL_CASE, run / "spec" / "model" / corner / "curve.csv")
        shutil.copy(TUNING_CASE, run / "spec" / "tuning" / corner / "command.log")

    # The fast corner's model trims to the transistors' code 5
    fast = run / "spec" / "model" / "fast" / "curve.csv"
    lines = fast.read_text().splitlines()
    rows = [line.replace(",4,", ",5,") for line in lines[1:]]
    assert all(",5," in row for row in rows)
    fast.write_text("\n".join([lines[0]] + rows) + "\n")
    return run


def run_main(capsys, run, picture):
    status = model_curve.main([str(run), str(picture)])
    captured = capsys.readouterr()
    return status, captured.out, captured.err


def png_size(path):
    header = path.read_bytes()[:24]
    assert header[:8] == b"\x89PNG\r\n\x1a\n"
    return struct.unpack(">II", header[16:24])


# ------------------------------------------------------------------------------
# Good run
# ------------------------------------------------------------------------------

def test_model_reads_every_row():
    curve = model_curve.read_model(MODEL_CASE)
    assert curve.trim == 4
    assert list(curve.table) == list(range(16))
    assert curve.table[0] == {0.2: 5.04, 0.6: 4.91, 1.0: 4.815}
    assert curve.table[15][1.0] == pytest.approx(6.2775)


def test_log_reads_the_transistor_points():
    curve = model_curve.read_log(TUNING_CASE)
    assert curve.trim == 5
    assert list(curve.table) == [0, 5, 10, 15]
    assert curve.table[5] == {0.2: 5.55206, 0.6: 5.42031, 1.0: 5.31353}


def test_good_run_gives_a_picture_and_the_table(capsys, tmp_path):
    picture = tmp_path / "model_curve.png"
    status, out, err = run_main(capsys, make_run(tmp_path), picture)
    assert (status, err) == (0, "")

    assert png_size(picture) == (900, 420)
    assert 1000 < picture.stat().st_size < 100_000

    lines = out.splitlines()
    for corner, model_trim in (("Typical", 4), ("Slow", 4), ("Fast", 5)):
        assert f"{corner} corner, model trim code {model_trim}, transistor trim code 5" in lines
    assert lines.count("The model sits at trim code 4 and the transistors at trim code 5, "
                       "so each difference holds the step between the two codes.") == 2
    assert sum(line.startswith(SAME_TRIM) for line in lines) == 2
    assert lines.count("code fine (V)  transistors        model  difference") == 3

    # Twelve points for each corner, the same in all three
    assert lines.count("   5      0.6      5.42031      5.38500     -0.651%") == 3
    assert lines.count("  15      1.0      6.25455      6.27750     +0.367%") == 3
    rows = [line for line in lines if line.endswith("%")]
    assert len(rows) == 36


def test_fast_corner_states_no_trim_step(capsys, tmp_path):
    status, out, _ = run_main(capsys, make_run(tmp_path), tmp_path / "model_curve.png")
    assert status == 0
    fast = out.split("Fast corner")[1]
    assert SAME_TRIM not in fast


def test_through_python_dash_m(tmp_path):
    picture = tmp_path / "model_curve.png"
    completed = subprocess.run([sys.executable, "-m", "dahlo.model_curve", str(make_run(tmp_path)), str(picture)],
                               cwd=ROOT, capture_output=True, text=True, check=False)
    assert (completed.returncode, completed.stderr) == (0, "")
    assert "Typical corner, model trim code 4, transistor trim code 5" in completed.stdout
    assert png_size(picture) == (900, 420)


# ------------------------------------------------------------------------------
# Malformed runs
# ------------------------------------------------------------------------------

# Each case takes the place of one file at the slow corner
BAD_CASES = {
    "model_curve_bad_header.csv":         "line 1: header 'band_code,fine_v,frequency_hz,trim' is not "
                                          "'band_code,fine_v,trim,frequency_hz'",
    "model_curve_missing_pair.csv":       "the file holds no row for band code 7 at fine input 0.6 V",
    "model_curve_repeated_pair.csv":      "line 31: band code 9 at fine input 0.6 V is already on line 30",
    "model_curve_bad_number.csv":         "line 38: frequency_hz '6156O00000' is not a number",
    "model_curve_in_ghz.csv":             "line 13: frequency 5.107500 Hz is outside 1 to 20 GHz",
    "model_curve_two_trims.csv":          "line 36: trim code 5 differs from trim code 4 on line 2",
    "model_curve_log_missing_point.log":  "the tuning log holds no figure freq_code10_fine06_ghz",
    "model_curve_log_repeated_point.log": "line 30: freq_code5_fine02_ghz is already on line 23",
    "model_curve_log_bad_number.log":     "line 31: freq_code15_fine10_ghz '6.2545S' is not a number",
    "model_curve_log_in_mhz.log":         "line 21: freq_code0_fine06_ghz 4922.8 GHz is outside 1 to 20 GHz",
    "model_curve_log_no_trim.log":        "the log holds no figure trim_code",
}


def slow_file(run, name):
    if name.endswith(".csv"):
        return run / "spec" / "model" / "slow" / "curve.csv"
    return run / "spec" / "tuning" / "slow" / "command.log"


def assert_rejected(capsys, run, picture, message):
    status, out, err = run_main(capsys, run, picture)
    assert status == 1
    assert out == ""
    assert err == f"dahlo.model_curve: {message}\n"
    assert not picture.exists()


@pytest.mark.parametrize("name", BAD_CASES)
def test_rejects_a_malformed_file(capsys, tmp_path, name):
    run = make_run(tmp_path)
    path = slow_file(run, name)
    shutil.copy(CASES / name, path)
    assert_rejected(capsys, run, tmp_path / "model_curve.png", f"{path}: {BAD_CASES[name]}")


@pytest.mark.parametrize("bench, name", [("model", "curve.csv"), ("tuning", "command.log")])
def test_rejects_a_missing_file(capsys, tmp_path, bench, name):
    run = make_run(tmp_path)
    path = run / "spec" / bench / "fast" / name
    path.unlink()
    assert_rejected(capsys, run, tmp_path / "model_curve.png", f"{path}: the file is missing")


@pytest.mark.parametrize("bench", ["model", "tuning"])
def test_rejects_a_missing_corner(capsys, tmp_path, bench):
    run = make_run(tmp_path)
    folder = run / "spec" / bench / "slow"
    shutil.rmtree(folder)
    assert_rejected(capsys, run, tmp_path / "model_curve.png",
                    f"{folder}: the run holds no slow corner of the {bench} bench")


def test_rejects_a_missing_run(capsys, tmp_path):
    assert_rejected(capsys, tmp_path / "absent", tmp_path / "model_curve.png",
                    f"{tmp_path / 'absent'}: the run folder is missing")


def test_error_through_python_dash_m(tmp_path):
    run = make_run(tmp_path)
    path = slow_file(run, "model_curve_two_trims.csv")
    shutil.copy(CASES / "model_curve_two_trims.csv", path)
    picture = tmp_path / "model_curve.png"
    completed = subprocess.run([sys.executable, "-m", "dahlo.model_curve", str(run), str(picture)],
                               cwd=ROOT, capture_output=True, text=True, check=False)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr == (f"dahlo.model_curve: {path}: "
                                "line 36: trim code 5 differs from trim code 4 on line 2\n")
    assert not picture.exists()


def test_every_model_curve_case_is_listed():
    listed = set(BAD_CASES) | {MODEL_CASE.name, TUNING_CASE.name}
    assert {path.name for path in CASES.glob("model_curve_*")} == listed
