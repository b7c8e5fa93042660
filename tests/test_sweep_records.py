# ==============================================================================
# test_sweep_records.py    Tests of the 16-code and VVAR offset figures
# ==============================================================================

import numpy as np
import pytest

from dahlo.measure import MeasureError
from sweeps.curve16 import curve_figures
from sweeps.vvar_offset import fall_time, window

FINES = (0.2, 0.6, 1.0)

# ------------------------------------------------------------------------------
# 16-code figures
# ------------------------------------------------------------------------------

# Codes 0 to 15 step 90 MHz at fine input 0.6 V except one step of 120 MHz,
# which takes 30 MHz from the step after it. Every code spans 200 MHz over
# 0.2 to 1.0 V, except one of 150 MHz.
def grid(wide_step, narrow_span, gain_sign=-1):
    centre = 5.0e9 + 90e6 * np.arange(16)
    centre[wide_step + 1:] += 30e6
    centre[wide_step + 2:] -= 30e6
    span = np.full(16, 200e6)
    span[narrow_span] = 150e6
    return {(band, fine): centre[band] + gain_sign * (fine - 0.6) / 0.8 * span[band]
            for band in range(16) for fine in FINES}


@pytest.mark.parametrize("wide_step, narrow_span, gain_sign", [(1, 3, -1), (12, 14, -1), (12, 3, 1)])
def test_known_curve(wide_step, narrow_span, gain_sign):
    figures = curve_figures(grid(wide_step, narrow_span, gain_sign))
    assert figures["mean_step_mhz"] == pytest.approx(90)
    assert figures["step_error_pct"] == pytest.approx(30 / 90 * 100)
    assert figures["largest_step_mhz"] == pytest.approx(120)
    assert figures["smallest_step_mhz"] == pytest.approx(60)
    assert figures["gain_ratio"] == pytest.approx(200 / 150)
    assert figures["span_steps"] == pytest.approx(150 / 90)
    assert figures["low_edge_ghz"] == pytest.approx(4.9)
    assert figures["high_edge_ghz"] == pytest.approx(5.0 + 15 * 0.09 + 0.1)


def test_overlap_of_the_wide_step():
    # Halves of 200 MHz spans about a 120 MHz step overlap by 80 MHz
    figures = curve_figures(grid(6, 0))
    assert figures["overlap_steps"] == pytest.approx(80 / 90)


def test_falling_curve_fails():
    table = {key: 11e9 - value for key, value in grid(1, 3).items()}
    with pytest.raises(MeasureError):
        curve_figures(table)


def test_flat_code_fails():
    table = grid(1, 3)
    for fine in FINES:
        table[7, fine] = table[7, 0.6]
    with pytest.raises(MeasureError):
        curve_figures(table)


def test_missing_point_fails():
    table = grid(1, 3)
    del table[9, 1.0]
    with pytest.raises(KeyError):
        curve_figures(table)


# ------------------------------------------------------------------------------
# VVAR offset
# ------------------------------------------------------------------------------

STEP_S = 2e-12
TAU_S  = 100e-9


def relaxing_run(offset_v=3e-3, frequency_hz=5.6e9, pull=1.2e-3, stop_s=500e-9):
    """A sine whose frequency and vvar relax with TAU_S after 20 ns."""
    time = np.arange(0, stop_s + STEP_S / 2, STEP_S)
    decay = np.exp(-(time - 20e-9) / TAU_S)
    phase = np.cumsum(frequency_hz * (1 + pull * decay)) * STEP_S
    output = np.sin(2 * np.pi * phase)
    vvar = 0.3 + offset_v * decay + 5e-3 * np.sin(4 * np.pi * phase)
    return time, output, vvar


def test_bench_window_against_end():
    time, output, vvar = relaxing_run()
    bench_frequency, bench_vvar = window(25e-9, time, output, vvar)
    end_frequency, end_vvar = window(time[-1], time, output, vvar)
    # Means of the decay over 17 to 25 ns less its mean over the last 8 ns
    expected = (np.mean(np.exp(-(np.linspace(17e-9, 25e-9, 4001) - 20e-9) / TAU_S))
                - np.mean(np.exp(-(np.linspace(492e-9, 500e-9, 4001) - 20e-9) / TAU_S)))
    assert (bench_vvar - end_vvar) * 1e3 == pytest.approx(3 * expected, abs=0.02)
    assert (bench_frequency / end_frequency - 1) * 100 == pytest.approx(0.12 * expected, abs=0.002)


@pytest.mark.parametrize("offset_v", [3e-3, -3e-3])
def test_fall_time(offset_v):
    time, output, vvar = relaxing_run(offset_v)
    settled = window(time[-1], time, output, vvar)[1]
    assert fall_time(time, vvar, settled) * 1e9 == pytest.approx(100, abs=5)


def test_no_fall_fails():
    time, output, vvar = relaxing_run(stop_s=60e-9)
    with pytest.raises(MeasureError):
        fall_time(time, vvar, 0.3)
