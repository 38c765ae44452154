"""Bench figures from the files that the decks write."""

import argparse
import os
import re
from pathlib import Path

import numpy as np

from measure import MeasurementError
from measure.loop import crossover, middlebrook_loop_gain
from measure.settling import overshoot_pct, settling_time, undershoot
from measure.wrdata import read_wrdata

# load step timing, as in benches/load_step.sp
STEP_UP = (20e-6, 62e-6)
STEP_DOWN = (62e-6, 110e-6)
FINAL_WINDOW = 2e-6

# start-up timing, as in benches/startup.sp: overshoot counts from the start
# of each rising ramp, settling from its end
RAMP = (5e-6, 15e-6)
RETURN = (160e-6, 170e-6)
DIP_START = 130e-6
RECORD_END = 290e-6

STARTUP_CASES = (0, 1, 2, 3, 4, 5)

# line step timing, as in benches/line_step.sp: each edge's window runs from
# its start to the next change of the supply
LINE_STEP_CASES = (0, 1, 2, 3)
LINE_STEP_EDGES = ((20e-6, 130e-6), (130e-6, 240e-6), (290e-6, 395e-6), (395e-6, 500e-6))
LINE_STEP_HELD = (10e-6, 20e-6)
SETTLED_WINDOW = 5e-6
REGULATED = 1e-2

LOOP_CODES = (0, 8, 15)
LOOP_CAPACITANCES = ("1f", "100p")


def folder():
    place = os.environ.get("SIGNOFF_DIR")
    if not place:
        raise MeasurementError("SIGNOFF_DIR is not set; run this through signoff")
    return Path(place)


def mean_over(t, y, begin, end):
    inside = (t >= begin) & (t <= end)
    if np.count_nonzero(inside) < 2:
        raise MeasurementError(f"fewer than two points between {begin:g} and {end:g} s")
    return float(np.trapezoid(y[inside], t[inside]) / (t[inside][-1] - t[inside][0]))


def load_step(place):
    for case in (0, 1):
        data = read_wrdata(place / f"load_step_{case}.txt", ["v(vout)"])
        t, v = data["time"], data["v(vout)"]
        print(f"external capacitance case {case}:")

        # rising load: undershoot below the value just before the edge
        before = mean_over(t, v, STEP_UP[0] - FINAL_WINDOW, STEP_UP[0])
        print(f"undershoot_mv = {1e3 * undershoot(t, v, before, STEP_UP):.3f}")

        # settling to 0.1 % after each edge, from the start of the edge
        for begin, end in (STEP_UP, STEP_DOWN):
            final = mean_over(t, v, end - FINAL_WINDOW, end)
            inside = t <= end
            settle = settling_time(t[inside], v[inside], final, begin, relative=1e-3)
            print(f"settle_us = {1e6 * settle:.3f}")


def expected_output(path, low=0.5, high=2.0):
    """The one operating-point output that a deck wrote to path."""
    text = path.read_text().split()
    if len(text) != 1:
        raise MeasurementError(f"{path.parent.name}/{path.name} holds {text!r}, not one number")
    try:
        expected = float(text[0])
    except ValueError:
        raise MeasurementError(f"{path.parent.name}/{path.name} holds {text[0]!r}, not a number") from None
    if not low < expected < high:
        raise MeasurementError(f"the operating point gives {expected:g} V, not a regulated output")
    return expected


def startup(place):
    for case in STARTUP_CASES:
        data = read_wrdata(place / f"case_{case}" / "startup.txt", ["v(vout)"])
        t, v = data["time"], data["v(vout)"]
        expected = expected_output(place / f"case_{case}" / "startup_expected.txt")
        print(f"case {case}: expected output {expected:.5f} V")

        # the first ramp, then the recovery from the dip
        for (rise, risen), end in ((RAMP, DIP_START), (RETURN, RECORD_END)):
            inside = t <= end
            settle = settling_time(t[inside], v[inside], expected, risen, relative=1e-2)
            over = max(0.0, overshoot_pct(t[inside], v[inside], expected, rise))
            final = v[inside][-1]
            print(f"settle_us = {1e6 * settle:.3f}")
            print(f"overshoot_pct = {over:.3f}")
            print(f"final_error_pct = {100 * abs(final - expected) / expected:.4f}")


def line_step(place):
    for case in LINE_STEP_CASES:
        data = read_wrdata(place / f"case_{case}" / "line_step.txt", ["v(vout)"])
        t, v = data["time"], data["v(vout)"]
        expected = expected_output(place / f"case_{case}" / "line_step_expected.txt", 1.0, 1.4)

        # The output must regulate with its full load before the first edge.
        held = (t >= LINE_STEP_HELD[0]) & (t < LINE_STEP_HELD[1])
        if np.count_nonzero(held) < 2:
            raise MeasurementError(f"case {case}: the record has no points before the first edge")
        error = np.max(np.abs(v[held] - expected)) / expected
        if error > REGULATED:
            raise MeasurementError(f"case {case}: the output is {100 * error:.2f} % from {expected:.4f} V before the first edge")
        print(f"case {case}: regulated at {expected:.5f} V, within {100 * error:.3f} % before the first edge")

        # deviation and settling after each edge, against the end of its window
        for begin, end in LINE_STEP_EDGES:
            settled = mean_over(t, v, end - SETTLED_WINDOW, end)
            inside = (t >= begin) & (t < end)
            if np.count_nonzero(inside) < 2:
                raise MeasurementError(f"case {case}: no points between {begin:g} and {end:g} s")
            deviation = np.max(np.abs(v[inside] - settled))
            settle = settling_time(t[inside], v[inside], settled, begin, relative=1e-2)
            print(f"edge at {1e6 * begin:g} us: settled at {settled:.5f} V")
            print(f"deviation_mv = {1e3 * deviation:.3f}")
            print(f"settle_us = {1e6 * settle:.3f}")


def loop(place):
    for capacitance in LOOP_CAPACITANCES:
        for code in LOOP_CODES:
            voltage = read_wrdata(place / f"code_{code}" / f"loop_{capacitance}_voltage.txt", ["v(vout)", "v(fb)"])
            current = read_wrdata(place / f"code_{code}" / f"loop_{capacitance}_current.txt", ["i(vloop)"])
            if not np.array_equal(voltage["frequency"], current["frequency"]):
                raise MeasurementError("the two injection runs have different frequencies")
            gain = middlebrook_loop_gain(voltage["v(vout)"], voltage["v(fb)"], current["i(vloop)"])
            found = crossover(voltage["frequency"], gain)
            print(f"code {code}, external {capacitance}F: unity gain at {found.frequency_hz / 1e3:.1f} kHz")
            print(f"pm_deg = {found.phase_margin_deg:.3f}")


def noise_by_device(path):
    """(total, [(rms, device), ...] largest first) from ngspice's 'print all' of a noise2 plot.

    ngspice's own per-instance totals are wrong for the kit's compiled devices,
    so each device is the root-sum-square of its own sources, and the devices
    must add up to the total within 1 %.
    """
    entries, total = {}, None
    for line in Path(path).read_text().splitlines():
        match = re.match(r"\s*onoise_total(?:_(.+?))?\s*=\s*(\S+)\s*$", line)
        if not match:
            continue
        try:
            value = float(match[2])
        except ValueError:
            raise MeasurementError(f"{path}: unreadable value in {line!r}") from None
        if match[1] is None:
            total = value
        else:
            entries.setdefault(match[1], []).append(value)
    if total is None or not entries:
        raise MeasurementError(f"{path} holds no output noise total or no device sources")

    # a device is a name that another name extends with _SOURCE
    devices = set()
    for name in entries:
        stem = name
        while "_" in stem:
            stem = stem.rsplit("_", 1)[0]
            if stem in entries:
                devices.add(stem)
    squares = {}
    for name, values in entries.items():
        if name in devices:
            continue
        owner = name
        while "_" in owner and owner not in devices:
            owner = owner.rsplit("_", 1)[0]
        if owner not in devices:
            raise MeasurementError(f"{path}: noise source {name} belongs to no device")
        squares[owner] = squares.get(owner, 0.0) + sum(value * value for value in values)

    summed = np.sqrt(sum(squares.values()))
    if abs(summed - total) > 0.01 * total:
        raise MeasurementError(f"{path}: the devices add up to {summed:.4g} V against a total of {total:.4g} V")
    ranking = sorted(((np.sqrt(square), owner) for owner, square in squares.items()), reverse=True)
    return total, ranking


def noise(place):
    total, ranking = noise_by_device(place / "noise_contributions.txt")
    print(f"largest devices by their own sources (root-sum-square, all {len(ranking)} add up to {1e6 * total:.2f} uVrms):")
    for value, name in ranking[:8]:
        print(f"  {name}: {1e6 * value:.2f} uVrms")


def printed(path, name):
    """The one value that a deck printed as 'name = number' in its log."""
    found = re.findall(rf"(?m)^{re.escape(name)}\s*=\s*(\S+)\s*$", path.read_text())
    if len(found) != 1:
        raise MeasurementError(f"{path} prints {name} {len(found)} times, not once")
    return float(found[0])


def dropout(place):
    high, low = place / "supply_3.3" / "dropout.log", place / "supply_1.6" / "dropout.log"
    vout_high, vout_low = printed(high, "vout_at"), printed(low, "vout_at")
    if not 0.5 < vout_high < 2.0:
        raise MeasurementError(f"the 3.3 V run is not regulated: {vout_high:g} V")
    print(f"vout {vout_high:.5f} V at 3.3 V, {vout_low:.5f} V at 1.6 V")
    print(f"error_pct = {100 * abs(vout_low - vout_high) / vout_high:.4f}")


BENCHES = {"dropout": dropout, "load_step": load_step, "startup": startup, "line_step": line_step, "loop": loop,
           "noise": noise}


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("bench", choices=sorted(BENCHES))
    args = parser.parse_args()
    BENCHES[args.bench](folder())


if __name__ == "__main__":
    main()
