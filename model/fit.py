"""Parameter fit of the cuneo_rail model."""

import numpy as np
from scipy.optimize import least_squares

from measure import MeasurementError
from measure._checks import finite_array, finite_number, waveform

REFERENCE_TEMPERATURE = 27.0


def polynomial(temperature, value, order):
    """Coefficients c0, c1, ... of value = sum c_k (T - 27)^k, by least squares."""
    temperature, value = waveform(temperature, value, "temperature", "value")
    if not 0 <= order < temperature.size:
        raise MeasurementError(f"order {order} needs more than {temperature.size} points")
    return [float(c) for c in np.polyfit(temperature - REFERENCE_TEMPERATURE, value, order)[::-1]]


def evaluate(coefficients, temperature):
    """The polynomial of polynomial() at the given temperatures."""
    offset = np.asarray(temperature, dtype=float) - REFERENCE_TEMPERATURE
    return sum(c * offset**k for k, c in enumerate(coefficients))


def slope(x, y):
    """(y1 - y0) / (x1 - x0) of two points."""
    x = finite_array(x, "x")
    y = finite_array(y, "y")
    if x.size != 2 or y.size != 2:
        raise MeasurementError(f"a slope needs two points, got {x.size} and {y.size}")
    if x[1] == x[0]:
        raise MeasurementError("the two points have the same x")
    return float((y[1] - y[0]) / (x[1] - x[0]))


def divider(top, tap, current):
    """(R2, R1) of a ladder from its top voltage, its tap voltage and its current."""
    top = finite_number(top, "top voltage")
    tap = finite_number(tap, "tap voltage")
    current = finite_number(current, "ladder current")
    if current <= 0 or not 0 < tap < top:
        raise MeasurementError(f"no divider: top {top:g} V, tap {tap:g} V, current {current:g} A")
    return (top - tap) / current, tap / current


def implied_offset(vout, gain, vctat, r2_iptat):
    """Amplifier input offset that makes (1 + R2/R1)(VCTAT + offset) + R2 IPTAT equal vout."""
    vout, gain, vctat, r2_iptat = (finite_number(value, name) for value, name in
                                   ((vout, "vout"), (gain, "gain"), (vctat, "VCTAT"), (r2_iptat, "R2 IPTAT")))
    if gain < 1:
        raise MeasurementError(f"1 + R2/R1 must be at least 1, got {gain:g}")
    return (vout - r2_iptat) / gain - vctat


def loop_gain(rout, fout, cout, feedback):
    """DC loop gain from the closed-loop output resistance and the open-loop output pole."""
    open_loop = 1.0 / (2 * np.pi * fout * cout)
    return open_loop / (rout * (1.0 - feedback)) - 1.0


def ripple_response(frequency, rout, fout, fpsrr, ripple, line, cout, feedback):
    """Complex VOUT/VDD of the model's loop.

    The loop amplifier has one pole (fpsrr), the open-loop output its pole
    (fout) with the output capacitor, ripple is the supply's share passed by
    the pass device, and the set point moves with the supply so that the DC
    slope is line. feedback is the CTAT feed's positive loop, gain * feed_slope.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    dc_gain = loop_gain(rout, fout, cout, feedback)
    set_point = set_point_slope(rout, fout, ripple, line, cout, feedback)
    loop = dc_gain / (1 + s / (2 * np.pi * fpsrr))
    return ((1 + loop) * set_point + ripple) / ((1 + loop) * (1 - feedback) + s / (2 * np.pi * fout))


def set_point_slope(rout, fout, ripple, line, cout, feedback):
    """The set point's change with VDD that gives the whole DC slope line."""
    return line * (1 - feedback) - ripple / (1 + loop_gain(rout, fout, cout, feedback))


def fit_ripple(frequency, ripple_db, rout, line, cout, feedback):
    """(fout, fpsrr, ripple, worst misfit in dB) that fit the model's VOUT/VDD to a curve in dB.

    Several starting points are tried, because a start far from the loop's
    pole leaves the search on a flat plateau.
    """
    frequency, ripple_db = waveform(frequency, ripple_db, "frequency", "ripple")
    rout = finite_number(rout, "rout")
    if rout <= 0 or frequency[0] <= 0:
        raise MeasurementError("rout and the frequencies must be positive")

    def error(log_parameters):
        fout, fpsrr, ripple = np.exp(log_parameters)
        model = ripple_response(frequency, rout, fout, fpsrr, ripple, line, cout, feedback)
        return 20 * np.log10(np.abs(model)) - ripple_db

    # Only an open-loop output resistance above the closed-loop one gives a loop.
    highest_fout = 1.0 / (2 * np.pi * cout * rout * (1 - feedback))
    bounds = (np.log([1e3, 1.0, 1e-3]), np.log([0.99 * highest_fout, 1e9, 10.0]))
    best = None
    for fout in (1e5, 1e6, 1e7):
        for fpsrr in (1e1, 1e2, 1e3, 1e4):
            start = np.log([min(fout, 0.5 * highest_fout), fpsrr, 0.1])
            result = least_squares(error, start, bounds=bounds)
            if result.success and (best is None or result.cost < best.cost):
                best = result
    if best is None:
        raise MeasurementError("the ripple fit did not converge from any start")
    fout, fpsrr, ripple = (float(value) for value in np.exp(best.x))
    return fout, fpsrr, ripple, float(np.max(np.abs(best.fun)))


def largest_difference(reference, other):
    """Largest |other - reference| of two equal-length records."""
    reference = finite_array(reference, "reference")
    other = finite_array(other, "other")
    if reference.size != other.size:
        raise MeasurementError(f"{reference.size} reference values against {other.size}")
    return float(np.max(np.abs(other - reference)))
