# ==============================================================================
# test_header.py    Tests of the corner header rewrite
# ==============================================================================

import pytest

from dahlo.deck import Conditions, header_at, header_conditions

HEADER = """* slow
.lib models/cornerMOSlv.lib mos_ss
.option seed=1 method=trap reltol=1e-4
.temp -40
.param vdd=1.14
"""


def test_reads_the_corner():
    assert header_conditions(HEADER) == Conditions(vdd=1.14, temp=-40.0)


# Unequal values in both directions, so that a swapped pair shows
@pytest.mark.parametrize("conditions", [Conditions(vdd=1.2, temp=27.0), Conditions(vdd=1.14, temp=125.0)])
def test_rewrites_temperature_and_supply(conditions):
    text = header_at(HEADER, conditions)
    assert header_conditions(text) == conditions
    assert ".lib models/cornerMOSlv.lib mos_ss" in text
    assert ".option seed=1 method=trap reltol=1e-4" in text


@pytest.mark.parametrize("text", [
    HEADER.replace(".temp -40\n", ""),
    HEADER.replace(".param vdd=1.14\n", ""),
    HEADER + ".temp 125\n",
    HEADER.replace(".temp -40", ".temp cold"),
])
def test_missing_doubled_or_garbled_line_fails(text):
    with pytest.raises(ValueError):
        header_at(text, Conditions(vdd=1.2, temp=27.0))
