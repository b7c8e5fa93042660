# ==============================================================================
# leeson.py    Leeson's phase noise with tail and VVAR terms
# ==============================================================================
# SI units throughout. Densities are one-sided, per hertz; ratios are linear.

import math

BOLTZMANN        = 1.380649e-23
ZERO_CELSIUS_K   = 273.15


def kelvin(celsius: float) -> float:
    return celsius + ZERO_CELSIUS_K


def _positive(**values: float) -> None:
    for name, value in values.items():
        if not (math.isfinite(value) and value > 0):
            raise ValueError(f"{name} is {value}, not a positive number")


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def quality_factor(impedance: complex) -> float:
    _positive(resistance=impedance.real, reactance=impedance.imag)
    return impedance.imag / impedance.real


def parallel_resistance(impedance: complex) -> float:
    """The shunt resistance of an impedance, taken as the tank's loss R_p."""
    conductance = (1 / impedance).real
    _positive(conductance=conductance)
    return 1 / conductance


def signal_power(amplitude: float, parallel_resistance: float) -> float:
    """P_sig = A^2 / (2 R_p), with A the peak differential amplitude."""
    _positive(amplitude=amplitude, parallel_resistance=parallel_resistance)
    return amplitude ** 2 / (2 * parallel_resistance)


def tank_noise_density(temperature: float, parallel_resistance: float) -> float:
    """4kT / R_p, the thermal noise current of the tank's loss, in A^2/Hz."""
    _positive(temperature=temperature, parallel_resistance=parallel_resistance)
    return 4 * BOLTZMANN * temperature / parallel_resistance


# ------------------------------------------------------------------------------
# Noise factor
# ------------------------------------------------------------------------------
# The excess noise factor of an NMOS cross-coupled pair on a tail current
# source, after Rael and Abidi ("Physical processes of phase noise in
# differential LC oscillators", CICC 2000):
#
#     F = 2 + 8 gamma R I / (pi V0) + (8/9) gamma g_m,tail R
#
# There R is the loss of each tank half and V0 the differential amplitude.
# With the differential R_p = 2R, and Leeson's P_sig = A^2 / (2 R_p), it reads
#
#     F = 1 + 2 gamma R_p I / (pi A) + (2/9) S_tail R_p / (4kT)
#
# with the tail's white noise gamma g_m,tail written as S_tail / (4kT), S_tail
# being the tail noise current near 2 f0, which the switching pair mixes to
# f0. Tail noise near the offset itself reaches the phase only through AM to
# PM conversion in the varactors, which this model leaves out.
#
# The coefficients above were written down from the paper's formula without
# the paper at hand, and were not checked against it here. A hard-switching
# derivation gives 16/(9 pi^2) in place of 2/9 for the tail term, which would
# lower the tank and tail figure by about 0.6 dB.

def channel_noise_gamma(drain_noise_density: float, transconductance: float,
                        temperature: float) -> float:
    """gamma = S_id / (4kT g_m), from a device's white drain noise."""
    _positive(drain_noise_density=drain_noise_density,
              transconductance=transconductance, temperature=temperature)
    return drain_noise_density / (4 * BOLTZMANN * temperature * transconductance)


def pair_noise_factor(gamma: float, tail_current: float, parallel_resistance: float,
                      amplitude: float) -> float:
    _positive(gamma=gamma, tail_current=tail_current,
              parallel_resistance=parallel_resistance, amplitude=amplitude)
    return 2 * gamma * parallel_resistance * tail_current / (math.pi * amplitude)


def tail_noise_factor(tail_noise_density: float, temperature: float,
                      parallel_resistance: float) -> float:
    _positive(tail_noise_density=tail_noise_density)
    return (2 / 9) * tail_noise_density / tank_noise_density(temperature, parallel_resistance)


def noise_factor(pair_factor: float, tail_factor: float) -> float:
    return 1 + pair_factor + tail_factor


# ------------------------------------------------------------------------------
# Phase noise
# ------------------------------------------------------------------------------

def leeson(noise_factor: float, temperature: float, signal_power: float,
           carrier: float, loaded_q: float, offset: float) -> float:
    """L(df) = (2 F k T / P_sig) (1 + (f0 / (2 Q_L df))^2), linear, per hertz."""
    _positive(noise_factor=noise_factor, temperature=temperature, signal_power=signal_power,
              carrier=carrier, loaded_q=loaded_q, offset=offset)
    floor = 2 * noise_factor * BOLTZMANN * temperature / signal_power
    return floor * (1 + (carrier / (2 * loaded_q * offset)) ** 2)


def vvar_term(kvar: float, vvar_noise: float, offset: float) -> float:
    """(K_var v_n)^2 / (2 df^2): narrow-band FM by the noise on VVAR.

    kvar is df/dVVAR in Hz/V and vvar_noise the density of VVAR in V/sqrt(Hz).
    """
    _positive(offset=offset)
    if not (math.isfinite(kvar) and math.isfinite(vvar_noise) and vvar_noise >= 0):
        raise ValueError(f"kvar {kvar} Hz/V or VVAR noise {vvar_noise} V/rtHz is unusable")
    return (kvar * vvar_noise) ** 2 / (2 * offset ** 2)


def dbc(ratio: float) -> float:
    _positive(ratio=ratio)
    return 10 * math.log10(ratio)
