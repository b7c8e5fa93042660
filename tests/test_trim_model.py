# ==============================================================================
# test_trim_model.py    Tests of the model as the trim tool's second source
# ==============================================================================

import os
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

from dahlo import model_run, trim
from test_trim import expected_report

ROOT = Path(__file__).resolve().parents[1]
CARD = ROOT / "model/params/dahlo_vco_typical.sp"
OSDI = ROOT / "build/model/dahlo_vco.osdi"


def kit_lines(corner, process, res, cap, hbt, dio, temp, vdd):
    models = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/models"
    stdcell = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
    return [f"* {corner}",
            f".lib {models}/cornerMOSlv.lib {process}",
            f".lib {models}/cornerMOShv.lib {process}",
            f".lib {models}/cornerRES.lib {res}",
            f".lib {models}/cornerCAP.lib {cap}",
            f".lib {models}/cornerHBT.lib {hbt}",
            f".lib {models}/cornerDIO.lib {dio}",
            f".include {models}/sg13g2_bondpad.lib",
            ".option seed=1 method=trap reltol=1e-4",
            f".temp {temp}",
            f".param vdd={vdd}",
            f'.include "{stdcell}"']


# ------------------------------------------------------------------------------
# Corner header
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("corner, lines", [
    ("typical", ("mos_tt", "res_typ", "cap_typ", "hbt_typ", "dio_tt", "27", "1.2")),
    ("slow", ("mos_ss", "res_wcs", "cap_wcs", "hbt_wcs", "dio_ss", "-40", "1.14")),
    ("fast", ("mos_ff", "res_bcs", "cap_bcs", "hbt_bcs", "dio_ff", "125", "1.26")),
])
def test_corner_header_as_sign_off_writes_it(corner, lines):
    header = model_run.corner_header(corner)
    assert header.endswith("\n")
    assert header.splitlines() == kit_lines(corner, *lines)


def test_corner_header_rejects_an_unknown_corner():
    with pytest.raises(model_run.ModelError, match="unknown corner 'nokit'.* typical, slow, fast"):
        model_run.corner_header("nokit")


def test_corner_header_needs_pdk_root(monkeypatch):
    monkeypatch.delenv("PDK_ROOT", raising=False)
    with pytest.raises(model_run.ModelError, match="PDK_ROOT is not set"):
        model_run.corner_header("typical")


def test_corner_header_needs_the_kit(monkeypatch, tmp_path):
    monkeypatch.setenv("PDK_ROOT", str(tmp_path))
    with pytest.raises(model_run.ModelError, match="kit folder .* is missing"):
        model_run.corner_header("typical")
    (tmp_path / "ihp-sg13g2").mkdir()
    with pytest.raises(model_run.ModelError, match="kit file .*cornerMOSlv.lib is missing"):
        model_run.corner_header("typical")


def test_corner_header_reads_missing_passives_as_typical(tmp_path):
    limits = tmp_path / "limits.toml"
    limits.write_text('[[corner]]\nname = "mixed"\nprocess = "ss"\nvdd = 1.1\ntemp = 85\nres = "bcs"\n')
    assert model_run.corner_header("mixed", limits).splitlines() == kit_lines(
        "mixed", "mos_ss", "res_bcs", "cap_typ", "hbt_typ", "dio_ss", "85", "1.1")


# ------------------------------------------------------------------------------
# Run folder and missing files
# ------------------------------------------------------------------------------

def test_spiceinit_lines(tmp_path):
    if not OSDI.is_file():
        subprocess.run(["make", "model"], cwd=ROOT, check=True)
    osdi = f"{os.environ['PDK_ROOT']}/ihp-sg13g2/libs.tech/ngspice/osdi"
    path = model_run.spiceinit(tmp_path)
    assert path == tmp_path / ".spiceinit"
    assert path.read_text().splitlines() == [
        "set num_threads=1", "set ng_nomodcheck", "set norefvalue", "set numdgt=10",
        f"osdi {osdi}/mosvar.osdi", f"osdi {osdi}/psp103.osdi",
        f"osdi {osdi}/psp103_nqs.osdi", f"osdi {osdi}/r3_cmc.osdi",
        f"osdi {OSDI}",
        f"setcs sourcepath = ( $sourcepath '{ROOT}' )"]


@pytest.fixture
def no_osdi(monkeypatch, tmp_path):
    """ROOT-relative paths point into a folder with the model's sources and no compiled model."""
    root = tmp_path / "root"
    (root / "model").mkdir(parents=True)
    shutil.copy(ROOT / "model/dahlo_vco_model.sp", root / "model")
    monkeypatch.setattr(model_run, "ROOT", root)
    return root


def test_spiceinit_names_make_model_without_the_osdi(no_osdi, tmp_path):
    with pytest.raises(model_run.ModelError, match=r"dahlo_vco.osdi is missing; run `make model`"):
        model_run.spiceinit(tmp_path)
    assert not (tmp_path / ".spiceinit").exists()


def test_model_source_without_the_osdi(no_osdi, tmp_path):
    with pytest.raises(model_run.ModelError, match=r"run `make model`"):
        model_run.ModelSource("typical", CARD, tmp_path / "runs")


def test_cli_without_the_osdi(no_osdi, tmp_path, capsys):
    status = trim.main(["--model", "typical", "--card", str(CARD), "--folder", str(tmp_path / "runs")])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert captured.err == (f"dahlo.trim: model at typical: the compiled model "
                            f"{no_osdi / 'build/model/dahlo_vco.osdi'} is missing; run `make model` first\n")


def test_model_source_without_the_card(tmp_path):
    with pytest.raises(model_run.ModelError, match="the model card .*absent.sp is missing"):
        model_run.ModelSource("typical", tmp_path / "absent.sp", tmp_path / "runs")


def test_model_source_with_a_card_of_another_model(tmp_path):
    card = tmp_path / "other.sp"
    card.write_text(".model other_va dahlo_vco_model\n")
    with pytest.raises(model_run.ModelError, match="defines no model dahlo_vco_va"):
        model_run.ModelSource("typical", card, tmp_path / "runs")


def test_cli_without_the_card(tmp_path, capsys):
    card = tmp_path / "absent.sp"
    status = trim.main(["--model", "typical", "--card", str(card), "--folder", str(tmp_path / "runs")])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert captured.err == f"dahlo.trim: model at typical: the model card {card} is missing\n"


def test_cli_default_card_of_an_unknown_corner(monkeypatch, tmp_path, capsys):
    monkeypatch.setattr(model_run, "ROOT", tmp_path)
    status = trim.main(["--model", "nokit"])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert captured.err.startswith("dahlo.trim: model at nokit: unknown corner 'nokit'")
    assert not (tmp_path / "build").exists()


def test_cli_unknown_corner_through_python_dash_m():
    completed = subprocess.run([sys.executable, "-m", "dahlo.trim", "--model", "nokit"],
                               cwd=ROOT, capture_output=True, text=True, check=False)
    assert completed.returncode == 1
    assert completed.stdout == ""
    assert completed.stderr.startswith("dahlo.trim: model at nokit: unknown corner 'nokit'")


@pytest.mark.parametrize("argv", [[], ["tests/cases/trim_ordinary.csv", "--model", "typical"],
                                  ["tests/cases/trim_ordinary.csv", "--card", "x.sp"],
                                  ["tests/cases/trim_ordinary.csv", "--folder", "runs"]])
def test_cli_takes_a_table_or_a_model(argv, capsys):
    with pytest.raises(SystemExit) as exit:
        trim.main(argv)
    assert exit.value.code == 2
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Command line on a fake model source
# ------------------------------------------------------------------------------

class FakeSource:
    """Stands in for ModelSource, with band frequencies by trim code."""

    bands: dict[int, tuple[float, float]] = {}
    made: list = []

    def __init__(self, corner, card, folder, workers=2):
        self.made.append((corner, Path(card), Path(folder)))
        self.calls = []

    def __call__(self, code):
        self.calls.append(code)
        return self.bands[code]


@pytest.fixture
def fake(monkeypatch):
    monkeypatch.setattr(model_run, "ModelSource", FakeSource)
    FakeSource.made = []
    return FakeSource


def rows(bands, codes):
    return [f"{code:>4} {bands[code][0] / 1e9:>11.6f} {bands[code][1] / 1e9:>11.6f} "
            f"{(bands[code][0] + bands[code][1]) / 2e9:>11.6f}" for code in codes]


# Whole hertz with midpoints 5.41, 5.49, 5.585, 5.615, ... GHz: the target
# 5.60 GHz lies midway between codes 2 and 3, and the tie goes to code 2.
BOUNDARY = {0: (4.820e9, 6.000e9), 1: (4.886e9, 6.094e9), 2: (4.952e9, 6.218e9),
            3: (4.994e9, 6.236e9), 4: (5.030e9, 6.300e9), 5: (5.070e9, 6.350e9),
            6: (5.120e9, 6.400e9), 7: (5.172e9, 6.478e9)}
BELOW = {code: (5.02e9 + code * 40e6, 6.24e9 + code * 60e6) for code in range(8)}
ABOVE = {code: (4.60e9 + code * 40e6, 5.80e9 + code * 60e6) for code in range(8)}

FAKE_CASES = {
    "boundary": (BOUNDARY, [2, 3, 4], "0, 1, 5, 6, 7", 2, "5.585000", "-15.000 MHz, -0.2679 %", "no"),
    "below": (BELOW, [0, 1, 4], "2, 3, 5, 6, 7", 0, "5.630000", "+30.000 MHz, +0.5357 %",
              "yes, target below the trim range"),
    "above": (ABOVE, [4, 7], "0, 1, 2, 3, 5, 6", 7, "5.550000", "-50.000 MHz, -0.8929 %",
              "yes, target above the trim range"),
}


@pytest.mark.parametrize("name", FAKE_CASES)
def test_cli_chooses_from_the_model(fake, capsys, name):
    bands, asked, unused, code, frequency, error, end = FAKE_CASES[name]
    fake.bands = bands
    status = trim.main(["--model", "typical"])
    captured = capsys.readouterr()
    assert (status, captured.err) == (0, "")

    card = ROOT / "model/params/dahlo_vco_typical.sp"
    assert fake.made == [("typical", card, ROOT / "build/trim/typical")]
    assert captured.out.splitlines() == [
        f"Trim of the model card {card} at corner typical at fine input 0.6 V, target 5.600000 GHz",
        *expected_report(rows(bands, asked), unused, code, frequency, error, end)]


def test_cli_passes_card_and_folder(fake, capsys, tmp_path):
    fake.bands = BOUNDARY
    card = tmp_path / "card.sp"
    status = trim.main(["--model", "slow", "--card", str(card), "--folder", str(tmp_path / "runs")])
    out = capsys.readouterr().out
    assert status == 0
    assert fake.made == [("slow", card, tmp_path / "runs")]
    assert out.splitlines()[0] == (f"Trim of the model card {card} at corner slow "
                                   f"at fine input 0.6 V, target 5.600000 GHz")


def test_cli_failed_run_chooses_nothing(monkeypatch, capsys):
    class Failing(FakeSource):
        def __call__(self, code):
            raise model_run.deck.SimulationError("ngspice failed on run.sp: timestep too small")

    monkeypatch.setattr(model_run, "ModelSource", Failing)
    status = trim.main(["--model", "typical"])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert captured.err == "dahlo.trim: model at typical: ngspice failed on run.sp: timestep too small\n"


def test_cli_swapped_model_bands_choose_nothing(fake, capsys):
    fake.bands = {code: (high, low) for code, (low, high) in BOUNDARY.items()}
    status = trim.main(["--model", "typical"])
    captured = capsys.readouterr()
    assert (status, captured.out) == (1, "")
    assert captured.err == ("dahlo.trim: model at typical: trim code 4: band code 15 at 5030000000 Hz "
                            "is not above band code 0 at 6300000000 Hz\n")


# ------------------------------------------------------------------------------
# One real run of the model
# ------------------------------------------------------------------------------

def test_model_source_at_typical(tmp_path):
    if not OSDI.is_file():
        subprocess.run(["make", "model"], cwd=ROOT, check=True)
    source = model_run.ModelSource("typical", CARD, tmp_path)
    low, high = source(4)
    assert 4e9 < low < 7e9
    assert 4e9 < high < 7e9
    assert high > low
    for band in (0, 15):
        assert (tmp_path / f"trim4_band{band}/run.raw").is_file()
        assert (tmp_path / f"trim4_band{band}/.spiceinit").is_file()
