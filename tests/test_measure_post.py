"""Bench figures from deck output files."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, post


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def printed_figures(capsys):
    """{name: [values]} of the 'name = value' lines printed so far."""
    figures = {}
    for line in capsys.readouterr().out.splitlines():
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def startup_record(expected, peak_at_return, stuck=False):
    """A start-up and dip record with a known overshoot after the return ramp."""
    time = np.linspace(0, post.RECORD_END, 42001)
    vout = np.where(time < 15e-6, expected * time / 15e-6, expected)
    returned = post.RETURN[0] + 5e-6
    vout = np.where((time > post.DIP_START) & (time < returned), 0.9, vout)
    bump = (time >= returned) & (time <= returned + 10e-6)
    vout = np.where(bump, expected * peak_at_return, vout)
    if stuck:
        vout = np.full_like(time, 0.004)
    return time, vout


def run_startup(tmp_path, capsys, **record):
    for case in post.STARTUP_CASES:
        time, vout = startup_record(1.2, **record)
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "startup.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "startup_expected.txt").write_text("1.2\n")
    post.startup(tmp_path)
    return printed_figures(capsys)


def test_startup_counts_the_overshoot_on_the_returning_ramp(tmp_path, capsys):
    print("checking a 7 % peak that ends 5 us after the dip's ramp")
    figures = run_startup(tmp_path, capsys, peak_at_return=1.07)
    assert len(figures["overshoot_pct"]) == 2 * len(post.STARTUP_CASES)
    cases = len(post.STARTUP_CASES)
    assert figures["overshoot_pct"][1::2] == pytest.approx([7.0] * cases, abs=0.01)
    assert figures["overshoot_pct"][0::2] == pytest.approx([0.0] * cases, abs=1e-9)
    assert figures["settle_us"][1::2] == pytest.approx([5.0] * cases, abs=0.05)


def test_startup_that_sticks_fails_both_rows(tmp_path, capsys):
    print("checking a dead output against the operating point")
    figures = run_startup(tmp_path, capsys, peak_at_return=1.0, stuck=True)
    assert min(figures["settle_us"]) > 100
    assert min(figures["final_error_pct"]) > 99


def test_startup_rejects_a_garbled_expected_value(tmp_path):
    print("checking that a garbled operating point fails")
    time, vout = startup_record(1.2, 1.0)
    for case in post.STARTUP_CASES:
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "startup.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "startup_expected.txt").write_text("1.2 1.3\n")
    with pytest.raises(MeasurementError):
        post.startup(tmp_path)


def write_dropout(folder, supply, vout):
    place = folder / f"supply_{supply}"
    place.mkdir()
    (place / "dropout.log").write_text(f"vout_at = {vout}\n")


@pytest.mark.parametrize("high, low", [(1.200, 1.188), (1.188, 1.200)])
def test_dropout_error_either_way(tmp_path, capsys, high, low):
    print(f"checking dropout with {high} V at 3.3 V and {low} V at 1.6 V")
    write_dropout(tmp_path, "3.3", high)
    write_dropout(tmp_path, "1.6", low)
    post.dropout(tmp_path)
    out = capsys.readouterr().out
    assert f"error_pct = {100 * abs(low - high) / high:.4f}" in out


def test_dropout_needs_both_runs(tmp_path):
    print("checking that a missing run fails")
    write_dropout(tmp_path, "3.3", 1.2)
    with pytest.raises(FileNotFoundError):
        post.dropout(tmp_path)


CASES = Path(__file__).parent / "cases"


def test_noise_ranks_devices_by_their_own_sources():
    print("checking the ranking against sources that add up to 44.45 uV, with silent extraction resistors")
    total, ranking = post.noise_by_device(CASES / "noise_contributions.txt")
    assert total == pytest.approx(44.452e-6, rel=1e-5)
    assert [name for _, name in ranking[:3]] == ["n.x1.xm1.nsg13_hv_pmos", "n.x1.xr1.nr1", "n.x1.xr11.nr1"]
    assert [value for value, _ in ranking[:3]] == pytest.approx([38.4187e-6, 20e-6, 10e-6], rel=1e-4)

    # rfloat1 is a prefix of rfloat10, and each is a device of its own
    assert sorted(name for value, name in ranking[3:]) == ["r.x1.rfloat1", "r.x1.rfloat10"]


def test_noise_ranking_follows_the_values_in_either_order(tmp_path):
    print("checking the ranking with the resistor's sources made the largest")
    text = (CASES / "noise_contributions.txt").read_text()
    text = text.replace("body 1/f noise = 1.6000000000e-05", "body 1/f noise = 4.6000000000e-05")
    text = text.replace("onoise_total = 4.4452221542e-05", f"onoise_total = {np.sqrt(14.76e-10 + 1.2e-5**2 + 4.6e-5**2 + 1e-10):.10e}")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    _, ranking = post.noise_by_device(path)
    assert ranking[0][1] == "n.x1.xr1.nr1"
    assert ranking[1][1] == "n.x1.xm1.nsg13_hv_pmos"


def test_noise_that_does_not_add_up_fails(tmp_path):
    print("checking a total twice the sum of the sources")
    text = (CASES / "noise_contributions.txt").read_text().replace("4.4452221542e-05", "8.8904443084e-05")
    path = tmp_path / "noise.txt"
    path.write_text(text)
    with pytest.raises(MeasurementError, match="add up"):
        post.noise_by_device(path)


def test_noise_missing_or_garbled_fails(tmp_path):
    print("checking a missing file, one with no total, and one with text for a value")
    with pytest.raises(OSError):
        post.noise_by_device(tmp_path / "absent.txt")
    path = tmp_path / "noise.txt"
    path.write_text("onoise_total_n.x1.xr1.nr1_body thermal noise = 1e-5\n")
    with pytest.raises(MeasurementError, match="no output noise total"):
        post.noise_by_device(path)
    path.write_text((CASES / "noise_contributions.txt").read_text().replace("= 2.4000000000e-05", "= loud"))
    with pytest.raises(MeasurementError, match="unreadable"):
        post.noise_by_device(path)


def test_startup_needs_every_load_case(tmp_path):
    print("checking that a missing 5 mA case fails")
    time, vout = startup_record(1.2, 1.0)
    for case in (0, 1, 2):
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "startup.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "startup_expected.txt").write_text("1.2\n")
    with pytest.raises(FileNotFoundError):
        post.startup(tmp_path)


def test_startup_needs_the_strapped_codes(tmp_path):
    print("checking that a record without the strapped codes 15 and 0 fails")
    time, vout = startup_record(1.2, 1.0)
    for case in (0, 1, 2, 3):
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "startup.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "startup_expected.txt").write_text("1.2\n")
    with pytest.raises(FileNotFoundError):
        post.startup(tmp_path)


def line_step_record(expected, bumps=(), held_error=0.0):
    """A line-step record at expected, with (start, height, length) bumps after edges.

    Each bump rises at once to its height and decays linearly to zero over its length.
    """
    time = np.linspace(0, 500e-6, 100001)
    vout = np.full_like(time, expected)
    vout[(time >= 10e-6) & (time <= 20e-6)] += held_error
    for start, height, length in bumps:
        inside = (time >= start) & (time < start + length)
        vout[inside] += height * (1 - (time[inside] - start) / length)
    return time, vout


def run_line_step(tmp_path, capsys, records, expected="1.2\n"):
    for case, (time, vout) in zip(post.LINE_STEP_CASES, records):
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "line_step.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "line_step_expected.txt").write_text(expected)
    post.line_step(tmp_path)
    return printed_figures(capsys)


def test_line_step_gives_each_edge_its_own_figures(tmp_path, capsys):
    print("checking an 80 mV rise after the first edge and a 30 mV dip after the fourth")
    bumps = ((20e-6, 0.080, 12e-6), (395e-6, -0.030, 4e-6))
    records = [line_step_record(1.2, bumps)] + [line_step_record(1.2)] * 3
    figures = run_line_step(tmp_path, capsys, records)
    assert len(figures["deviation_mv"]) == 4 * len(post.LINE_STEP_EDGES)
    assert figures["deviation_mv"][:4] == pytest.approx([80.0, 0.0, 0.0, 30.0], abs=0.05)

    # 12 mV is 1 % of 1.2 V: the 80 mV ramp falls to 12 mV after 0.85 of 12 us, the 30 mV one after 0.6 of 4 us
    assert figures["settle_us"][:4] == pytest.approx([10.2, 0.0, 0.0, 2.4], abs=0.02)
    assert max(figures["deviation_mv"][4:]) == pytest.approx(0.0, abs=1e-9)


@pytest.mark.parametrize("rise, dip", [(0.060, -0.045), (0.045, -0.060)])
def test_line_step_takes_the_larger_excursion_either_way(tmp_path, capsys, rise, dip):
    print(f"checking a {1e3 * rise:.0f} mV rise and a {1e3 * -dip:.0f} mV dip after the same edge")
    bumps = ((290e-6, rise, 2e-6), (293e-6, dip, 2e-6))
    records = [line_step_record(1.2, bumps)] * 4
    figures = run_line_step(tmp_path, capsys, records)
    assert figures["deviation_mv"][2] == pytest.approx(60.0, abs=0.05)
    assert figures["deviation_mv"][3] == pytest.approx(0.0, abs=1e-9)


def test_line_step_fails_an_output_that_does_not_regulate_first(tmp_path, capsys):
    print("checking that an output 2 % off before the first edge fails")
    records = [line_step_record(1.2, held_error=0.024)] + [line_step_record(1.2)] * 3
    with pytest.raises(MeasurementError):
        run_line_step(tmp_path, capsys, records)


def test_line_step_fails_a_dead_operating_point(tmp_path, capsys):
    print("checking that an operating point near 0 V fails")
    records = [line_step_record(0.004)] * 4
    with pytest.raises(MeasurementError):
        run_line_step(tmp_path, capsys, records, expected="0.004\n")


def test_line_step_rejects_a_garbled_operating_point(tmp_path, capsys):
    print("checking that a garbled operating point fails")
    records = [line_step_record(1.2)] * 4
    with pytest.raises(MeasurementError):
        run_line_step(tmp_path, capsys, records, expected="1.2 volts\n")


def test_line_step_needs_every_case(tmp_path, capsys):
    print("checking that a missing case fails")
    time, vout = line_step_record(1.2)
    for case in post.LINE_STEP_CASES[:-1]:
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "line_step.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "line_step_expected.txt").write_text("1.2\n")
    with pytest.raises(FileNotFoundError):
        post.line_step(tmp_path)

