"""Devices of the product netlists."""

import re
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = Path(__file__).resolve().parent / "cases"

NETLIST_FOLDERS = ["build/xschem", "build/spice", "spice"]
DECODER = "build/rtl/trim_decoder.spice"
BUILD_HINT = "run make netlist core_netlists logic"

DEVICES = {"sg13_hv_nmos", "sg13_hv_pmos", "rhigh", "rppd", "cap_cmim"}

# cparasitic is the kit's estimated wire load. It stands in a level only until
# the block is drawn, and the LVS netlist drops it, so it is no device here.
WIRE_LOADS = {"cparasitic"}

# Only an X line can hold a listed device. Any other element line is a SPICE
# primitive (an ideal R, C, L or source, or a D, Q or M on a model card), so it
# is reported whatever its model. A directive outside this set is reported too,
# because it could bring in a model that this check does not read.
DIRECTIVES = {".subckt", ".ends", ".param", ".global", ".end"}


class NetlistError(Exception):
    pass


def statements(path):
    """Logical lines of a netlist as (line number, tokens)."""
    found = []
    for number, raw in enumerate(Path(path).read_text().splitlines(), 1):
        # drop comments, then close up key = value
        text = re.sub(r";.*|\s\$.*", "", raw).strip()
        if not text or text.startswith("*"):
            continue
        text = re.sub(r"\s*=\s*", "=", text)

        # join a continuation to the last statement, across comment lines
        if text.startswith("+"):
            if not found:
                raise NetlistError(f"{path}:{number}: continuation with no line before it")
            found[-1][1].extend(text[1:].split())
            continue
        found.append((number, text.split()))
    return found


def subcircuits(path):
    return {tokens[1].lower() for _, tokens in statements(path) if tokens[0].lower() == ".subckt" and len(tokens) > 1}


def instance_model(tokens):
    bare = [token for token in tokens[1:] if "=" not in token and token.lower() != "params:"]
    return bare[-1] if bare else None


def foreign_devices(paths, own=()):
    """Lines of the netlists whose device is not on the list, as 'path:line: reason'."""
    own = set(own)
    for path in paths:
        own |= subcircuits(path)

    findings = []
    for path in paths:
        for number, tokens in statements(path):
            head = tokens[0].lower()
            where = f"{path}:{number}"
            if head.startswith("."):
                if head not in DIRECTIVES:
                    findings.append(f"{where}: {tokens[0]} is not read by this check")
                elif head == ".subckt" and len(tokens) < 2:
                    findings.append(f"{where}: .subckt without a name")
                continue
            if not head.startswith("x"):
                findings.append(f"{where}: SPICE primitive {tokens[0]}")
                continue
            model = instance_model(tokens)
            if model is None or len(tokens) < 3:
                findings.append(f"{where}: instance {tokens[0]} has no model")
            elif model.lower() not in DEVICES | WIRE_LOADS | own:
                findings.append(f"{where}: {tokens[0]}: {model} is not a listed device")
    return findings


def product_netlists(root):
    paths = []
    for folder in NETLIST_FOLDERS:
        found = sorted((root / folder).glob("*.spice"))
        if not found:
            raise NetlistError(f"no netlist in {root / folder}: {BUILD_HINT}")
        paths += found
    return paths


def decoder_subcircuits(root):
    path = root / DECODER
    if not path.is_file():
        raise NetlistError(f"no decoder netlist {path}: {BUILD_HINT}")

    # read the decoder's own name only, because its kit cells are not checked
    names = subcircuits(path)
    if not names:
        raise NetlistError(f"{path} defines no subcircuit: {BUILD_HINT}")
    return names


def test_product_netlists_hold_only_listed_devices():
    paths = product_netlists(ROOT)
    own = decoder_subcircuits(ROOT)
    print(f"decoder {DECODER}: {', '.join(sorted(own))}")
    for path in paths:
        count = sum(1 for _, tokens in statements(path) if tokens[0][0] in "xX")
        print(f"reading {path.relative_to(ROOT)}: {count} instances")
    findings = foreign_devices(paths, own)
    assert not findings, "\n".join(findings)


def test_foreign_devices_are_caught():
    print("checking a cell with a pnpMPA and an npn13G2 among listed devices")
    findings = foreign_devices([CASES / "device_list_foreign.spice"])
    print("\n".join(findings))
    assert [line.split(": ", 1)[1] for line in findings] == [
        "XQ1: pnpMPA is not a listed device",
        "XQ2: npn13G2 is not a listed device",
        "XD1: dantenna is not a listed device",
    ]


def test_primitives_are_caught():
    print("checking a cell of SPICE primitives, each of which must be reported")
    findings = foreign_devices([CASES / "device_list_primitives.spice"])
    print("\n".join(findings))
    heads = [line.rsplit(" ", 1)[1] for line in findings]
    assert heads == ["R1", "C1", "D1", "Q1", "M1", "V1", "E1", "B1", "L1", "I1", "F1", "G1", "H1"]


def test_clean_cell_passes():
    print("checking listed devices, an own subcircuit and a wire load, in mixed case")
    assert foreign_devices([CASES / "device_list_clean.spice"]) == []


def test_continuation_lines():
    print("checking models and parameters on continuation lines")
    path = CASES / "device_list_continued.spice"
    findings = foreign_devices([path])
    print("\n".join(findings))
    assert findings == [f"{path}:15: XQ3: pnpMPA is not a listed device"]


def test_unreadable_lines_fail(tmp_path):
    print("checking a continuation on the first line, an instance without a model and a .model card")
    orphan = tmp_path / "orphan.spice"
    orphan.write_text("* title\n+ a b rppd\n")
    with pytest.raises(NetlistError, match="continuation"):
        foreign_devices([orphan])

    cell = tmp_path / "cell.spice"
    cell.write_text(".subckt cell a b\nXR1 a\n.model dx d is=1e-14\n.include other.spice\n.ends\n")
    reasons = [line.split(": ", 1)[1] for line in foreign_devices([cell])]
    assert reasons == ["instance XR1 has no model", ".model is not read by this check",
                       ".include is not read by this check"]


def test_missing_or_empty_folder_fails(tmp_path):
    print("checking that a missing and an empty netlist folder fail")
    with pytest.raises(NetlistError, match="run make"):
        product_netlists(tmp_path)
    for folder in NETLIST_FOLDERS:
        (tmp_path / folder).mkdir(parents=True)
    (tmp_path / "build/xschem/cell.spice").write_text(".subckt cell a\n.ends\n")
    with pytest.raises(NetlistError, match="build/spice: run make"):
        product_netlists(tmp_path)
    with pytest.raises(NetlistError, match="run make"):
        decoder_subcircuits(tmp_path)
