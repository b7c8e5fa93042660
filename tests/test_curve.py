# ==============================================================================
# test_curve.py    Tests of the tuning curve table
# ==============================================================================

from pathlib import Path

import pytest

from dahlo import curve

CASES = Path(__file__).resolve().parent / "cases"


def test_grid_reads_every_point():
    table = curve.grid(curve.read_figures(CASES / "tuning_log.txt"))
    assert list(table) == [0, 5, 10, 15]
    assert table[0] == {0.2: 5.06, 0.6: 4.98, 1.0: 4.90}
    assert table[15][0.2] == 6.30


def test_grid_fails_on_a_missing_point(tmp_path):
    text = (CASES / "tuning_log.txt").read_text().replace("freq_code10_fine06_ghz = 5.78\n", "")
    log = tmp_path / "log.txt"
    log.write_text(text)
    with pytest.raises(KeyError):
        curve.grid(curve.read_figures(log))


def test_plot_writes_a_picture(tmp_path):
    table = curve.grid(curve.read_figures(CASES / "tuning_log.txt"))
    curve.plot(table, tmp_path / "curve.png")
    assert (tmp_path / "curve.png").stat().st_size > 1000
