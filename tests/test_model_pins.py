"""Tests of the compiled model's pins and set point, with its default parameters."""

import re
import subprocess
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "cuneo_rail.osdi"

# defaults of model/cuneo_rail.va at 27 C and vdd_ref
VCTAT, FEED, FEED_SLOPE, IPTAT = 0.375, 1.2, 0.049, 5.0e-6
R2 = {0: 81.2e3, 8: 91.7e3, 15: 100.4e3}
R1 = {0: 105.8e3, 8: 95.3e3, 15: 86.6e3}


def expected(code):
    """No-load output of the design equation with VCTAT fed from the output."""
    gain = 1 + R2[code] / R1[code]
    return (gain * (VCTAT - FEED_SLOPE * FEED) + R2[code] * IPTAT) / (1 - FEED_SLOPE * gain)


def output(tmp_path, code, reset=1.2, dvdd=1.2, load=0.0):
    pins = " ".join(f"{dvdd * ((code >> bit) & 1):g}" for bit in (3, 2, 1, 0))
    levels = dict(zip(("t3", "t2", "t1", "t0"), pins.split()))
    deck = "\n".join([
        "* model pin test",
        "Vdd vdd 0 3.3",
        f"Vdvdd dvdd 0 {dvdd}",
        f"Vreset rst_n 0 {reset}",
        *(f"V{name} {name} 0 {level}" for name, level in levels.items()),
        f"Iload vout 0 {load}",
        "Nrail vdd dvdd 0 vout t3 t2 t1 t0 rst_n rail",
        ".model rail cuneo_rail_model",
        ".control",
        f"pre_osdi {OSDI}",
        "op",
        "let level = v(vout)",
        'echo "vout = $&level"',
        ".endc",
        ".end",
    ]) + "\n"
    path = tmp_path / f"pins_{code}_{reset}_{dvdd}_{load}.sp"
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=tmp_path, capture_output=True, text=True)
    found = re.findall(r"(?m)^vout = (\S+)$", done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return float(found[0])


@pytest.fixture(autouse=True)
def compiled():
    if not OSDI.exists():
        pytest.fail(f"{OSDI} is missing; run make model")


@pytest.mark.parametrize("code", [0, 8, 15])
def test_each_code_gives_its_tap(tmp_path, code):
    assert output(tmp_path, code) == pytest.approx(expected(code), abs=20e-6)


def test_reset_and_missing_dvdd_give_code_8(tmp_path):
    assert output(tmp_path, 15, reset=0.0) == pytest.approx(expected(8), abs=20e-6)
    assert output(tmp_path, 0, reset=0.0) == pytest.approx(expected(8), abs=20e-6)
    assert output(tmp_path, 0, dvdd=0.0) == pytest.approx(expected(8), abs=20e-6)


def test_load_drops_the_output_by_rout(tmp_path):
    # default rout is 0.5 ohm, so 5 mA takes 2.5 mV
    assert output(tmp_path, 8) - output(tmp_path, 8, load=5e-3) == pytest.approx(2.5e-3, rel=1e-3)
