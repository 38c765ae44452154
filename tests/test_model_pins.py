"""Tests of the compiled model's pins and set point, with its default parameters."""

import re
import subprocess
from pathlib import Path

import pytest

from model import fit

ROOT = Path(__file__).resolve().parent.parent
OSDI = ROOT / "build" / "model" / "cuneo_rail.osdi"

# defaults of model/cuneo_rail.va at 27 C and vdd_ref
VCTAT, FEED, FEED_SLOPE, IPTAT = 0.375, 1.2, 0.049, 5.0e-6
R2 = {0: 81.2e3, 8: 91.7e3, 15: 100.4e3}
R1 = {0: 105.8e3, 8: 95.3e3, 15: 86.6e3}

# defaults at 5 mA (ropen 70 ohm, fout 50 kHz, ripple 0.03) moved to 0.1 mA with 65 uA of bleed
SHARE = (0.1e-3 + 65e-6) / (5e-3 + 65e-6)
LOOP = dict(rout=0.5, ropen=70.0 / SHARE**0.5, fout=50e3 * SHARE, cout=200e-12,
            feedback=(1 + R2[8] / R1[8]) * FEED_SLOPE)
CARD = "gm_exponent=0.5 pole_exponent=1.0 ripple_exponent=0.3"


def expected(code):
    """No-load output of the design equation with VCTAT fed from the output."""
    gain = 1 + R2[code] / R1[code]
    return (gain * (VCTAT - FEED_SLOPE * FEED) + R2[code] * IPTAT) / (1 - FEED_SLOPE * gain)


def output(tmp_path, code, reset=1.2, dvdd=1.2, load=0.0, card="", vdd=3.3):
    pins = " ".join(f"{dvdd * ((code >> bit) & 1):g}" for bit in (3, 2, 1, 0))
    levels = dict(zip(("t3", "t2", "t1", "t0"), pins.split()))
    deck = "\n".join([
        "* model pin test",
        f"Vdd vdd 0 {vdd}",
        f"Vdvdd dvdd 0 {dvdd}",
        f"Vreset rst_n 0 {reset}",
        *(f"V{name} {name} 0 {level}" for name, level in levels.items()),
        f"Iload vout 0 {load}",
        "Nrail vdd dvdd 0 vout t3 t2 t1 t0 rst_n rail",
        f".model rail cuneo_rail_model {card}",
        ".control",
        f"pre_osdi {OSDI}",
        "op",
        "let level = v(vout)",
        'echo "vout = $&level"',
        ".endc",
        ".end",
    ]) + "\n"
    found = simulate(tmp_path / f"pins_{code}_{reset}_{dvdd}_{load}_{len(card)}_{vdd}.sp", deck, r"(?m)^vout = (\S+)$")
    return float(found)


def simulate(path, deck, pattern):
    """The one match of pattern in the output of ngspice on deck."""
    path.write_text(deck)
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    found = re.findall(pattern, done.stdout)
    assert done.returncode == 0 and len(found) == 1, done.stdout + done.stderr
    return found[0]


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


@pytest.mark.parametrize("load", [0.1e-3, 2.5e-3, 5e-3])
def test_load_following_loop_keeps_the_dc_drop(tmp_path, load):
    assert output(tmp_path, 8, card=CARD) - output(tmp_path, 8, load=load, card=CARD) == pytest.approx(0.5 * load, rel=1e-3)


def small_signal(tmp_path, name, card, supply, probe):
    """|v(vout)| at 1, 101 and 201 kHz, code 8 and 0.1 mA, with AC on the supply or on the load."""
    deck = "\n".join([
        f"* model {name} at 0.1 mA",
        f"Vdd vdd 0 dc 3.3 ac {supply}",
        "Vdvdd dvdd 0 1.2",
        "Vreset rst_n 0 1.2",
        "Vt3 t3 0 1.2",
        "Vt2 t2 0 0",
        "Vt1 t1 0 0",
        "Vt0 t0 0 0",
        f"Iload vout 0 dc 0.1m ac {probe}",
        "Nrail vdd dvdd 0 vout t3 t2 t1 t0 rst_n rail",
        f".model rail cuneo_rail_model {card}",
        ".control",
        f"pre_osdi {OSDI}",
        "op",
        "ac lin 3 1k 201k",
        "let magnitude = mag(v(vout))",
        'echo "magnitude $&magnitude"',
        ".endc",
        ".end",
    ]) + "\n"
    found = simulate(tmp_path / f"{name}.sp", deck, r'(?m)^"?magnitude ([^"\n]+)"?$')
    return [float(value) for value in found.replace(",", " ").split()]


def test_output_impedance_follows_the_load(tmp_path):
    expected_ohms = abs(fit.output_impedance([1e3, 101e3, 201e3], **LOOP))
    assert small_signal(tmp_path, "impedance", CARD, 0, 1) == pytest.approx(list(expected_ohms), rel=1e-3)


def test_ripple_follows_the_load(tmp_path):
    expected_ripple = abs(fit.ripple_response([1e3, 101e3, 201e3], **LOOP, set_point=0.0, ripple=0.03 * SHARE**0.3,
                                              fpsrr=75e3, feedthrough=0.4))
    assert small_signal(tmp_path, "ripple", CARD, 1, 0) == pytest.approx(list(expected_ripple), rel=1e-3)


@pytest.mark.parametrize("load", [0.1e-3, 5e-3])
def test_feedthrough_leaves_the_dc_line(tmp_path, load):
    # with supply_slope and iptat_supply at 0 the output does not move with VDD
    assert output(tmp_path, 8, load=load, card=CARD, vdd=3.5) == pytest.approx(output(tmp_path, 8, load=load, card=CARD),
                                                                                abs=1e-7)
