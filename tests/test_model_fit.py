"""Tests of the model's parameter fit."""

import numpy as np
import pytest

from measure import MeasurementError
from model import fit

TEMPERATURES = np.arange(-40.0, 106.0, 5.0)


def test_polynomial_recovers_a_cubic_about_27_c():
    offset = TEMPERATURES - 27
    value = 0.375 - 0.73e-3 * offset + 2e-7 * offset**2 - 3e-10 * offset**3
    coefficients = fit.polynomial(TEMPERATURES, value, 3)
    assert coefficients == pytest.approx([0.375, -0.73e-3, 2e-7, -3e-10], rel=1e-6)
    assert fit.evaluate(coefficients, 27.0) == pytest.approx(0.375, rel=1e-12)
    assert fit.evaluate(coefficients, 105.0) == pytest.approx(value[-1], rel=1e-12)


@pytest.mark.parametrize("temperature, value, order", [
    (TEMPERATURES, np.full(TEMPERATURES.size, np.nan), 2),
    (TEMPERATURES, np.ones(TEMPERATURES.size - 1), 2),
    (TEMPERATURES[:3], np.ones(3), 3),
    (TEMPERATURES, ["a"] * TEMPERATURES.size, 1),
])
def test_polynomial_rejects_bad_input(temperature, value, order):
    with pytest.raises(MeasurementError):
        fit.polynomial(temperature, value, order)


def test_slope_sign_and_size():
    assert fit.slope([3.3, 3.5], [1.1950, 1.1957]) == pytest.approx(3.5e-3, rel=1e-9)
    assert fit.slope([3.5, 3.3], [1.1957, 1.1950]) == pytest.approx(3.5e-3, rel=1e-9)
    assert fit.slope([0.0, 5e-3], [1.1993, 1.1954]) == pytest.approx(-0.78, rel=1e-9)


@pytest.mark.parametrize("x, y", [([1.0, 1.0], [0.0, 1.0]), ([1.0], [1.0]), ([1.0, 2.0], [0.0, np.inf])])
def test_slope_rejects_bad_input(x, y):
    with pytest.raises(MeasurementError):
        fit.slope(x, y)


def test_divider_tells_r2_from_r1():
    r2, r1 = fit.divider(1.2, 0.4, 4e-6)
    assert r2 == pytest.approx(200e3, rel=1e-12)
    assert r1 == pytest.approx(100e3, rel=1e-12)


@pytest.mark.parametrize("top, tap, current", [(1.2, 0.4, 0.0), (1.2, 0.4, -4e-6), (1.2, 1.3, 4e-6),
                                               (1.2, 0.0, 4e-6), (1.2, float("nan"), 4e-6), (1.2, "x", 4e-6)])
def test_divider_rejects_a_dead_ladder(top, tap, current):
    with pytest.raises(MeasurementError):
        fit.divider(top, tap, current)


def test_implied_offset_sign_and_scale():
    # 2 (0.375 + offset) + 0.45 = 1.199 gives an offset of -0.5 mV
    assert fit.implied_offset(1.199, 2.0, 0.375, 0.45) == pytest.approx(-0.5e-3, abs=1e-12)
    assert fit.implied_offset(1.201, 2.0, 0.375, 0.45) == pytest.approx(+0.5e-3, abs=1e-12)
    assert fit.implied_offset(1.201, 4.0, 0.1875, 0.45) == pytest.approx(0.25e-3, abs=1e-12)


@pytest.mark.parametrize("arguments", [(1.2, 0.5, 0.375, 0.45), (float("nan"), 2.0, 0.375, 0.45), (1.2, 2.0, None, 0.45)])
def test_implied_offset_rejects_bad_input(arguments):
    with pytest.raises(MeasurementError):
        fit.implied_offset(*arguments)


LOOP = dict(rout=0.5, ropen=67.0, fout=50e3, cout=200e-12, feedback=0.12)
SUPPLY = dict(ripple=0.03, fpsrr=75e3, feedthrough=0.44)
FREQUENCY = np.logspace(1, 7, 61)


def test_loop_gain_of_known_resistances():
    assert fit.loop_gain(0.5, 100.0, 0.0) == pytest.approx(199.0, rel=1e-12)
    assert fit.loop_gain(0.5, 100.0, 0.5) == pytest.approx(399.0, rel=1e-12)


def test_output_impedance_from_rout_to_the_capacitor():
    low, high = fit.output_impedance([1e-3, 1e9], **LOOP)
    assert abs(low) == pytest.approx(0.5, rel=1e-6)
    # far above every pole the 200 pF alone is left
    assert abs(high) == pytest.approx(1 / (2 * np.pi * 1e9 * 200e-12), rel=0.01)


def test_ripple_response_holds_the_dc_line():
    set_point = fit.set_point_slope(3.35e-3, LOOP["feedback"])
    response = fit.ripple_response([1e-3], **LOOP, set_point=set_point, **SUPPLY)
    assert abs(response[0]) == pytest.approx(3.35e-3, rel=1e-6)


def test_fits_recover_their_own_curves():
    impedance = fit.output_impedance(FREQUENCY, **LOOP)
    ropen, fout, worst = fit.fit_impedance(FREQUENCY, impedance, LOOP["cout"], LOOP["feedback"])
    assert ropen == pytest.approx(LOOP["ropen"], rel=1e-3)
    assert fout == pytest.approx(LOOP["fout"], rel=1e-3)
    assert worst < 0.01

    set_point = fit.set_point_slope(2.45e-3, LOOP["feedback"])
    ripple = fit.ripple_response(FREQUENCY, **LOOP, set_point=set_point, **SUPPLY)
    share, fpsrr, feedthrough, worst = fit.fit_ripple(FREQUENCY, ripple, LOOP["rout"], LOOP["ropen"], LOOP["fout"],
                                                      LOOP["cout"], LOOP["feedback"])
    assert share == pytest.approx(SUPPLY["ripple"], rel=1e-3)
    assert fpsrr == pytest.approx(SUPPLY["fpsrr"], rel=1e-3)
    assert feedthrough == pytest.approx(SUPPLY["feedthrough"], rel=1e-3)
    assert worst < 0.01


@pytest.mark.parametrize("frequency, curve", [
    ([10.0, 100.0, 1e3], [0.5, float("nan"), 0.6]),
    ([10.0, 100.0, 1e3], [0.5, 0.6]),
    ([10.0, 100.0, 1e3], [0.0, 0.6, 0.7]),
    ([1e3, 100.0, 10.0], [0.5, 0.6, 0.7]),
])
def test_fits_reject_bad_curves(frequency, curve):
    with pytest.raises(MeasurementError):
        fit.fit_impedance(frequency, curve, 200e-12, 0.12)
    with pytest.raises(MeasurementError):
        fit.fit_ripple(frequency, curve, 0.5, 67.0, 50e3, 200e-12, 0.12)


def test_largest_difference_in_either_direction():
    transistors = [1.1968, 1.1967, 1.1971]
    assert fit.largest_difference(transistors, [1.1970, 1.1967, 1.1962]) == pytest.approx(0.9e-3, rel=1e-9)
    assert fit.largest_difference(transistors, [1.1950, 1.1967, 1.1972]) == pytest.approx(1.8e-3, rel=1e-9)


@pytest.mark.parametrize("other", [[1.2, 1.2], [1.2, float("nan"), 1.2], [], ["garbled", 1.2, 1.2]])
def test_largest_difference_rejects_bad_input(other):
    with pytest.raises(MeasurementError):
        fit.largest_difference([1.2, 1.2, 1.2], other)


def test_load_exponent_of_a_square_law():
    # gm as the square root of the current, with 65 uA of bleed
    resistances = [67.0 * np.sqrt(5.065e-3 / current) for current in (5.065e-3, 0.165e-3)]
    assert fit.load_exponent([5e-3, 0.1e-3], resistances, 65e-6) == pytest.approx(-0.5, rel=1e-9)
    assert fit.at_load(0.1e-3, 67.0, 5e-3, -0.5, 65e-6) == pytest.approx(resistances[1], rel=1e-9)
    assert fit.at_load(5e-3, 67.0, 5e-3, -0.5, 65e-6) == pytest.approx(67.0, rel=1e-12)


@pytest.mark.parametrize("loads, values, bleed", [
    ([5e-3, 5e-3], [67.0, 400.0], 65e-6),
    ([5e-3], [67.0], 65e-6),
    ([5e-3, 0.1e-3], [67.0, 0.0], 65e-6),
    ([5e-3, 0.1e-3], [67.0, float("nan")], 65e-6),
    ([5e-3, 0.1e-3], [67.0, 400.0], 0.0),
    ([5e-3, 0.1e-3], ["garbled", 400.0], 65e-6),
])
def test_load_exponent_rejects_bad_input(loads, values, bleed):
    with pytest.raises(MeasurementError):
        fit.load_exponent(loads, values, bleed)


def test_kept_bandwidth_holds_gain_times_pole():
    fout = fit.kept_bandwidth(5e3, 2.4, 0.5, 400.0, 0.0)
    assert fit.loop_gain(0.5, 400.0, 0.0) * fout == pytest.approx(fit.loop_gain(2.4, 400.0, 0.0) * 5e3, rel=1e-12)
    assert fit.kept_bandwidth(5e3, 0.5, 0.5, 400.0, 0.0) == pytest.approx(5e3, rel=1e-12)


@pytest.mark.parametrize("arguments", [(5e3, 2.4, 0.5, 1.0, 0.0), (float("nan"), 2.4, 0.5, 400.0, 0.0),
                                       (5e3, None, 0.5, 400.0, 0.0), (-5e3, 2.4, 0.5, 400.0, 0.0)])
def test_kept_bandwidth_rejects_bad_input(arguments):
    with pytest.raises(MeasurementError):
        fit.kept_bandwidth(*arguments)


def test_ripple_fit_at_two_loads_recovers_each_share():
    light = dict(LOOP, ropen=400.0, fout=1.3e3)
    curves = []
    for loop, share in ((LOOP, 0.03), (light, 0.012)):
        set_point = fit.set_point_slope(2.45e-3, loop["feedback"])
        curve = fit.ripple_response(FREQUENCY, **loop, set_point=set_point, ripple=share, fpsrr=SUPPLY["fpsrr"],
                                    feedthrough=SUPPLY["feedthrough"])
        curves.append((curve, loop["rout"], loop["ropen"], loop["fout"]))
    shares, fpsrr, feedthrough, worst = fit.fit_ripple_at_loads(FREQUENCY, curves, LOOP["cout"], LOOP["feedback"])
    assert shares == pytest.approx([0.03, 0.012], rel=1e-3)
    assert fpsrr == pytest.approx(SUPPLY["fpsrr"], rel=1e-3)
    assert feedthrough == pytest.approx(SUPPLY["feedthrough"], rel=1e-3)
    assert max(worst) < 0.01


def test_ripple_fit_at_loads_rejects_bad_input():
    with pytest.raises(MeasurementError):
        fit.fit_ripple_at_loads(FREQUENCY, [], 200e-12, 0.12)
    curve = np.full(FREQUENCY.size, 3e-3 + 0j)
    with pytest.raises(MeasurementError):
        fit.fit_ripple_at_loads(FREQUENCY, [(curve, 0.5, 67.0, 50e3), (curve[:-1], 0.5, 400.0, 1.3e3)], 200e-12, 0.12)
    with pytest.raises(MeasurementError):
        fit.fit_ripple_at_loads(FREQUENCY, [(curve, 0.5, float("nan"), 50e3)], 200e-12, 0.12)
