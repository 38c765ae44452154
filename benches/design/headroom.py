"""Operating point of every core transistor at the corner, regulating with its full load."""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import poweron  # noqa: E402
import rail  # noqa: E402
from run import inline  # noqa: E402

LOAD = 5e-3
BLOCKS = {"ptat_source": "xptat", "ctat_gen": "xctat", "error_amp": "xamp", "pass_device": "xpass",
          "trim_ladder": "xladder"}
DEVICE = re.compile(r"(?im)^(x\w+)\s+.*\b(sg13_hv_[np]mos)\b")


def devices():
    """ngspice names of the core's MOS, from the leaf netlists."""
    names = []
    for block, instance in BLOCKS.items():
        text = (rail.ROOT / "build" / "xschem" / f"{block}.spice").read_text()
        names += [f"n.xdut.xopen.xcore.{instance}.{name.lower()}.n{model.lower()}" for name, model in DEVICE.findall(text)]
    return names


def main():
    corner = rail.corner()
    rail.core = "rail_core_schematic"
    folder = Path(rail.environment("SIGNOFF_DIR"))
    text = rail.circuit(f"{corner['vdd']}", LOAD)
    seed, powered_up = poweron.seed(text, folder)
    names = devices()

    # print each device's figures at the seeded operating point
    lines = [f"* headroom at {corner['name']}", text, f".include {seed}", ".control", "set num_threads=1", "op",
             "print v(vout)"]
    for name in names:
        lines.append(f"print @{name}[ids] @{name}[vgs] @{name}[vds] @{name}[vdss] @{name}[vth]")
    path = folder / "headroom.sp"
    path.write_text("\n".join(lines + [".endc", ".end"]) + "\n")
    log = poweron.run(path)

    values = {(name, key): float(value) for name, key, value in re.findall(r"(?m)^@(\S+)\[(\w+)\]\s*=\s*(\S+)", log)}
    vout = float(re.search(r"(?m)^v\(vout\)\s*=\s*(\S+)", log)[1])
    print(f"vout {vout:.5f} V at {LOAD * 1e3:g} mA after a power-up to {powered_up:.5f} V")
    print(f"{'device':44s} {'ids uA':>10s} {'vgs':>7s} {'vds':>7s} {'vdsat':>7s} {'vth':>7s} {'margin mV':>10s}")
    rows = []
    for name in names:
        ids, vgs, vds, vdss, vth = (values[(name, key)] for key in ("ids", "vgs", "vds", "vdss", "vth"))
        rows.append((1e3 * (abs(vds) - abs(vdss)), name, ids, vgs, vds, vdss, vth))
    # conducting devices first, closest to the edge of saturation first
    rows.sort(key=lambda row: (abs(row[2]) < 50e-9, row[0]))
    for margin, name, ids, vgs, vds, vdss, vth in rows:
        short = name.replace("n.xdut.xopen.xcore.", "").rsplit(".", 1)[0]
        print(f"{short:44s} {ids * 1e6:10.3f} {vgs:7.3f} {vds:7.3f} {vdss:7.3f} {vth:7.3f} {margin:10.1f}")

    print(f"vout = {vout:.6f}")


rail.run(main)
