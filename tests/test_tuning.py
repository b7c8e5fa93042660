# ==============================================================================
# test_tuning.py    Tests of the tuning figures on frequency tables
# ==============================================================================

import pytest

from benches.tuning import (centre_of, code_step, edges, gain_ratio, segment_gains,
                            span_steps, step_error_pct)
from dahlo.measure import MeasureError

# Frequency in GHz at fine input 0.2, 0.6 and 1.0 V, by band code
RISING = {
    0:  (5.100, 5.200, 5.280),
    5:  (5.395, 5.470, 5.545),
    10: (5.730, 5.790, 5.850),
    15: (5.995, 6.100, 6.205),
}
FALLING = {
    0:  (5.260, 5.200, 5.140),
    5:  (5.615, 5.510, 5.405),
    10: (5.905, 5.830, 5.755),
    15: (6.190, 6.100, 6.010),
}


def grid(table):
    return {(band, fine): ghz * 1e9 for band, row in table.items()
            for fine, ghz in zip((0.2, 0.6, 1.0), row)}


# ------------------------------------------------------------------------------
# Known answers
# ------------------------------------------------------------------------------

# Both tables step 0.9 GHz over 15 codes, 60 MHz a code. RISING has its
# largest step error on the first step and its smallest span on code 10;
# FALLING on the last step and on code 0.
@pytest.mark.parametrize("table, low, high, span, ratio", [
    (RISING,  5.100, 6.205, 0.12 / 0.06, 0.21 / 0.12),
    (FALLING, 5.140, 6.190, 0.12 / 0.06, 0.21 / 0.12),
])
def test_table_figures(table, low, high, span, ratio):
    frequencies = grid(table)
    assert code_step(centre_of(frequencies)) == pytest.approx(60e6, rel=1e-9)
    assert edges(frequencies) == pytest.approx((low * 1e9, high * 1e9), rel=1e-12)
    assert span_steps(frequencies) == pytest.approx(span, rel=1e-9)
    assert gain_ratio(frequencies) == pytest.approx(ratio, rel=1e-9)


@pytest.mark.parametrize("table", [RISING, FALLING])
def test_step_error_takes_the_worst_step(table):
    # Steps of 0.27, 0.32, 0.31 GHz and the reverse, about a mean of 0.30
    assert step_error_pct(centre_of(grid(table))) == pytest.approx(10.0, rel=1e-9)


def test_step_error_of_equal_steps():
    centre = {0: 5.2e9, 5: 5.5e9, 10: 5.8e9, 15: 6.1e9}
    assert step_error_pct(centre) == pytest.approx(0.0, abs=1e-9)


def test_segment_gains_keep_order_and_sign():
    assert segment_gains(grid(RISING), 0) == pytest.approx([0.25e9, 0.20e9], rel=1e-9)
    assert segment_gains(grid(FALLING), 0) == pytest.approx([-0.15e9, -0.15e9], rel=1e-9)


# ------------------------------------------------------------------------------
# Tables that give no figure
# ------------------------------------------------------------------------------

def test_band_code_falling_raises():
    reversed_bands = {band: RISING[15 - band] for band in RISING}
    with pytest.raises(MeasureError, match="does not rise"):
        step_error_pct(centre_of(grid(reversed_bands)))
    with pytest.raises(MeasureError, match="does not rise"):
        span_steps(grid(reversed_bands))


def test_flat_fine_input_raises():
    flat = {**RISING, 5: (5.47, 5.47, 5.47)}
    with pytest.raises(MeasureError, match="no fine tuning gain"):
        gain_ratio(grid(flat))
