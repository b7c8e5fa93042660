# ==============================================================================
# model_fit.py    Parameters of the Verilog-A model from block runs
# ==============================================================================

import math
import re
from pathlib import Path

import numpy as np

CODES       = 16
FINE_CENTRE = 0.6
TRIM_CODES  = 8
MODEL_CARD  = "dahlo_vco_va"
MODEL_TYPE  = "dahlo_vco_model"


CODE_TERMS  = 3


class FitError(ValueError):
    pass


def _finite(values, what) -> np.ndarray:
    array = np.asarray(values, dtype=float)
    if array.size == 0 or not np.all(np.isfinite(array)):
        raise FitError(f"{what} holds no value or a value that is not finite")
    return array


# ------------------------------------------------------------------------------
# Characterisation log
# ------------------------------------------------------------------------------

# ngspice quotes an echo that holds a vector
CHAR_LINE = re.compile(r'^"?char (\w+) (\w+) ([^"\n]+)"?$', re.MULTILINE)


def read_characterisation(text) -> dict[tuple[str, str], np.ndarray]:
    found = {}
    for group, name, values in CHAR_LINE.findall(text):
        try:
            found[group, name] = np.array([float(value) for value in values.split()])
        except ValueError:
            raise FitError(f"unreadable characterisation line: {group} {name} {values}") from None
    if not found:
        raise FitError("the characterisation printed no figure")
    return found


def one(table, group, name) -> float:
    if (group, name) not in table:
        raise FitError(f"the characterisation lacks {group} {name}")
    values = table[group, name]
    if values.size != 1 or not math.isfinite(values[0]):
        raise FitError(f"{group} {name} is not one finite value")
    return float(values[0])


# ------------------------------------------------------------------------------
# Varactor bias
# ------------------------------------------------------------------------------

def bias_law(vvar, conductance, fine_centre) -> dict[str, float]:
    """Ladder segments and unit currents from VVAR and the node's conductance at every code."""
    vvar = _finite(vvar, "vvar")
    conductance = _finite(conductance, "conductance")
    if vvar.shape != (CODES,) or conductance.shape != (CODES,):
        raise FitError(f"the bias law needs {CODES} codes")
    if np.any(conductance <= 0):
        raise FitError("a code has no positive conductance on vvar")
    resistance = 1 / conductance
    current = conductance * vvar - fine_centre
    parameters = {"r_base": resistance[-1], "i_base": current[0]}
    for unit in range(1, CODES):
        parameters[f"r_seg{unit}"] = resistance[unit - 1] - resistance[unit]
        parameters[f"i_unit{unit}"] = current[unit] - current[unit - 1]
    return parameters


def fine_law(vfine, vvar, current, fine_centre) -> dict[str, float]:
    """Fine current about 0.6 V, a cubic whose terms also grow with VVAR, exact at 0.6 V."""
    vfine = _finite(vfine, "vfine")
    vvar = _finite(vvar, "vvar")
    current = _finite(current, "fine current")
    if not (vfine.shape == vvar.shape == current.shape) or vfine.size < 6:
        raise FitError("the fine law needs at least 6 points of vfine, vvar and current")
    offset = vfine - FINE_CENTRE
    powers = np.column_stack([offset, offset**2, offset**3])
    matrix = np.column_stack([powers, powers * vvar[:, None]])
    solution = np.linalg.lstsq(matrix, current - fine_centre, rcond=None)[0]
    names = ("fine_1", "fine_2", "fine_3", "fine_v1", "fine_v2", "fine_v3")
    return {"fine_0": fine_centre} | {name: float(value) for name, value in zip(names, solution)}


def fine_value(parameters, vfine, vvar) -> np.ndarray:
    offset = np.asarray(vfine, dtype=float) - FINE_CENTRE
    vvar = np.asarray(vvar, dtype=float)
    return (parameters["fine_0"]
            + offset * (parameters["fine_1"] + offset * (parameters["fine_2"] + offset * parameters["fine_3"]))
            + vvar * offset * (parameters["fine_v1"] + offset * (parameters["fine_v2"]
                                                                 + offset * parameters["fine_v3"])))


def trim_law(scale) -> dict[str, float]:
    """Mirror units of the trim from the array's scale at trim codes 0 to 7, 1 at trim 4."""
    scale = _finite(scale, "trim scale")
    if scale.shape != (TRIM_CODES,):
        raise FitError(f"the trim law needs {TRIM_CODES} trim codes")
    # s(t) (B + 4) = B + b0 w0 + b1 w1 + 4 b2, with bit 2 fixed at 4 units
    rows, targets = [], []
    for code, value in enumerate(scale):
        bits = [(code >> bit) & 1 for bit in range(3)]
        rows.append([value - 1, -bits[0], -bits[1]])
        targets.append(4 * bits[2] - 4 * value)
    base, bit0, bit1 = np.linalg.lstsq(np.array(rows), np.array(targets), rcond=None)[0]
    if not base > 0:
        raise FitError(f"trim law gives a base of {base:g} units")
    return {"trim_base": base, "trim_bit0": bit0, "trim_bit1": bit1, "trim_bit2": 4.0}


def trim_value(parameters, code) -> float:
    bits = [(code >> bit) & 1 for bit in range(3)]
    units = parameters["trim_base"] + sum(parameters[f"trim_bit{bit}"] * bits[bit] for bit in range(3))
    return units / (parameters["trim_base"] + parameters["trim_bit2"])


def line_law(x, y, names) -> dict[str, float]:
    x = _finite(x, "abscissa")
    y = _finite(y, "ordinate")
    if x.shape != y.shape or x.size < 2:
        raise FitError("a line needs at least 2 points")
    slope, intercept = np.polyfit(x, y, 1)
    return {names[0]: intercept, names[1]: slope}


# ------------------------------------------------------------------------------
# Tank
# ------------------------------------------------------------------------------

def side_capacitance(frequency, network_susceptance) -> np.ndarray:
    """Capacitance a side that resonates with the tank network at each frequency."""
    frequency = _finite(frequency, "frequency")
    network_susceptance = _finite(network_susceptance, "network susceptance")
    capacitance = -network_susceptance / (2 * math.pi * frequency)
    if np.any(capacitance <= 0):
        raise FitError("the tank network leaves no positive capacitance to resonate")
    return capacitance


def tank_law(u, capacitance, degree=4, distances=None) -> dict[str, float]:
    """Polynomial of the side capacitance in u, the tank level less vvar, and a term in the band code.

    The code's term is a quadratic in u times the code's distance from the
    code whose own vvar lies at that level at fine input 0.6 V. It needs
    points that hold three levels at a second code each; without distances
    it is zero."""
    u = _finite(u, "u")
    capacitance = _finite(capacitance, "tank capacitance")
    if u.shape != capacitance.shape:
        raise FitError("u and capacitance differ in length")
    terms = 0 if distances is None else CODE_TERMS
    degree = min(degree, u.size - 2 - terms)
    if degree < 1:
        raise FitError("the tank law needs at least 3 points")
    centre = float(np.mean(u))
    offset = u - centre
    matrix = np.vander(offset, degree + 1, increasing=True)
    if distances is not None:
        distances = _finite(distances, "code distances")
        if distances.shape != u.shape:
            raise FitError("u and the code distances differ in length")
        matrix = np.column_stack([matrix] + [distances * offset**power for power in range(CODE_TERMS)])
    coefficients = np.linalg.lstsq(matrix, capacitance, rcond=None)[0]
    parameters = {"u_centre": centre}
    for power in range(5):
        parameters[f"c_tank_{power}"] = float(coefficients[power]) if power <= degree else 0.0
    for power in range(CODE_TERMS):
        parameters[f"c_code_{power}"] = float(coefficients[degree + 1 + power]) if distances is not None else 0.0
    return parameters


def tank_value(parameters, u, distances=None) -> np.ndarray:
    offset = np.asarray(u, dtype=float) - parameters["u_centre"]
    value = sum(parameters[f"c_tank_{power}"] * offset**power for power in range(5))
    if distances is not None:
        value = value + np.asarray(distances, dtype=float) * sum(parameters.get(f"c_code_{power}", 0.0) * offset**power
                                                                 for power in range(CODE_TERMS))
    return value


def path_law(vvar) -> dict[str, float]:
    """The band code whose vvar at fine input 0.6 V lies at each level, a cubic in vvar."""
    vvar = _finite(vvar, "vvar")
    if vvar.size < 5 or np.any(np.diff(vvar) <= 0):
        raise FitError("the path needs vvar rising over at least 5 codes")
    centre = float(np.mean(vvar))
    coefficients = np.polynomial.polynomial.polyfit(vvar - centre, np.arange(vvar.size, dtype=float), 3)
    return {"path_centre": centre} | {f"path_{power}": float(coefficients[power]) for power in range(4)}


def path_value(parameters, vvar) -> np.ndarray:
    offset = np.asarray(vvar, dtype=float) - parameters["path_centre"]
    return sum(parameters[f"path_{power}"] * offset**power for power in range(4))


def _window_mean(time, values, start) -> float:
    inside = time >= start
    if np.count_nonzero(inside) < 3:
        raise FitError("the window holds fewer than 3 time points")
    time, values = time[inside], values[inside]
    return float(np.trapezoid(values, time) / (time[-1] - time[0]))


def _held_charge(time, current, vd, window):
    time = _finite(time, "time")
    current = _finite(current, "held current")
    vd = _finite(vd, "tank swing")
    if not (time.shape == current.shape == vd.shape) or time.size < 3:
        raise FitError("time, held current and swing differ in length")
    if not 0 < window < time[-1] - time[0]:
        raise FitError(f"a window of {window:g} s does not fit the run")
    # Charge above the operating point's current
    excess = current - current[0]
    charge = np.concatenate([[0.0], np.cumsum(0.5 * (excess[1:] + excess[:-1]) * np.diff(time))])
    return time, charge, vd**2, time[-1] - window


def swing_charge(time, current, vd, window) -> float:
    """Charge given to a held vvar per unit of mean vd^2, over the last window."""
    time, charge, square, start = _held_charge(time, current, vd, window)
    mean_square = _window_mean(time, square, start)
    if not mean_square > 0:
        raise FitError("the tank did not swing in the window")
    return _window_mean(time, charge, start) / mean_square


def ripple_charge(time, current, vd, window, points=4001) -> float:
    """Charge given to a held vvar per unit of vd^2 within the cycle, over the last window."""
    time, charge, square, start = _held_charge(time, current, vd, window)
    grid = np.linspace(start, time[-1], points)
    square = np.interp(grid, time, square)
    if not np.ptp(square) > 0:
        raise FitError("the tank did not swing in the window")
    # Least squares on vd^2 beside an offset and a drift
    matrix = np.column_stack([square, np.ones(points), grid - grid.mean()])
    return float(np.linalg.lstsq(matrix, np.interp(grid, time, charge), rcond=None)[0][0])


def swing_law(u, coefficient, centre) -> dict[str, float]:
    """Quadratic of the swing charge coefficient in u, about the tank law's centre."""
    u = _finite(u, "u")
    coefficient = _finite(coefficient, "swing charge coefficient")
    if u.shape != coefficient.shape or u.size < 4:
        raise FitError("the swing law needs at least 4 points")
    coefficients = np.polynomial.polynomial.polyfit(u - centre, coefficient, 2)
    return {f"k_swing_{power}": float(coefficients[power]) for power in range(3)}


# ------------------------------------------------------------------------------
# Parameter file
# ------------------------------------------------------------------------------

def model_card(parameters, title) -> str:
    lines = [f"* {title}", f".model {MODEL_CARD} {MODEL_TYPE}"]
    for name in sorted(parameters):
        value = parameters[name]
        if not math.isfinite(value):
            raise FitError(f"parameter {name} is {value}")
        lines.append(f"+ {name:<14} = {value:.8g}")
    return "\n".join(lines) + "\n"


CARD_LINE = re.compile(r"^\+\s*(\w+)\s*=\s*(\S+)\s*$")


def read_card(path) -> dict[str, float]:
    text = Path(path).read_text()
    if f".model {MODEL_CARD} {MODEL_TYPE}" not in text:
        raise FitError(f"{path} holds no model card {MODEL_CARD}")
    parameters = {}
    for line in text.splitlines():
        if line.startswith("+"):
            found = CARD_LINE.match(line)
            if not found:
                raise FitError(f"{path}: unreadable line '{line}'")
            parameters[found[1]] = float(found[2])
    return parameters
