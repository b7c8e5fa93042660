# ==============================================================================
# test_trim.py    Tests of the trim code search on frequency tables
# ==============================================================================

import pytest

from dahlo.trim import MEASUREMENT_LIMIT, TARGET_HZ, TrimResult, search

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
    assert list(result.measured) == [0, 1, 2, 3, 7]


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


def test_end_codes_are_measured_before_choosing_one():
    table = Table(RISING_TABLE)
    search(table, 5.00e9)
    assert sorted(table.calls) == [0, 7]


# ------------------------------------------------------------------------------
# Faults and measurement count
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("frequencies", [
    list(reversed(RISING_TABLE)),
    [5.20e9, 5.31e9, 5.43e9, 6.10e9, 5.66e9, 5.77e9, 5.85e9, 5.98e9],
    [5.20e9, 5.31e9, 5.43e9, 5.52e9, 5.77e9, 5.77e9, 5.85e9, 5.98e9],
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
    assert max(counts) == 5
