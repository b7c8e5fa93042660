# ==============================================================================
# test_noise.py    Tests of the Leeson phase noise formula
# ==============================================================================

import math

import pytest

from dahlo.leeson import (BOLTZMANN, channel_noise_gamma, dbc, kelvin, leeson,
                          noise_factor, pair_noise_factor, parallel_resistance,
                          quality_factor, signal_power, tail_noise_factor,
                          tank_noise_density, vvar_term)

TEMPERATURE_K  = 300.0
KT             = BOLTZMANN * TEMPERATURE_K
AMPLITUDE_V    = 0.8
RESISTANCE     = 400.0
TAIL_A         = 3e-3
CARRIER_HZ     = 5.6e9
LOADED_Q       = 10.0
OFFSET_HZ      = 1e6
KVAR_HZ_PER_V  = 2.5e9
VVAR_NOISE     = 10e-9


def close(value, expected):
    return value == pytest.approx(expected, rel=1e-9)


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def test_coil_quality_and_parallel_resistance():
    # 3 + 36j ohm: Q = 36 / 3, R_p = |Z|^2 / R = 1305 / 3
    assert close(quality_factor(3 + 36j), 12.0)
    assert close(parallel_resistance(3 + 36j), 435.0)


def test_signal_power_is_half_the_peak_squared_over_rp():
    # 0.8^2 / (2 * 400) = 0.8 mW
    assert close(signal_power(AMPLITUDE_V, RESISTANCE), 0.8e-3)


def test_tank_noise_density():
    assert close(tank_noise_density(TEMPERATURE_K, RESISTANCE), 4 * KT / 400)


def test_kelvin():
    assert close(kelvin(27), 300.15)


# ------------------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------------------

def test_gamma_from_drain_noise():
    assert close(channel_noise_gamma(4 * KT * 0.02 * 0.8, 0.02, TEMPERATURE_K), 0.8)


def test_pair_factor_at_unit_gamma():
    # 2 * 400 * 3 mA / (pi * 0.8 V) = 3 / pi
    assert close(pair_noise_factor(1.0, TAIL_A, RESISTANCE, AMPLITUDE_V), 3 / math.pi)


def test_tail_factor_is_two_ninths_of_the_density_ratio():
    # A tail noise nine times the tank's 4kT/R_p gives 2
    density = 9 * 4 * KT / RESISTANCE
    assert close(tail_noise_factor(density, TEMPERATURE_K, RESISTANCE), 2.0)


def test_noise_factor_adds_to_one():
    assert close(noise_factor(0.5, 0.25), 1.75)


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def test_leeson_with_unit_noise_factor():
    # 2kT / P_sig = 1e-17, (5.6 GHz / (2 * 10 * 1 MHz))^2 = 280^2 = 78400
    power = 2 * KT / 1e-17
    ratio = leeson(1.0, TEMPERATURE_K, power, CARRIER_HZ, LOADED_Q, OFFSET_HZ)
    assert close(ratio, 1e-17 * 78401)


def test_leeson_scales_with_noise_factor_and_q():
    power = 2 * KT / 1e-17
    base = leeson(1.0, TEMPERATURE_K, power, CARRIER_HZ, LOADED_Q, OFFSET_HZ)
    assert close(leeson(3.0, TEMPERATURE_K, power, CARRIER_HZ, LOADED_Q, OFFSET_HZ), 3 * base)
    assert close(leeson(1.0, TEMPERATURE_K, power, CARRIER_HZ, 2 * LOADED_Q, OFFSET_HZ),
                 1e-17 * (1 + 140 ** 2))


def test_vvar_term():
    # (2.5 GHz/V * 10 nV)^2 = 625 Hz^2/Hz, over 2 * (1 MHz)^2
    assert close(vvar_term(KVAR_HZ_PER_V, VVAR_NOISE, OFFSET_HZ), 3.125e-10)
    assert dbc(vvar_term(KVAR_HZ_PER_V, VVAR_NOISE, OFFSET_HZ)) == pytest.approx(-95.051, abs=1e-3)


def test_whole_case_in_dbc():
    # F = 1 + 3/pi + 2, P_sig = 0.8 mW: 2FkT/P_sig * 78401 = -114.934 dBc/Hz,
    # and with the VVAR term of 3.125e-10 added, -95.007 dBc/Hz
    pair = pair_noise_factor(1.0, TAIL_A, RESISTANCE, AMPLITUDE_V)
    tail = tail_noise_factor(9 * 4 * KT / RESISTANCE, TEMPERATURE_K, RESISTANCE)
    factor = noise_factor(pair, tail)
    power = signal_power(AMPLITUDE_V, RESISTANCE)
    ratio = leeson(factor, TEMPERATURE_K, power, CARRIER_HZ, LOADED_Q, OFFSET_HZ)
    assert dbc(ratio) == pytest.approx(-114.934, abs=1e-3)
    total = ratio + vvar_term(KVAR_HZ_PER_V, VVAR_NOISE, OFFSET_HZ)
    assert dbc(total) == pytest.approx(-95.007, abs=1e-3)


def test_dbc():
    assert close(dbc(1e-10), -100.0)


# ------------------------------------------------------------------------------
# Bad inputs
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("amplitude", [0.0, -0.5, math.nan])
def test_signal_power_refuses_a_bad_amplitude(amplitude):
    with pytest.raises(ValueError):
        signal_power(amplitude, RESISTANCE)


def test_quality_factor_refuses_a_capacitive_impedance():
    with pytest.raises(ValueError):
        quality_factor(3 - 36j)


def test_dbc_refuses_zero():
    with pytest.raises(ValueError):
        dbc(0.0)
