# ==============================================================================
# test_model_fit.py    Fit of the Verilog-A model's parameters
# ==============================================================================

import math

import numpy as np
import pytest

from dahlo import model_fit

RESISTANCE = np.linspace(9e3, 3e3, 16) + 40 * np.sin(np.arange(16))
CURRENT    = 30e-6 + 7e-6 * np.arange(16) + 1e-7 * np.arange(16) ** 2
FINE       = 4e-6


# ------------------------------------------------------------------------------
# Varactor bias
# ------------------------------------------------------------------------------

def test_bias_law_gives_back_resistance_and_current():
    vvar = RESISTANCE * (CURRENT + FINE)
    parameters = model_fit.bias_law(vvar, 1 / RESISTANCE, FINE)
    ladder = parameters["r_base"] + np.array(
        [sum(parameters[f"r_seg{unit}"] for unit in range(code + 1, 16)) for code in range(16)])
    array = parameters["i_base"] + np.array(
        [sum(parameters[f"i_unit{unit}"] for unit in range(1, code + 1)) for code in range(16)])
    assert ladder == pytest.approx(RESISTANCE, rel=1e-12)
    assert array == pytest.approx(CURRENT, rel=1e-12)
    assert parameters["r_seg1"] == pytest.approx(RESISTANCE[0] - RESISTANCE[1])


@pytest.mark.parametrize("vvar, conductance", [
    (np.ones(15), np.ones(16)),
    (np.ones(16), np.r_[np.ones(15), 0.0]),
    (np.r_[np.ones(15), math.nan], np.ones(16)),
])
def test_bias_law_refuses_bad_tables(vvar, conductance):
    with pytest.raises(model_fit.FitError):
        model_fit.bias_law(vvar, conductance, FINE)


def test_fine_law_recovers_a_cubic_that_grows_with_vvar_and_holds_the_centre():
    vfine = np.tile(np.linspace(0.15, 1.05, 19), 2)
    vvar = np.r_[np.full(19, 0.15), np.full(19, 0.55)] - 0.05 * (vfine - 0.6)
    offset = vfine - 0.6
    current = (FINE - 20e-6 * offset + 3e-6 * offset**2 - 5e-6 * offset**3
               + vvar * (-8e-6 * offset + 1e-6 * offset**2))
    parameters = model_fit.fine_law(vfine, vvar, current, FINE)
    assert parameters["fine_0"] == FINE
    assert parameters["fine_1"] == pytest.approx(-20e-6, rel=1e-9)
    assert parameters["fine_v1"] == pytest.approx(-8e-6, rel=1e-9)
    assert parameters["fine_v3"] == pytest.approx(0, abs=1e-15)
    assert model_fit.fine_value(parameters, vfine, vvar) == pytest.approx(current, rel=1e-9)
    assert model_fit.fine_value(parameters, 0.6, 0.9) == pytest.approx(FINE)


def test_fine_law_refuses_unequal_lengths():
    with pytest.raises(model_fit.FitError):
        model_fit.fine_law(np.ones(8), np.ones(7), np.ones(8), FINE)


def test_trim_law_recovers_mirror_units():
    units = {"trim_base": 9.3, "trim_bit0": 1.05, "trim_bit1": 1.9, "trim_bit2": 4.0}
    scale = [model_fit.trim_value(units, code) for code in range(8)]
    parameters = model_fit.trim_law(scale)
    for name, value in units.items():
        assert parameters[name] == pytest.approx(value, rel=1e-9)
    assert model_fit.trim_value(parameters, 4) == pytest.approx(1.0)
    assert model_fit.trim_value(parameters, 0) < model_fit.trim_value(parameters, 7)


def test_trim_law_refuses_a_short_table():
    with pytest.raises(model_fit.FitError):
        model_fit.trim_law([1.0] * 7)


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def test_side_capacitance_resonates_with_an_inductor():
    inductance = 1.0e-9
    frequency = np.array([5.0e9, 6.0e9])
    susceptance = -1 / (2 * math.pi * frequency * inductance)
    capacitance = model_fit.side_capacitance(frequency, susceptance)
    assert 1 / (2 * math.pi * np.sqrt(inductance * capacitance)) == pytest.approx(frequency, rel=1e-12)


def test_side_capacitance_refuses_a_capacitive_network():
    with pytest.raises(model_fit.FitError):
        model_fit.side_capacitance([5e9], [1e-3])


def test_tank_law_recovers_a_quartic():
    u = np.linspace(0.4, 1.1, 9)
    capacitance = 1.6e-12 - 0.9e-12 * (u - 0.7) + 0.3e-12 * (u - 0.7) ** 3
    parameters = model_fit.tank_law(u, capacitance)
    assert model_fit.tank_value(parameters, u) == pytest.approx(capacitance, rel=1e-9)
    assert model_fit.tank_value(parameters, 0.5) > model_fit.tank_value(parameters, 0.9)


def test_swing_charge_finds_a_charge_step_per_mean_square_swing():
    # A 2 V/ns ramp of 30 fC after an operating-point current of 5 uA, under a 0.5 V sine
    time = np.linspace(0, 15e-9, 30001)
    charge = 30e-15 * np.clip((time - 2e-9) / 3e-9, 0, 1)
    current = 5e-6 + np.gradient(charge, time)
    vd = 0.5 * np.sin(2 * math.pi * 5e9 * time)
    assert model_fit.swing_charge(time, current, vd, 5e-9) == pytest.approx(30e-15 / 0.125, rel=2e-3)


def test_ripple_charge_finds_the_charge_that_follows_the_swing_within_the_cycle():
    # -0.2 pF of vd^2 within the cycle on top of a slow 30 fC step
    time = np.linspace(0, 15e-9, 30001)
    vd = 0.5 * np.sin(2 * math.pi * 5e9 * time)
    charge = 30e-15 * np.clip((time - 2e-9) / 3e-9, 0, 1) - 0.2e-12 * vd**2
    current = 5e-6 + np.gradient(charge, time)
    assert model_fit.ripple_charge(time, current, vd, 4e-9) == pytest.approx(-0.2e-12, rel=2e-3)


@pytest.mark.parametrize("window", [0.0, 20e-9])
def test_swing_charge_refuses_a_window_outside_the_run(window):
    time = np.linspace(0, 15e-9, 101)
    with pytest.raises(model_fit.FitError):
        model_fit.swing_charge(time, np.zeros(101), np.ones(101), window)


@pytest.mark.parametrize("fit", [model_fit.swing_charge, model_fit.ripple_charge])
def test_held_charge_refuses_a_still_tank(fit):
    time = np.linspace(0, 15e-9, 101)
    with pytest.raises(model_fit.FitError):
        fit(time, np.zeros(101), np.zeros(101), 5e-9)


def test_swing_law_recovers_a_quadratic_about_the_centre():
    u = np.linspace(0.55, 1.15, 7)
    coefficient = 0.55e-12 + 0.4e-12 * (u - 0.85) - 3.4e-12 * (u - 0.85) ** 2
    law = model_fit.swing_law(u, coefficient, 0.85)
    assert law["k_swing_0"] == pytest.approx(0.55e-12)
    assert law["k_swing_1"] == pytest.approx(0.4e-12)
    assert law["k_swing_2"] == pytest.approx(-3.4e-12)


def test_swing_law_needs_four_points():
    with pytest.raises(model_fit.FitError):
        model_fit.swing_law([0.6, 0.8, 1.0], [1e-13, 2e-13, 1e-13], 0.8)


def test_tank_law_needs_three_points():
    with pytest.raises(model_fit.FitError):
        model_fit.tank_law([0.5, 0.6], [1e-12, 1.1e-12])


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def test_model_card_reads_back(tmp_path):
    path = tmp_path / "card.sp"
    path.write_text(model_fit.model_card({"r_base": 3.1e3, "c_tank_0": 1.5e-12}, "test card"))
    assert model_fit.read_card(path) == {"c_tank_0": 1.5e-12, "r_base": 3.1e3}


def test_model_card_refuses_nan():
    with pytest.raises(model_fit.FitError):
        model_fit.model_card({"r_base": math.nan}, "test card")


@pytest.mark.parametrize("text", [
    "* no card\n",
    ".model dahlo_vco_va dahlo_vco_model\n+ r_base 3e3\n",
    ".model dahlo_vco_va dahlo_vco_model\n+ r_base = three\n",
])
def test_garbled_card_fails(tmp_path, text):
    path = tmp_path / "card.sp"
    path.write_text(text)
    with pytest.raises((model_fit.FitError, ValueError)):
        model_fit.read_card(path)


def test_missing_card_fails(tmp_path):
    with pytest.raises(FileNotFoundError):
        model_fit.read_card(tmp_path / "absent.sp")


# ------------------------------------------------------------------------------
# Characterisation log
# ------------------------------------------------------------------------------

LOG = """Note: Starting dynamic gmin stepping
char code0 vvar 0.147389
char code0 conductance 1.83803E-04
char code15 fine_vfine 0.1 0.15 0.2
"""


def test_characterisation_log_reads_values():
    table = model_fit.read_characterisation(LOG)
    assert model_fit.one(table, "code0", "vvar") == 0.147389
    assert model_fit.one(table, "code0", "conductance") == pytest.approx(1.83803e-4)
    assert list(table["code15", "fine_vfine"]) == [0.1, 0.15, 0.2]


@pytest.mark.parametrize("text", ["", "no figures here\n", "char code0 vvar 0.1 volts\n"])
def test_garbled_characterisation_fails(text):
    with pytest.raises(model_fit.FitError):
        model_fit.read_characterisation(text)


@pytest.mark.parametrize("group, name", [("code1", "vvar"), ("code15", "fine_vfine")])
def test_missing_or_vector_figure_fails(group, name):
    table = model_fit.read_characterisation(LOG)
    with pytest.raises(model_fit.FitError):
        model_fit.one(table, group, name)


def test_blank_figure_is_missing():
    table = model_fit.read_characterisation(LOG + "char code1 conductance \n")
    with pytest.raises(model_fit.FitError):
        model_fit.one(table, "code1", "conductance")


def test_quoted_vector_line_reads():
    table = model_fit.read_characterisation('"char code0 fine_vvar 0.2 0.19 0.18"\n')
    assert list(table["code0", "fine_vvar"]) == [0.2, 0.19, 0.18]
