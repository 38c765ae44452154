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


def loop_gain(rout, ropen, feedback):
    """DC loop gain from the closed- and open-loop output resistances.

    feedback is the CTAT feed's positive loop, (1 + R2/R1) times its slope.
    """
    return ropen / (rout * (1.0 - feedback)) - 1.0


def output_impedance(frequency, rout, ropen, fout, cout, feedback):
    """Complex output impedance of the model's loop, whose amplifier has one pole at fout."""
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    loop = loop_gain(rout, ropen, feedback) / (1 + s / (2 * np.pi * fout))
    return ropen / ((1 + loop) * (1 - feedback) + s * ropen * cout)


def ripple_response(frequency, rout, ropen, fout, cout, feedback, set_point, ripple, fpsrr, feedthrough):
    """Complex VOUT/VDD of the model.

    The set point moves with VDD by set_point, and by ripple more above the
    PSRR pole fpsrr. The loop carries it to the output, and feedthrough is the
    share of VDD that reaches the output ahead of the loop, which the
    amplifier takes out below its pole.
    """
    s = 2j * np.pi * np.asarray(frequency, dtype=float)
    pole = s / (2 * np.pi * fout)
    loop = loop_gain(rout, ropen, feedback) / (1 + pole)
    high = s / (2 * np.pi * fpsrr)
    supply = set_point + ripple * high / (1 + high)
    return ((1 + loop) * supply + feedthrough * pole / (1 + pole)) / ((1 + loop) * (1 - feedback) + s * ropen * cout)


def set_point_slope(line, feedback):
    """The set point's change with VDD that gives the whole DC slope line."""
    return finite_number(line, "line") * (1 - finite_number(feedback, "feedback"))


def _best_fit(error, starts, low, high):
    """The least-squares result with the lowest cost over several log-space starts."""
    best = None
    for start in starts:
        result = least_squares(error, np.log(start), bounds=(np.log(low), np.log(high)))
        if result.success and (best is None or result.cost < best.cost):
            best = result
    if best is None:
        raise MeasurementError("the fit did not converge from any start")
    return [float(value) for value in np.exp(best.x)], float(np.max(np.abs(best.fun)))


def fit_impedance(frequency, impedance, cout, feedback):
    """(ropen, fout, worst misfit in dB) of the model's loop fitted to an output impedance curve.

    The curve's own level at its lowest frequency is the loop's rout.
    """
    frequency, impedance = waveform(frequency, impedance, "frequency", "impedance", complex_ok=True)
    rout = abs(impedance[0])
    if frequency[0] <= 0 or rout == 0:
        raise MeasurementError("the frequencies and the impedance must be positive")
    measured = 20 * np.log10(np.abs(impedance))

    def error(log_parameters):
        ropen, fout = np.exp(log_parameters)
        return 20 * np.log10(np.abs(output_impedance(frequency, rout, ropen, fout, cout, feedback))) - measured

    starts = [(ratio * rout, fout) for ratio in (10, 100, 1000) for fout in (1e3, 1e4, 1e5, 1e6)]
    (ropen, fout), worst = _best_fit(error, starts, [1.01 * rout, 1.0], [1e6 * rout, 1e9])
    return ropen, fout, worst


def fit_ripple(frequency, ripple_curve, rout, ropen, fout, cout, feedback):
    """(ripple, fpsrr, feedthrough, worst misfit in dB) fitted to a VOUT/VDD curve with the loop given.

    The set point's DC term makes the model's level at the lowest frequency
    that of the curve.
    """
    (ripple,), fpsrr, feedthrough, (worst,) = fit_ripple_at_loads(frequency, [(ripple_curve, rout, ropen, fout)], cout,
                                                                  feedback)
    return ripple, fpsrr, feedthrough, worst


def fit_ripple_at_loads(frequency, curves, cout, feedback):
    """([ripple of each load], fpsrr, feedthrough, [worst misfit of each load in dB]) fitted to VOUT/VDD curves together.

    curves holds (VOUT/VDD, rout, ropen, fout) for each load, with the loop
    at that load. The ripple share is fitted at each load and the PSRR pole
    and the feedthrough are shared. Each curve keeps its own level at the
    lowest frequency.
    """
    if not curves:
        raise MeasurementError("no ripple curves to fit")
    measured, loops = [], []
    for curve, rout, ropen, fout in curves:
        frequency, curve = waveform(frequency, curve, "frequency", "ripple", complex_ok=True)
        if frequency[0] <= 0 or np.any(curve == 0):
            raise MeasurementError("the frequencies and the ripple must be non-zero")
        measured.append(20 * np.log10(np.abs(curve)))
        loops.append((abs(curve[0]), *(finite_number(value, name) for value, name in
                                       ((rout, "rout"), (ropen, "ropen"), (fout, "fout")))))
    count = len(curves)

    def misses(log_parameters):
        *ripples, fpsrr, feedthrough = np.exp(log_parameters)
        result = []
        for curve_db, ripple, (level, rout, ropen, fout) in zip(measured, ripples, loops):
            set_point = set_point_slope(level, feedback)
            model = ripple_response(frequency, rout, ropen, fout, cout, feedback, set_point, ripple, fpsrr, feedthrough)
            result.append(20 * np.log10(np.abs(model)) - curve_db)
        return result

    starts = [(*[ripple] * count, fpsrr, feedthrough) for ripple in (0.01, 0.1) for fpsrr in (1e3, 1e4, 1e5)
              for feedthrough in (0.01, 0.3, 1.0)]
    best, _ = _best_fit(lambda values: np.concatenate(misses(values)), starts, [*[1e-5] * count, 1.0, 1e-4],
                        [*[10.0] * count, 1e9, 10.0])
    *ripples, fpsrr, feedthrough = best
    worst = [float(np.max(np.abs(miss))) for miss in misses(np.log(best))]
    return ripples, fpsrr, feedthrough, worst


def kept_bandwidth(fout, level, rout, ropen, feedback):
    """The loop pole that keeps the DC loop gain times fout when the loop's rout moves from level to rout.

    The loop is fitted at an impedance curve's own level at its lowest
    frequency, while the model's DC output resistance is rout.
    """
    fout, level, rout, ropen = (finite_number(value, name) for value, name in
                                ((fout, "fout"), (level, "level"), (rout, "rout"), (ropen, "ropen")))
    before, after = loop_gain(level, ropen, feedback), loop_gain(rout, ropen, feedback)
    if fout <= 0 or before <= 0 or after <= 0:
        raise MeasurementError(f"no loop gain: {before:g} at {level:g} ohm and {after:g} at {rout:g} ohm")
    return fout * before / after


def load_exponent(loads, values, bleed):
    """Exponent m of value = c (load + bleed)^m through two loads.

    The pass device carries the load and the bleed. Its open-loop output
    resistance goes as its current to about -1/2 in strong inversion and -1
    in weak inversion.
    """
    loads = finite_array(loads, "loads")
    values = finite_array(values, "values")
    bleed = finite_number(bleed, "bleed")
    if loads.size != 2 or values.size != 2:
        raise MeasurementError(f"a load exponent needs two loads, got {loads.size} and {values.size}")
    if bleed <= 0 or np.any(loads < 0) or np.any(values <= 0):
        raise MeasurementError("the loads, the values and the bleed must be positive")
    if loads[0] == loads[1]:
        raise MeasurementError("the two loads are the same")
    return float(np.log(values[1] / values[0]) / np.log((loads[1] + bleed) / (loads[0] + bleed)))


def at_load(load, value, value_load, exponent, bleed):
    """value, given at value_load, moved to another load by load_exponent's power law."""
    return value * ((np.asarray(load, dtype=float) + bleed) / (value_load + bleed)) ** exponent


def largest_difference(reference, other):
    """Largest |other - reference| of two equal-length records."""
    reference = finite_array(reference, "reference")
    other = finite_array(other, "other")
    if reference.size != other.size:
        raise MeasurementError(f"{reference.size} reference values against {other.size}")
    return float(np.max(np.abs(other - reference)))
