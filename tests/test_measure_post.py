"""Bench figures from deck output files."""

from pathlib import Path

import numpy as np
import pytest

from measure import MeasurementError, post


def write_table(path, names, columns):
    rows = [" ".join(names)] + [" ".join(f"{value:.12e}" for value in row) for row in zip(*columns)]
    path.write_text("\n".join(rows) + "\n")


def startup_record(expected, peak_at_return, stuck=False):
    """A start-up and dip record with a known overshoot after the return ramp."""
    time = np.linspace(0, post.RECORD_END, 42001)
    vout = np.where(time < 15e-6, expected * time / 15e-6, expected)
    vout = np.where((time > post.DIP_START) & (time < 235e-6), 0.9, vout)
    bump = (time >= 235e-6) & (time <= 245e-6)
    vout = np.where(bump, expected * peak_at_return, vout)
    if stuck:
        vout = np.full_like(time, 0.004)
    return time, vout


def run_startup(tmp_path, capsys, **record):
    for case in (0, 1):
        time, vout = startup_record(1.2, **record)
        (tmp_path / f"case_{case}").mkdir()
        write_table(tmp_path / f"case_{case}" / "startup.txt", ["time", "v(vout)"], [time, vout])
        (tmp_path / f"case_{case}" / "startup_expected.txt").write_text("1.2\n")
    post.startup(tmp_path)
    lines = capsys.readouterr().out.splitlines()
    figures = {}
    for line in lines:
        if " = " in line:
            name, value = line.split(" = ")
            figures.setdefault(name, []).append(float(value))
    return figures


def test_startup_counts_the_overshoot_on_the_returning_ramp(tmp_path, capsys):
    print("checking a 7 % peak that ends 5 us after the dip's ramp")
    figures = run_startup(tmp_path, capsys, peak_at_return=1.07)
    assert figures["overshoot_pct"][1] == pytest.approx(7.0, abs=0.01)
    assert figures["overshoot_pct"][0] == pytest.approx(0.0, abs=1e-9)
    assert figures["settle_us"][1] == pytest.approx(5.0, abs=0.05)


def test_startup_that_sticks_fails_both_rows(tmp_path, capsys):
    print("checking a dead output against the operating point")
    figures = run_startup(tmp_path, capsys, peak_at_return=1.0, stuck=True)
    assert min(figures["settle_us"]) > 100
    assert min(figures["final_error_pct"]) > 99


def test_startup_rejects_a_garbled_expected_value(tmp_path):
    print("checking that a garbled operating point fails")
    time, vout = startup_record(1.2, 1.0)
    for case in (0, 1):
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
    print("checking the ranking against sources that add up to 44.45 uV")
    total, ranking = post.noise_by_device(CASES / "noise_contributions.txt")
    assert total == pytest.approx(44.452e-6, rel=1e-5)
    assert [name for _, name in ranking] == ["n.x1.xm1.nsg13_hv_pmos", "n.x1.xr1.nr1", "n.x1.xr11.nr1"]
    assert [value for value, _ in ranking] == pytest.approx([38.4187e-6, 20e-6, 10e-6], rel=1e-4)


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
