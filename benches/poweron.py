"""Operating points seeded from a simulated power-up."""
import os
import re
import subprocess
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
RAMP = 20e-6
SETTLE = 150e-6
KEPT = 1e-6
STEP = 200e-9
FINE_STEP = 50e-9

# lines of an ngspice log that make its results worthless
ERROR = re.compile(r"^\s*(Error|ERROR|Fatal)\b|Timestep too small|timestep too small|simulation\(s\) aborted|"
                   r"singular matrix|no such vector|Transient op|unknown subckt|Unable to find definition|"
                   r"is not a valid .* line|Undefined parameter", re.M)
# a singular matrix in an operating point that ngspice then finds by stepping
RECOVERED = re.compile(r"singular matrix.*\n\s*Note: Starting (dynamic gmin|true gmin|spice3 gmin|source) stepping")
SUPPLY = re.compile(r"(?im)^Vsupply\s+supply\s+0\s+.*$")
CORE = re.compile(r"(?m)^\+ rail_core\s*$")


class SimulationFailed(RuntimeError):
    pass


def environment(name):
    value = os.environ.get(name)
    if value is None:
        raise SimulationFailed(f"{name} is not set; run this bench through signoff")
    return value


def with_core(text, core):
    """The text with the IP's core instance taking the cell core.

    The whole IP takes the drawn core, rail_core; the benches that the
    specification judges on the schematic take rail_core_schematic.
    """
    if len(CORE.findall(text)) != 1:
        raise SimulationFailed("the circuit needs exactly one instance of rail_core")
    return CORE.sub(f"+ {core}", text)


def run(path):
    """Run one deck with ngspice in its own folder and return the log. Raises on any error line."""
    # No wall-clock limit here: signoff's own time-out ends a run that hangs,
    # so that no result depends on how fast the machine is.
    done = subprocess.run(["ngspice", "-b", str(path)], cwd=path.parent, capture_output=True, text=True)
    log = done.stdout + done.stderr
    path.with_suffix(".log").write_text(log)
    problem = next((match for match in ERROR.finditer(log)
                    if not RECOVERED.match(log, match.start())), None)
    if done.returncode != 0 or problem:
        raise SimulationFailed(f"ngspice failed in {path.name}: {problem[0].strip() if problem else 'exit ' + str(done.returncode)}")
    return log


def run_stepped(path, deck, steps=(STEP, FINE_STEP)):
    """Write deck(step) to path and run it, once more with each finer step if it stops.

    At ss_cold the release of the amplifier's start-up mute near VOUT = 0.9 V
    can stop Gear integration at 200 ns steps.
    """
    for index, step in enumerate(steps):
        path.write_text(deck(step))
        try:
            return run(path)
        except SimulationFailed as error:
            if index == len(steps) - 1 or "imestep too small" not in str(error):
                raise
            print(f"{path.name} stopped early; rerunning with {steps[index + 1] * 1e9:g} ns steps", flush=True)


def seed(circuit, folder, name="poweron"):
    """(.nodeset file, vout) for every node, taken at the end of a slow power-up of circuit.

    The whole IP's DC solve fails often, because its start-up paths make source
    stepping leave the working branch. A transient from a dead supply follows
    the real start-up, and a solve seeded from its last point converges at once.
    """
    if len(SUPPLY.findall(circuit)) != 1:
        raise SimulationFailed("the circuit needs exactly one 'Vsupply supply 0 ...' line to ramp")
    vdd = re.match(r"(?i)Vsupply\s+supply\s+0\s+(?:dc\s+)?(\S+)", SUPPLY.search(circuit)[0])[1]
    ramped = SUPPLY.sub(f"Vsupply supply 0 dc {vdd} pwl(0 0 {RAMP:g} {vdd})", circuit)
    table = folder / f"{name}.txt"
    deck = folder / f"{name}.sp"

    def text(step):
        return "\n".join([
            "* power-up for the operating point seed",
            ramped,
            ".control",
            "set num_threads=1",
            "set wr_singlescale",
            "set wr_vecnames",
                # Only the last microsecond is kept: a table of every node at every
            # step of the power-up runs to tens of megabytes a seed.
            f"tran {step:g} {SETTLE:g} {SETTLE - KEPT:g} {step:g}",
            "remzerovec",
            f"wrdata {table} all",
            ".endc",
            ".end",
        ]) + "\n"
    run_stepped(deck, text)

    # Take every plain node voltage at the last time point, the trim logic and
    # level shifters included. Every seed is powered up at its deck's own code,
    # and at ss_cold Newton can't raise the logic and the latches from 0 V, so
    # an unseeded trim path sends the solve to ngspice's transient fallback.
    rows = [line.split() for line in table.read_text().splitlines() if line.strip()]
    if len(rows) < 3 or any(len(row) != len(rows[0]) for row in rows[1:]):
        raise SimulationFailed(f"{table.name} is not a complete wrdata table")
    names, last = rows[0], rows[-1]
    if names[0] != "time" or abs(float(last[0]) - SETTLE) > 1e-9:
        raise SimulationFailed(f"{table.name} does not end at {SETTLE:g} s")
    lines = [f".nodeset v({node})={float(value):.7g}" for node, value in zip(names[1:], last[1:])
             if node != "time" and "#" not in node and not node.startswith("i(") and not node.endswith("branch")]
    if not any(line.startswith(".nodeset v(vout)=") for line in lines):
        raise SimulationFailed(f"{table.name} has no vout")
    vout = float(next(line for line in lines if line.startswith(".nodeset v(vout)=")).split("=")[1])
    print(f"power-up seed: vout {vout:.4f} V after {SETTLE * 1e6:g} us", flush=True)
    path = folder / f"{name}.nodeset.spice"
    path.write_text("* seed from the power-up transient\n" + "\n".join(lines) + "\n")
    return path, vout

