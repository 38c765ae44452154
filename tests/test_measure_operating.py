"""Operating-point checks of the benches."""

import pytest

from measure import MeasurementError
from measure.operating import regulated


def log(vout, current, wanted):
    return f"op_vout = {vout:.6e}\nop_iload = {current:.6e}\nop_iset = {wanted:.6e}\n"


def test_regulated_point_passes():
    print("checking a point 0.5 % from its power-up with the full load")
    assert regulated(log(1.206, 5e-3, 5e-3), 1.200) == pytest.approx((1.206, 5e-3))


def test_point_off_the_power_up_fails_both_ways():
    print("checking points 1.5 % above and below the power-up")
    for vout in (1.218, 1.182):
        with pytest.raises(MeasurementError, match="operating point"):
            regulated(log(vout, 5e-3, 5e-3), 1.200)


def test_dead_power_up_fails_even_when_the_point_matches():
    print("checking a dead output that the solve repeats")
    with pytest.raises(MeasurementError, match="power-up ends"):
        regulated(log(2e-3, 0.0, 5e-3), 2e-3)
    with pytest.raises(MeasurementError, match="power-up ends"):
        regulated(log(3.29, 5e-3, 5e-3), 3.29)


def test_load_fallen_away_fails():
    print("checking half the load current, and a reversed one")
    with pytest.raises(MeasurementError, match="load draws"):
        regulated(log(1.2, 2.5e-3, 5e-3), 1.2)
    with pytest.raises(MeasurementError, match="load draws"):
        regulated(log(1.2, -5e-3, 5e-3), 1.2)


def test_no_load_needs_no_current():
    print("checking a no-load point")
    assert regulated(log(1.2, 0.0, 0.0), 1.2)[1] == 0.0


def test_missing_or_garbled_lines_fail():
    print("checking a log without the load line, one with it twice, and one with text")
    with pytest.raises(MeasurementError, match="op_iload 0 times"):
        regulated("op_vout = 1.2\nop_iset = 0\n", 1.2)
    with pytest.raises(MeasurementError, match="op_vout 2 times"):
        regulated(log(1.2, 0, 0) + "op_vout = 1.2\n", 1.2)
    with pytest.raises(MeasurementError, match="not a number"):
        regulated("op_vout = high\nop_iload = 0\nop_iset = 0\n", 1.2)


def test_lowest_code_at_the_fast_corner_regulates():
    print("checking code 0 at ff_hot, which regulates near 1.00 V")
    assert regulated(log(1.0011, 5e-3, 5e-3), 1.0011)[0] == pytest.approx(1.0011)
