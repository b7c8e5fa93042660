# ==============================================================================
# trim.py    Trim code search for the VCO centre frequency
# ==============================================================================

import math
from collections.abc import Callable
from dataclasses import dataclass

FIRST_CODE        = 0
LAST_CODE         = 7
TARGET_HZ         = 5.60e9
MEASUREMENT_LIMIT = 8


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

def search(measure: Callable[[int], float], target: float = TARGET_HZ) -> TrimResult:
    frequency_of = _Measurements(measure)

    # Ends of the trim range
    # Measure both ends even when the first already lies above the target, so
    # that a trim wired the wrong way round raises instead of giving code 0.
    lowest, highest = frequency_of(FIRST_CODE), frequency_of(LAST_CODE)
    if target <= lowest:
        return _result(FIRST_CODE, target, frequency_of)
    if target >= highest:
        return _result(LAST_CODE, target, frequency_of)

    # Bracketing interval
    low, high = FIRST_CODE, LAST_CODE
    while high - low > 1:
        middle = (low + high) // 2
        if frequency_of(middle) <= target:
            low = middle
        else:
            high = middle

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
