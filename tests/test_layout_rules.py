"""Latch-up and wide-metal rules on small drawn layouts."""

import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "layout"))
import rules  # noqa: E402

SCRIPT = Path(__file__).resolve().parent.parent / "layout" / "rules.py"


def draw(path, shapes):
    """Write a GDS with one top cell from (layer, x0, y0, x1, y1) in um."""
    layout = db.Layout()
    layout.dbu = 0.001
    top = layout.create_cell("core")
    for layer, *box in shapes:
        top.shapes(layout.layer(*layer)).insert(db.DBox(*box))
    layout.write(str(path))
    return path


def nplus(x0, y0, x1, y1):
    return [(rules.ACTIV, x0, y0, x1, y1)]


def tie(x0, y0, x1, y1):
    return [(rules.ACTIV, x0, y0, x1, y1), (rules.PSD, x0 - 0.2, y0 - 0.2, x1 + 0.2, y1 + 0.2),
            (rules.CONT, x0 + 0.1, y0 + 0.1, x0 + 0.26, y0 + 0.26)]


def measure(path):
    layout, cell = rules.load(path)
    return rules.tie_distance_um(layout, cell), rules.wide_space_violations(layout, cell)


def test_tie_distance_is_the_farthest_corner(tmp_path):
    print("checking an N+ area 2 um wide whose far side is 17 um from a tie")
    distance, _ = measure(draw(tmp_path / "a.gds", nplus(0, 0, 2, 2) + tie(17, 0, 18, 2)))
    assert distance == pytest.approx(17.0, abs=0.01)


def test_tie_too_far_is_caught_and_diagonal_counts(tmp_path):
    print("checking a tie 16 um right and 16 um up of an N+ corner")
    distance, _ = measure(draw(tmp_path / "a.gds", nplus(0, 0, 1, 1) + tie(17, 17, 18, 18)))
    assert distance == pytest.approx(16 * 2 ** 0.5 + 2 ** 0.5 * 1, abs=0.3) and distance > 20


def test_tie_distance_takes_the_worst_area_in_either_order(tmp_path):
    print("checking two N+ areas 12 and 18 um from one tie, drawn in both orders")
    near, far = nplus(12, 0, 13, 1), nplus(-18, 0, -17, 1)
    for order in ((near, far), (far, near)):
        distance, _ = measure(draw(tmp_path / "a.gds", order[0] + order[1] + tie(0, 0, 1, 1)))
        assert distance == pytest.approx(18.0, abs=0.01)


def test_nplus_in_a_well_and_ties_without_contact(tmp_path):
    print("checking that a well hides N+ and that a tie needs a contact")
    shapes = nplus(0, 0, 1, 1) + [(rules.NWELL, -1, -1, 2, 2)] + nplus(30, 0, 31, 1) + tie(32, 0, 33, 1)
    distance, _ = measure(draw(tmp_path / "a.gds", shapes))
    assert distance == pytest.approx(2.0, abs=0.01)
    bare = nplus(0, 0, 1, 1) + [(rules.ACTIV, 3, 0, 4, 1), (rules.PSD, 2.8, -0.2, 4.2, 1.2)]
    with pytest.raises(rules.LayoutError, match="no substrate tie"):
        measure(draw(tmp_path / "b.gds", bare))


def test_wide_metal1_spacing(tmp_path):
    print("checking Metal1 beside a 1 um line: 0.20 um caught, 0.23 um kept")
    metal1 = rules.METALS["Metal1"]
    for space, expected in ((0.20, 1), (0.23, 0)):
        _, found = measure(draw(tmp_path / "a.gds", [(metal1, 0, 0, 1, 5), (metal1, 1 + space, 0, 1.2 + space, 5)]))
        assert len(found) == expected, found


def test_narrow_lines_and_short_runs_keep_the_rule(tmp_path):
    print("checking two 0.25 um lines at 0.20 um, and a 0.5 um run beside a wide line")
    metal1 = rules.METALS["Metal1"]
    _, found = measure(draw(tmp_path / "a.gds", [(metal1, 0, 0, 0.25, 5), (metal1, 0.45, 0, 0.7, 5)]))
    assert found == []
    _, found = measure(draw(tmp_path / "b.gds", [(metal1, 0, 0, 1, 5), (metal1, 1.2, 2, 1.4, 2.5)]))
    assert found == []


def test_wide_upper_metals_and_very_wide_lines(tmp_path):
    print("checking Metal2 at 0.22 um, Metal3 at 0.5 um beside a 12 um line, TopMetal2 at 4 um")
    cases = [
        ([(rules.METALS["Metal2"], 0, 0, 0.5, 5), (rules.METALS["Metal2"], 0.72, 0, 1, 5)], 1),
        ([(rules.METALS["Metal2"], 0, 0, 0.5, 5), (rules.METALS["Metal2"], 0.75, 0, 1, 5)], 0),
        ([(rules.METALS["Metal3"], 0, 0, 12, 20), (rules.METALS["Metal3"], 12.5, 0, 13, 20)], 1),
        ([(rules.METALS["Metal3"], 0, 0, 12, 20), (rules.METALS["Metal3"], 12.65, 0, 13, 20)], 0),
        ([(rules.METALS["TopMetal2"], 0, 0, 6, 60), (rules.METALS["TopMetal2"], 10, 0, 12, 60)], 1),
        ([(rules.METALS["TopMetal2"], 0, 0, 6, 60), (rules.METALS["TopMetal2"], 11.1, 0, 13, 60)], 0),
    ]
    for index, (shapes, expected) in enumerate(cases):
        _, found = measure(draw(tmp_path / f"{index}.gds", shapes))
        assert len(found) == expected, (index, found)


def test_script_prints_both_figures(tmp_path):
    print("checking the script's output on a layout that keeps both rules")
    path = draw(tmp_path / "a.gds", nplus(0, 0, 2, 2) + tie(5, 0, 6, 2))
    done = subprocess.run([sys.executable, str(SCRIPT), str(path)], capture_output=True, text=True)
    assert done.returncode == 0, done.stderr
    assert "tie_distance_um = 5.000" in done.stdout
    assert "wide_space_violations = 0" in done.stdout


def test_missing_or_garbled_gds_fails(tmp_path):
    print("checking a missing GDS, a text file and a GDS with no such top cell")
    garbled = tmp_path / "garbled.gds"
    garbled.write_text("not a layout\n")
    good = draw(tmp_path / "a.gds", nplus(0, 0, 1, 1) + tie(2, 0, 3, 1))
    for arguments in ([str(tmp_path / "absent.gds")], [str(garbled)], [str(good), "--top", "rail_core"]):
        done = subprocess.run([sys.executable, str(SCRIPT), *arguments], capture_output=True, text=True)
        assert done.returncode != 0
        assert "tie_distance_um" not in done.stdout
