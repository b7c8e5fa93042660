# ==============================================================================
# measure.py    Frequency and amplitude from ngspice raw files
# ==============================================================================

import math
import re
from collections.abc import Mapping
from dataclasses import dataclass
from pathlib import Path

import numpy as np


class RawFileError(ValueError):
    pass


class MeasureError(ValueError):
    pass


@dataclass(frozen=True)
class Plot:
    title:   str
    name:    str
    flags:   tuple[str, ...]
    vectors: dict[str, np.ndarray]


# ------------------------------------------------------------------------------
# Raw file header
# ------------------------------------------------------------------------------

SINGLE_HEADER_KEYS   = ("title", "date", "plotname", "flags", "no. variables",
                        "no. points", "dimensions")
REPEATED_HEADER_KEYS = ("command", "option")
REQUIRED_HEADER_KEYS = ("title", "plotname", "flags", "no. variables",
                        "no. points")
DATA_MARKERS         = ("values", "binary")
DATA_FLAGS           = ("real", "complex")
PADDING_FLAGS        = ("padded", "unpadded")

# Python's float() also takes underscores and words such as "infinity", so
# ASCII numbers are matched against this pattern first.
NUMBER = re.compile(r"[+-]?(?:\d+\.?\d*|\.\d+)(?:[eE][+-]?\d+)?|[+-]?(?:nan|inf)",
                    re.IGNORECASE)
BLANK  = re.compile(rb"\s*")
COUNT  = re.compile(r"[0-9]+")


@dataclass(frozen=True)
class _Header:
    fields:      dict[str, str]
    names:       list[str]
    data_format: str
    flags:       tuple[str, ...]
    points:      int

    @property
    def is_complex(self) -> bool:
        return "complex" in self.flags

    @property
    def variables(self) -> int:
        return len(self.names)


def _count(text: str, label: str) -> int:
    if not COUNT.fullmatch(text) or int(text) < 1:
        raise RawFileError(f"{label} is not a positive count: '{text}'")
    return int(text)


def _skip_blank(data: bytes, position: int) -> int:
    return BLANK.match(data, position).end()


def _next_line(data: bytes, position: int, what: str) -> tuple[str, int]:
    end = data.find(b"\n", position)
    if end < 0:
        raise RawFileError(f"file ends inside the {what}")
    try:
        line = data[position:end].decode("utf-8")
    except UnicodeDecodeError as error:
        raise RawFileError(f"unreadable bytes in the {what}") from error
    return line.rstrip("\r"), end + 1


def _read_header(data: bytes, position: int) -> tuple[_Header, int]:
    fields: dict[str, str] = {}
    names: list[str] = []
    in_variables = False
    while True:
        line, position = _next_line(data, position, "header")

        # Variable lines
        if in_variables and line[:1].isspace():
            names.append(_variable_name(line, len(names)))
            continue
        in_variables = False

        key, colon, value = line.partition(":")
        key, value = key.strip().lower(), value.strip()
        if not colon:
            raise RawFileError(f"unknown header line '{line}'")
        if key in DATA_MARKERS:
            return _checked_header(fields, names, key, value), position
        if key == "variables":
            if value or names or "no. variables" not in fields:
                raise RawFileError(f"misplaced header line '{line}'")
            in_variables = True
        elif key in SINGLE_HEADER_KEYS:
            if key in fields:
                raise RawFileError(f"repeated header line '{line}'")
            fields[key] = value
        elif key not in REPEATED_HEADER_KEYS:
            raise RawFileError(f"unknown header line '{line}'")


def _variable_name(line: str, index: int) -> str:
    words = line.split()
    if len(words) < 3 or words[0] != str(index):
        raise RawFileError(f"bad variable line '{line.strip()}'")
    if any("=" not in word for word in words[3:]):
        raise RawFileError(f"bad variable line '{line.strip()}'")
    return words[1].lower()


def _checked_header(fields: dict[str, str], names: list[str], data_format: str,
                    marker_rest: str) -> _Header:
    missing = [key for key in REQUIRED_HEADER_KEYS if key not in fields]
    if missing:
        raise RawFileError(f"header lacks {', '.join(missing)}")
    if marker_rest:
        raise RawFileError(f"text after the {data_format} marker")

    # Flags
    flags = tuple(fields["flags"].lower().split())
    data_flags = [flag for flag in flags if flag in DATA_FLAGS]
    unknown = [flag for flag in flags if flag not in DATA_FLAGS + PADDING_FLAGS]
    if len(data_flags) != 1 or unknown:
        raise RawFileError(f"bad flags '{fields['flags']}'")

    # Counts
    points = _count(fields["no. points"], "No. Points")
    variables = _count(fields["no. variables"], "No. Variables")
    if len(names) != variables:
        raise RawFileError(f"{len(names)} variable lines but No. Variables is {variables}")
    if len(set(names)) != len(names):
        raise RawFileError("repeated variable name")
    return _Header(fields, names, data_format, flags, points)


# ------------------------------------------------------------------------------
# Raw file data
# ------------------------------------------------------------------------------

def _read_binary(data: bytes, position: int, header: _Header) -> tuple[np.ndarray, int]:
    parts = 2 if header.is_complex else 1
    count = header.points * header.variables * parts
    size = 8 * count
    if len(data) - position < size:
        raise RawFileError(f"binary data is truncated ({len(data) - position} "
                           f"of {size} bytes)")
    values = np.frombuffer(data, dtype="<f8", count=count, offset=position)
    values = values.reshape(header.points, header.variables, parts)
    if header.is_complex:
        values = values[..., 0] + 1j * values[..., 1]
    else:
        values = values[..., 0].copy()
    return values, position + size


def _read_ascii(data: bytes, position: int, header: _Header) -> tuple[np.ndarray, int]:
    dtype = complex if header.is_complex else float
    values = np.empty((header.points, header.variables), dtype=dtype)
    for point in range(header.points):
        line = ""
        while not line.strip():
            line, position = _next_line(data, position, f"values of point {point}")
        words = line.split()
        if len(words) != 2 or words[0] != str(point):
            raise RawFileError(f"bad first line of point {point}: '{line.strip()}'")
        values[point, 0] = _ascii_value(words[1], header.is_complex)
        for variable in range(1, header.variables):
            line, position = _next_line(data, position, f"values of point {point}")
            words = line.split()
            if len(words) != 1 or not line[:1].isspace():
                raise RawFileError(f"bad value line in point {point}: '{line.strip()}'")
            values[point, variable] = _ascii_value(words[0], header.is_complex)
    return values, position


def _ascii_value(text: str, is_complex: bool) -> float | complex:
    parts = text.split(",")
    if len(parts) != (2 if is_complex else 1):
        raise RawFileError(f"garbled number '{text}'")
    for part in parts:
        if not NUMBER.fullmatch(part):
            raise RawFileError(f"garbled number '{text}'")
    if is_complex:
        return complex(float(parts[0]), float(parts[1]))
    return float(parts[0])


# ------------------------------------------------------------------------------
# Raw file reader
# ------------------------------------------------------------------------------

def read_raw(path) -> list[Plot]:
    try:
        data = Path(path).read_bytes()
    except OSError as error:
        raise RawFileError(f"cannot read raw file {path}: {error}") from error

    plots = []
    position = _skip_blank(data, 0)
    while position < len(data):
        header, position = _read_header(data, position)
        if header.data_format == "binary":
            values, position = _read_binary(data, position, header)
        else:
            values, position = _read_ascii(data, position, header)
        position = _skip_blank(data, position)
        if not np.all(np.isfinite(values)):
            raise RawFileError(f"NaN or inf data in plot '{header.fields['plotname']}'")
        vectors = {name: values[:, column] for column, name in enumerate(header.names)}
        plots.append(Plot(header.fields["title"], header.fields["plotname"],
                          header.flags, vectors))

    if not plots:
        raise RawFileError(f"raw file {path} holds no plot")
    return plots


def vectors(path, names, plot=None) -> tuple[np.ndarray, ...]:
    if isinstance(names, str):
        raise TypeError("names must be a sequence of vector names")
    plots = read_raw(path)
    if plot is None:
        chosen = plots
    else:
        chosen = [each for each in plots if plot.lower() in each.name.lower()]
    if len(chosen) != 1:
        found = ", ".join(f"'{each.name}'" for each in plots)
        raise RawFileError(f"no single plot matching {plot!r} in {path} (plots {found})")

    found = chosen[0].vectors
    missing = [name for name in names if name.lower() not in found]
    if missing:
        raise RawFileError(f"vectors {', '.join(missing)} absent from plot "
                           f"'{chosen[0].name}' of {path}")
    return tuple(found[name.lower()] for name in names)


# ------------------------------------------------------------------------------
# Record checks
# ------------------------------------------------------------------------------

def _record(time, signal) -> tuple[np.ndarray, np.ndarray]:
    if np.iscomplexobj(time) or np.iscomplexobj(signal):
        raise MeasureError("time and signal must be real")
    time = np.asarray(time, dtype=float)
    signal = np.asarray(signal, dtype=float)
    if time.ndim != 1 or time.shape != signal.shape or time.size < 2:
        raise MeasureError("time and signal must be equal 1-D arrays of 2 or more samples")
    if not (np.all(np.isfinite(time)) and np.all(np.isfinite(signal))):
        raise MeasureError("record holds NaN or inf")
    if np.any(np.diff(time) <= 0):
        raise MeasureError("time axis is not increasing")
    return time, signal


def _windowed_record(time, signal, window) -> tuple[np.ndarray, np.ndarray]:
    time, signal = _record(time, signal)
    if not (math.isfinite(window) and window > 0):
        raise MeasureError(f"window {window} s is not a positive time")
    if window > time[-1] - time[0]:
        raise MeasureError(f"window {window:g} s is longer than the record "
                           f"({time[-1] - time[0]:g} s)")
    return time, signal


def window_mean(time, signal, window) -> float:
    """Time-weighted mean over the last window, trapezoidal from its interpolated start."""
    time, signal = _windowed_record(time, signal, window)
    start = time[-1] - window
    inside = time > start
    times = np.concatenate(([start], time[inside]))
    values = np.concatenate(([np.interp(start, time, signal)], signal[inside]))
    return float(np.trapezoid(values, times) / window)


# ------------------------------------------------------------------------------
# Zero crossings
# ------------------------------------------------------------------------------
# A sample of exactly zero counts as positive, so a crossing lies between a
# negative sample and a non-negative one and is never counted twice.

def _crossing_times(time: np.ndarray, signal: np.ndarray, index: np.ndarray) -> np.ndarray:
    fraction = signal[index] / (signal[index] - signal[index + 1])
    return time[index] + fraction * (time[index + 1] - time[index])


def _rising_index(signal: np.ndarray) -> np.ndarray:
    positive = signal >= 0
    return np.flatnonzero(~positive[:-1] & positive[1:])


def rising_crossings(time, signal) -> np.ndarray:
    time, signal = _record(time, signal)
    return _crossing_times(time, signal, _rising_index(signal))


def _window_cycles(time, signal, window) -> tuple[np.ndarray, np.ndarray]:
    index = _rising_index(signal)
    crossings = _crossing_times(time, signal, index)
    inside = crossings >= time[-1] - window
    if np.count_nonzero(inside) < 3:
        raise MeasureError(f"{np.count_nonzero(inside)} rising crossings in the "
                           f"last {window:g} s, 3 needed")
    return crossings[inside], index[inside]


# ------------------------------------------------------------------------------
# Steady-state figures
# ------------------------------------------------------------------------------

def frequency(time, signal, window=8e-9) -> float:
    time, signal = _windowed_record(time, signal, window)
    crossings, _ = _window_cycles(time, signal, window)
    return float((crossings.size - 1) / (crossings[-1] - crossings[0]))


def amplitude(time, signal, window=8e-9) -> float:
    time, signal = _windowed_record(time, signal, window)
    _, index = _window_cycles(time, signal, window)
    half_swings = []
    for first, last in zip(index[:-1] + 1, index[1:] + 1):
        cycle = signal[first:last]
        half_swings.append((cycle.max() - cycle.min()) / 2)
    return float(np.mean(half_swings))


def largest_swing(time, signal, window=8e-9) -> float:
    time, signal = _windowed_record(time, signal, window)
    inside = time >= time[-1] - window
    return float(np.max(np.abs(signal[inside])))


# ------------------------------------------------------------------------------
# Start-up
# ------------------------------------------------------------------------------

def startup_time(time, signal, start, threshold) -> float:
    time, signal = _record(time, signal)
    if not (math.isfinite(start) and time[0] <= start < time[-1]):
        raise MeasureError(f"start {start} s lies outside the record")
    if not (math.isfinite(threshold) and threshold > 0):
        raise MeasureError(f"threshold {threshold} V is not a positive level")
    after = time >= start
    time, signal = time[after], signal[after]

    # Half-cycle peaks
    positive = signal >= 0
    index = np.flatnonzero(positive[:-1] != positive[1:])
    if index.size - 1 < 4:
        raise MeasureError(f"{max(index.size - 1, 0)} half-cycles after start, 4 needed")
    peaks = []
    peak_times = []
    for first, last in zip(index[:-1] + 1, index[1:] + 1):
        magnitude = np.abs(signal[first:last])
        peaks.append(magnitude.max())
        peak_times.append(time[first + np.argmax(magnitude)])
    reached = np.asarray(peaks) >= threshold

    # Final unbroken run
    if not np.any(reached):
        raise MeasureError(f"no half-cycle peak reaches {threshold:g} V")
    if not reached[-1]:
        raise MeasureError(f"last half-cycle peak {peaks[-1]:g} V is below {threshold:g} V")
    below = np.flatnonzero(~reached)
    first_of_run = below[-1] + 1 if below.size else 0
    return float(peak_times[first_of_run] - start)


# ------------------------------------------------------------------------------
# Reporting
# ------------------------------------------------------------------------------

def worst(values, sense) -> tuple:
    if sense not in ("min", "max"):
        raise ValueError(f"unknown sense {sense!r}, use 'min' or 'max'")
    items = list(values.items()) if isinstance(values, Mapping) else list(enumerate(values))
    if not items:
        raise ValueError("no values to choose the worst from")
    items = [(key, float(value)) for key, value in items]
    bad = [key for key, value in items if not math.isfinite(value)]
    if bad:
        raise ValueError(f"NaN or inf value at {bad}")
    choose = min if sense == "min" else max
    return choose(items, key=lambda item: item[1])


def figure(name, value) -> None:
    # The sign-off tool reads only word characters in a figure's name
    if not re.fullmatch(r"\w+", name or ""):
        raise ValueError(f"figure name {name!r} is empty or holds a character other than a letter, digit or '_'")
    value = float(value)
    if not math.isfinite(value):
        raise ValueError(f"figure {name} is {value}, not a finite number")
    print(f"{name} = {value:.6g}", flush=True)
