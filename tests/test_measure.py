# ==============================================================================
# test_measure.py    Tests of raw file reading and waveform figures
# ==============================================================================

import math
import shutil
import struct
import subprocess
from pathlib import Path

import numpy as np
import pytest

from dahlo.measure import (MeasureError, RawFileError, amplitude, figure,
                           frequency, largest_swing, read_raw, rising_crossings,
                           startup_time, vectors, window_mean, worst)

CASES = Path(__file__).parent / "cases"

FREQUENCY_HZ  = 5.6e9
PERIOD_S      = 1 / FREQUENCY_HZ
AMPLITUDE_V   = 0.35
RECORD_S      = 10e-9
STEP_S        = 2e-12
JITTER_S      = 0.4e-12
SEED          = 1
RC_S          = 1e3 * 10e-15


def jittered_time(record=RECORD_S, seed=SEED):
    rng = np.random.default_rng(seed)
    time = np.arange(0, record, STEP_S)
    time[1:-1] += rng.uniform(-JITTER_S, JITTER_S, time.size - 2)
    return time


def sine(time, frequency_hz=FREQUENCY_HZ, amplitude_v=AMPLITUDE_V, phase=0.0):
    return amplitude_v * np.sin(2 * np.pi * frequency_hz * time + phase)


# ------------------------------------------------------------------------------
# Frequency and amplitude of a known sine
# ------------------------------------------------------------------------------

def test_sine_frequency_and_amplitude():
    time = jittered_time()
    signal = sine(time)
    assert frequency(time, signal) == pytest.approx(FREQUENCY_HZ, rel=1e-4)
    assert amplitude(time, signal) == pytest.approx(AMPLITUDE_V, rel=0.01)
    assert largest_swing(time, signal) == pytest.approx(AMPLITUDE_V, rel=0.01)


def test_rising_crossings_with_phase_offset():
    time = jittered_time()
    phase = 1.0
    crossings = rising_crossings(time, sine(time, phase=phase))
    expected = (np.arange(1, 100) - phase / (2 * np.pi)) * PERIOD_S
    expected = expected[expected < time[-1]]
    assert crossings.size == expected.size
    assert np.max(np.abs(crossings - expected)) < 0.01e-12


def test_frequency_uses_rising_edges_only():
    # Rising edges every period, falling edges drifting later cycle by cycle
    cycles = int(RECORD_S / PERIOD_S) + 2
    ramp = 20e-12
    nodes_time, nodes_value = [], []
    for cycle in range(-1, cycles):
        rise = cycle * PERIOD_S
        fall = rise + (0.3 + 0.4 * cycle / cycles) * PERIOD_S
        nodes_time += [rise - ramp / 2, rise + ramp / 2, fall - ramp / 2, fall + ramp / 2]
        nodes_value += [-AMPLITUDE_V, AMPLITUDE_V, AMPLITUDE_V, -AMPLITUDE_V]
    time = jittered_time()
    signal = np.interp(time, nodes_time, nodes_value)

    assert frequency(time, signal) == pytest.approx(FREQUENCY_HZ, rel=1e-9)
    falling_estimate = frequency(time, -signal)
    assert abs(falling_estimate / FREQUENCY_HZ - 1) > 1e-3


def test_window_holds_only_the_last_part():
    time = jittered_time()
    early = time < 1.5e-9
    signal = np.where(early, sine(time, 4.0e9, 0.6), sine(time))
    assert frequency(time, signal) == pytest.approx(FREQUENCY_HZ, rel=1e-4)
    assert amplitude(time, signal) == pytest.approx(AMPLITUDE_V, rel=0.01)
    assert largest_swing(time, signal) == pytest.approx(AMPLITUDE_V, rel=0.01)
    assert largest_swing(time, signal, window=9.9e-9) == pytest.approx(0.6, rel=0.01)


def test_slow_dc_drift_keeps_all_crossings():
    # A drift of slope k moves the frequency by k / (A w) = 2.4e-5 here
    time = jittered_time()
    drift = 3e-3 * time / RECORD_S
    signal = sine(time) + drift
    assert rising_crossings(time, signal).size == rising_crossings(time, sine(time)).size
    assert frequency(time, signal) == pytest.approx(FREQUENCY_HZ, rel=1e-4)
    assert amplitude(time, signal) == pytest.approx(AMPLITUDE_V, rel=0.01)


def test_offset_is_not_removed():
    time = jittered_time()
    offset = 0.05
    signal = sine(time) + offset
    assert amplitude(time, signal) == pytest.approx(AMPLITUDE_V, rel=0.01)
    assert largest_swing(time, signal) == pytest.approx(AMPLITUDE_V + offset, rel=0.01)
    with pytest.raises(MeasureError, match="rising crossings"):
        frequency(time, signal + AMPLITUDE_V)
    with pytest.raises(MeasureError, match="rising crossings"):
        amplitude(time, signal + AMPLITUDE_V)


def test_figure_errors():
    time = jittered_time()
    signal = sine(time)
    with pytest.raises(MeasureError, match="longer than the record"):
        frequency(time, signal, window=11e-9)
    with pytest.raises(MeasureError, match="longer than the record"):
        largest_swing(time, signal, window=11e-9)
    shuffled = time.copy()
    shuffled[100], shuffled[101] = shuffled[101], shuffled[100]
    with pytest.raises(MeasureError, match="not increasing"):
        amplitude(shuffled, signal)
    with pytest.raises(MeasureError, match="not increasing"):
        largest_swing(shuffled, signal)
    slow = sine(time, frequency_hz=0.2e9)
    with pytest.raises(MeasureError, match="rising crossings"):
        frequency(time, slow)
    with pytest.raises(MeasureError):
        frequency(time, signal[:-1])


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

START_S       = 1e-9
INITIAL_V     = 1e-3
FINAL_V       = 0.5
GROWTH_S      = 0.5e-9
THRESHOLD_V   = 0.3


def growing_sine(time):
    envelope = np.minimum(INITIAL_V * np.exp((time - START_S) / GROWTH_S), FINAL_V)
    return np.where(time >= START_S, sine(time - START_S, amplitude_v=1.0) * envelope, 0.0)


def test_startup_time_of_growing_sine():
    time = jittered_time()
    expected = GROWTH_S * math.log(THRESHOLD_V / INITIAL_V)
    measured = startup_time(time, growing_sine(time), START_S, THRESHOLD_V)
    assert abs(measured - expected) <= PERIOD_S / 2


def test_startup_time_takes_the_final_run():
    time = jittered_time()
    signal = growing_sine(time)
    dip = (time > 5.0e-9) & (time < 5.5e-9)
    signal[dip] *= 1e-3
    measured = startup_time(time, signal, START_S, THRESHOLD_V)
    assert 5.5e-9 - START_S <= measured <= 5.5e-9 - START_S + PERIOD_S


def test_startup_time_errors():
    time = jittered_time()
    signal = growing_sine(time)
    fading = np.where(time > 9.5e-9, signal * 1e-3, signal)
    with pytest.raises(MeasureError, match="last half-cycle"):
        startup_time(time, fading, START_S, THRESHOLD_V)
    with pytest.raises(MeasureError, match="no half-cycle peak"):
        startup_time(time, signal * 1e-6, START_S, THRESHOLD_V)
    with pytest.raises(MeasureError, match="half-cycles after start"):
        startup_time(time, signal, 9.7e-9, THRESHOLD_V)


# ------------------------------------------------------------------------------
# Worst case and figure lines
# ------------------------------------------------------------------------------

@pytest.mark.parametrize("values, sense, expected", [
    ([1.0, 2.0, 3.0], "min", (0, 1.0)),
    ([3.0, 2.0, 1.0], "min", (2, 1.0)),
    ([3.0, 2.0, 1.0], "max", (0, 3.0)),
    ([1.0, 2.0, 3.0], "max", (2, 3.0)),
    ({"typical": 5.61e9, "slow": 5.42e9, "fast": 5.83e9}, "min", ("slow", 5.42e9)),
    ({"typical": 5.61e9, "slow": 5.42e9, "fast": 5.83e9}, "max", ("fast", 5.83e9)),
])
def test_worst(values, sense, expected):
    assert worst(values, sense) == expected


@pytest.mark.parametrize("values, sense", [
    ([], "min"),
    ({}, "max"),
    ([1.0, math.nan, 3.0], "min"),
    ({"slow": math.nan}, "max"),
    ([1.0, 2.0], "mean"),
])
def test_worst_errors(values, sense):
    with pytest.raises(ValueError):
        worst(values, sense)


def test_figure_line(capsys):
    figure("fosc_hz", 5.6123456789e9)
    figure("swing_v", np.float64(0.35))
    assert capsys.readouterr().out == "fosc_hz = 5.61235e+09\nswing_v = 0.35\n"


@pytest.mark.parametrize("name", ["", "freq code0", "freq=0", "freq_fine0.6_ghz"])
def test_figure_refuses_unreadable_names(name, capsys):
    with pytest.raises(ValueError):
        figure(name, 1.0)
    assert capsys.readouterr().out == ""


@pytest.mark.parametrize("value", [math.nan, math.inf, -math.inf])
def test_figure_refuses_non_finite(value, capsys):
    with pytest.raises(ValueError):
        figure("fosc_hz", value)
    assert capsys.readouterr().out == ""


# ------------------------------------------------------------------------------
# Raw files from ngspice
# ------------------------------------------------------------------------------

@pytest.fixture(scope="module")
def raw_files(tmp_path_factory):
    ngspice = shutil.which("ngspice")
    if ngspice is None:
        pytest.fail("ngspice is not on PATH")
    folder = tmp_path_factory.mktemp("sine_raw")
    deck = shutil.copy(CASES / "sine_raw.sp", folder)
    run = subprocess.run([ngspice, "-b", Path(deck).name], cwd=folder,
                         capture_output=True, text=True, timeout=60)
    if run.returncode != 0:
        pytest.fail(f"ngspice exited with {run.returncode}\n{run.stdout}\n{run.stderr}")
    files = {"binary": folder / "sine_binary.raw", "ascii": folder / "sine_ascii.raw"}
    for path in files.values():
        if not path.is_file():
            pytest.fail(f"ngspice wrote no {path.name}\n{run.stdout}\n{run.stderr}")
    return files


@pytest.mark.parametrize("kind", ["binary", "ascii"])
def test_raw_file_holds_known_sine(raw_files, kind):
    plots = read_raw(raw_files[kind])
    assert [plot.name for plot in plots] == ["Transient Analysis", "AC Analysis"]
    assert [plot.flags for plot in plots] == [("real",), ("complex",)]
    assert list(plots[0].vectors) == ["time", "v(outp)", "v(outn)"]

    time, outp, outn = vectors(raw_files[kind], ["time", "v(outp)", "V(OUTN)"], plot="Transient")
    differential = outp - outn
    assert time[-1] == pytest.approx(RECORD_S, rel=1e-9)
    assert np.max(np.abs(differential - sine(time))) < 1e-9
    assert np.max(np.abs((outp + outn) / 2 - 0.9)) < 1e-9
    assert frequency(time, differential) == pytest.approx(FREQUENCY_HZ, rel=1e-4)
    assert amplitude(time, differential) == pytest.approx(AMPLITUDE_V, rel=0.01)

    sweep, filtered = vectors(raw_files[kind], ["frequency", "v(filt)"], plot="AC")
    assert np.allclose(sweep.real, [1e9, 2e9, 3e9, 4e9, 5e9], rtol=1e-12, atol=0)
    expected = 1 / (1 + 2j * np.pi * sweep.real * RC_S)
    assert np.max(np.abs(filtered - expected)) < 1e-9


def test_binary_and_ascii_agree(raw_files):
    binary = read_raw(raw_files["binary"])
    ascii = read_raw(raw_files["ascii"])
    for binary_plot, ascii_plot in zip(binary, ascii):
        assert binary_plot.vectors.keys() == ascii_plot.vectors.keys()
        for name, values in binary_plot.vectors.items():
            assert np.allclose(values, ascii_plot.vectors[name], rtol=1e-14, atol=1e-300)


def test_vector_lookup_errors(raw_files, tmp_path):
    with pytest.raises(RawFileError, match="absent"):
        vectors(raw_files["binary"], ["time", "v(outq)"], plot="Transient")
    with pytest.raises(RawFileError, match="no single plot"):
        vectors(raw_files["binary"], ["time"])
    with pytest.raises(RawFileError, match="no single plot"):
        vectors(raw_files["ascii"], ["time"], plot="Noise")
    with pytest.raises(RawFileError, match="cannot read"):
        read_raw(tmp_path / "missing.raw")


def damaged_copy(source, folder, name, change):
    data = bytearray(source.read_bytes())
    change(data)
    path = folder / name
    path.write_bytes(bytes(data))
    return path


def replace_once(old, new):
    def change(data):
        start = data.find(old)
        assert start >= 0, f"{old!r} is not in the raw file"
        data[start:start + len(old)] = new
    return change


def cut_at(fraction=None, tail=None):
    def change(data):
        end = int(len(data) * fraction) if fraction is not None else len(data) - tail
        del data[end:]
    return change


def cut_last_lines(count, keep_characters):
    # Remove whole lines from the end, then keep part of the next one
    def change(data):
        lines = bytes(data).rstrip(b"\n").split(b"\n")
        kept = b"\n".join(lines[:-count]) + b"\n" + lines[-count][:keep_characters]
        data[:] = kept
    return change


def nan_at_value(index):
    def change(data):
        start = data.find(b"Binary:\n") + len(b"Binary:\n") + 8 * index
        data[start:start + 8] = struct.pack("<d", math.nan)
    return change


DAMAGE = {
    "binary": {
        "cut_mid_data":         cut_at(fraction=0.5),
        "cut_last_double":      cut_at(tail=4),
        "cut_last_point":       cut_at(tail=32),
        "variable_count":       replace_once(b"No. Variables: 3", b"No. Variables: 4"),
        "point_count_up":       replace_once(b"No. Points: 5008", b"No. Points: 5009"),
        "point_count_down":     replace_once(b"No. Points: 5008", b"No. Points: 5007"),
        "point_count_garbled":  replace_once(b"No. Points: 5008", b"No. Points: 5O08"),
        "flags":                replace_once(b"Flags: real", b"Flags: reel"),
        "unknown_line":         replace_once(b"Plotname:", b"Plotnane:"),
        "missing_flags":        replace_once(b"Flags: complex\n", b""),
        "marker":               replace_once(b"Binary:", b"Binarz:"),
        "variable_index":       replace_once(b"\t2\tv(outn)", b"\t3\tv(outn)"),
        "nan_value":            nan_at_value(3 * 100 + 1),
    },
    "ascii": {
        "cut_mid_data":         cut_at(fraction=0.5),
        "cut_mid_number":       cut_last_lines(1, 12),
        "cut_last_value":       cut_last_lines(1, 0),
        "variable_count":       replace_once(b"No. Variables: 3", b"No. Variables: 2"),
        "point_count_up":       replace_once(b"No. Points: 5008", b"No. Points: 5009"),
        "point_count_down":     replace_once(b"No. Points: 5008", b"No. Points: 5007"),
        "flags":                replace_once(b"Flags: complex", b"Flags: compIex"),
        "unknown_line":         replace_once(b"No. Variables:", b"No. Variabels:"),
        "marker":               replace_once(b"Values:", b"Va1ues:"),
        "number":               replace_once(b"e-01\n", b"e-O1\n"),
        "number_underscore":    replace_once(b"e-01\n", b"e-0_1\n"),
        "complex_part":         replace_once(b",-6.2", b";-6.2"),
        "point_index":          replace_once(b"\n 17\t", b"\n 71\t"),
        "nan_value":            replace_once(b"\t9.000000000000000e-01\n", b"\tnan\n"),
    },
}


@pytest.mark.parametrize("kind, damage", [(kind, damage) for kind in DAMAGE
                                          for damage in DAMAGE[kind]])
def test_damaged_raw_file_raises(raw_files, tmp_path, kind, damage):
    path = damaged_copy(raw_files[kind], tmp_path, f"{damage}.raw", DAMAGE[kind][damage])
    with pytest.raises(RawFileError):
        read_raw(path)
    with pytest.raises(RawFileError):
        vectors(path, ["time", "v(outp)"], plot="Transient")


# ------------------------------------------------------------------------------
# Window mean
# ------------------------------------------------------------------------------

def test_window_mean_is_trapezoidal_from_the_window_start():
    time = np.array([0.0, 1.0, 3.0, 4.0])
    signal = np.array([10.0, 0.0, 2.0, 2.0])
    # From t = 0.5 (signal 5) to 4: areas 1.25, 2 and 2 over 3.5
    assert window_mean(time, signal, 3.5) == pytest.approx(5.25 / 3.5, rel=1e-12)
    assert window_mean(time, signal, 1.0) == pytest.approx(2.0, rel=1e-12)
    with pytest.raises(ValueError, match="longer than the record"):
        window_mean(time, signal, 5.0)
