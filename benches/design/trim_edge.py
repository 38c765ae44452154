"""Trim edge from code 4 to code 5 at several largest steps"""
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))

import poweron  # noqa: E402
import rail  # noqa: E402

FIRST, SECOND = 4, 5
STEPS = (30e-9, 50e-9, 70e-9, 100e-9)
WINDOW = (rail.POWER_UP - 10e-9, rail.POWER_UP + 1e-6)
NODES = ["vdd", "dvdd", "vout", "trim_0"] + [
    f"xdut.xopen.{name}" for code in (FIRST, SECOND)
    for name in (f"tap_sel_{code}", f"xshift{code}.n", f"xshift{code}.nb", f"xshift{code}.weak_source",
                 f"tap_on_{code}", f"unused_{code}")]
STOP = re.compile(r"Timestep too small; time = (\S+),")


def pins(vdd, load):
    """The circuit with FIRST on the pins from the start and SECOND driven at the end of the power-up."""
    sources = {}
    for bit in range(4):
        before, after = (FIRST >> bit) & 1, (SECOND >> bit) & 1
        if before == after:
            sources[bit] = f"{{dvdd*{before}}}"
        else:
            edge = rail.POWER_UP + rail.TRIM_EDGE
            sources[bit] = f"pwl(0 {{dvdd*{before}}} {rail.POWER_UP:.9g} {{dvdd*{before}}} {edge:.9g} {{dvdd*{after}}})"
    text = rail.circuit(f"dc {vdd} pwl(0 0 20u {vdd})", load)
    return rail.TRIM_PIN.sub(lambda match: f"Vtrim{match[1]} trim{match[1]} 0 {sources[int(match[1])]}", text)


def main():
    corner = rail.corner()
    folder = Path(rail.environment("SIGNOFF_DIR"))
    text = pins(corner["vdd"], rail.TRIM_LOAD)
    print(f"code {FIRST} to {SECOND} at {corner['name']}, {corner['vdd']} V, {corner['temp']} C", flush=True)

    through = 0
    for step in STEPS:
        name = f"edge_{step * 1e9:g}ns"
        table = folder / f"{name}.txt"
        deck = "\n".join([f"* trim edge, {step * 1e9:g} ns largest step", text, ".control", "set num_threads=1",
                          "set wr_singlescale", "set wr_vecnames", "reset", f"set temp = {corner['temp']}",
                          f"tran {step:g} {WINDOW[1]:.9g} {WINDOW[0]:.9g} {step:g}",
                          f"wrdata {table} " + " ".join(f"v({node})" for node in NODES) + " i(vsupply)",
                          ".endc", ".end"]) + "\n"
        path = folder / f"{name}.sp"
        path.write_text(deck)
        try:
            poweron.run(path)
            stopped = None
        except poweron.SimulationFailed:
            found = STOP.search(path.with_suffix(".log").read_text())
            if not found:
                raise
            stopped = float(found[1])

        # read the last accepted point and the edge's figures
        rows = [line.split() for line in table.read_text().splitlines() if line.strip()]
        names, values = rows[0], [[float(value) for value in row] for row in rows[1:]]
        last = dict(zip(names, values[-1]))
        into = (last["time"] - rail.POWER_UP) * 1e9
        if stopped is None:
            through += 1
            column = names.index(f"v(xdut.xopen.xshift{SECOND}.nb)")
            latched = next(row[0] for row in values if row[0] > rail.POWER_UP and row[column] < 0.5 * last["v(vdd)"])
            print(f"{name}: runs through, shifter {SECOND} set {(latched - rail.POWER_UP) * 1e9:.2f} ns into the edge,"
                  f" vout {last['v(vout)']:.6f} V at the end", flush=True)
        else:
            print(f"{name}: stops at {stopped:.9g} s, last accepted point {into:.3f} ns into the edge", flush=True)
            for key in names[1:]:
                print(f"  {key:40s} {last[key]:.6g}")
    if not through:
        raise rail.SimulationFailed(f"the edge stops at every largest step ({', '.join(f'{step * 1e9:g} ns' for step in STEPS)})")
    print(f"runs_through = {through}")


rail.run(main)
