"""Operating points of the whole IP for the trim searches."""
import os
import re
import sys
from pathlib import Path

import poweron
from run import inline

ROOT = Path(__file__).resolve().parent.parent
CODES = range(16)
TARGET = 1.20
TRIM_LOAD = 2.5e-3
CLAMP = "min(max(v(vout)/0.3,0),1)"

DEFAULT_CODE = 8
NOMINAL_STEP = 17.5e-3

# power-up and dwell of the transients
POWER_UP = 70e-6
DWELL = 20e-6
SETTLED = 0.1e-3

# Held decks take up to 1 us steps, because the output only settles between
# edges. At ss_cold the trimmed bench's 30 readings print the same to 10 uV as
# with 200 ns steps, in 95 s instead of 168 s.
HELD_STEPS = (1e-6, poweron.STEP, poweron.FINE_STEP)

# trim pin edges while the part runs
TRIM_EDGE = 10e-9
GEAR = ".option method=gear reltol=1e-4"
TRAPEZOIDAL = ".option method=trap reltol=1e-4"

# supply and load stepping in the held transients
SUPPLY_EDGE = 10e-6
SUPPLY_DWELL = 30e-6
LOAD_EDGE = 2e-6

POINT = re.compile(r"^point (\d+) (\S+) (\S+)$", re.M)
TRIM_PIN = re.compile(r"(?m)^Vtrim(\d) trim\d 0 .*$")

# the cell of the IP's core: the drawn one, unless a bench is judged on the schematic
core = "rail_core"

SimulationFailed = poweron.SimulationFailed
environment = poweron.environment


def corner():
    return {
        "name": environment("SIGNOFF_CORNER"),
        "vdd": float(environment("SIGNOFF_VDD")),
        "temp": float(environment("SIGNOFF_TEMP")),
        "seed": os.environ.get("SIGNOFF_SEED", ""),
    }


def circuit(supply, load=TRIM_LOAD):
    """The bench fixture with a supply, the VCO load and the corner's header."""
    return "\n".join([
        f".include {environment('SIGNOFF_NETLIST')}",
        poweron.with_core(inline(ROOT / "benches" / "fixture.spice"), core),
        GEAR,
        "",
        "* supply, and the VCO load falling away below 0.3 V so that VOUT can't be pulled negative",
        f"Vsupply supply 0 {supply}",
        f"Vcurrent current 0 {load}",
        f"Bload vout 0 i=v(current)*{CLAMP}",
        f".include {environment('SIGNOFF_HEADER')}",
    ])


def pwl(points):
    return "pwl(" + " ".join(f"{time:.9g} {level:g}" for time, level in points) + ")"


def readings(index, end):
    """Control lines that print VOUT 0.1 us and 5 us before end."""
    return [f"meas tran late_{index} find v(vout) at={end - 0.1e-6:.9g}",
            f"meas tran early_{index} find v(vout) at={end - 5e-6:.9g}",
            f'echo "point {index} $&late_{index} $&early_{index}"']


def settled_values(log, count, path):
    """The late reading of each point, failing where one is missing or still moving."""
    found = {int(index): (float(late), float(early)) for index, late, early in POINT.findall(log)}
    if sorted(found) != list(range(count)):
        raise SimulationFailed(f"{path.name}: {count - len(found)} of {count} points gave no output")
    drift = max(abs(late - early) for late, early in found.values())
    if drift > SETTLED:
        raise SimulationFailed(f"{path.name}: the output still moves by {drift * 1e3:.3f} mV at the end of a point")
    return [found[index][0] for index in range(count)], drift


def outputs(codes, vdd, temp, name, load=TRIM_LOAD):
    """{code: vout} for the given codes, each from a power-up with its trim pins held.

    A code is applied as a strapped pin is, before the supply comes up, so no
    latch has to flip in a DC solve and no trim edge has to be integrated.
    """
    text = circuit(f"dc {vdd} pwl(0 0 20u {vdd})", load)

    def deck(step):
        # A reset returns to the header's temperature, so the temperature is set after it.
        lines = [f"* trim codes at {temp} C and {vdd} V", text, ".control", "set num_threads=1"]
        for index, code in enumerate(codes):
            lines += [f"alterparam code = {code}", "reset", f"set temp = {temp}", f"tran {step:g} {POWER_UP:g}",
                      *readings(index, POWER_UP), "destroy all"]
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    values, drift = settled_values(poweron.run_stepped(path, deck, HELD_STEPS), len(codes), path)
    print(f"{name}: codes {', '.join(map(str, codes))}, largest change over the last 5 us {drift * 1e3:.3f} mV", flush=True)
    return dict(zip(codes, values))


def stepped(codes, vdd, temp, name, load=TRIM_LOAD):
    """{code: vout} for the codes applied one after another while the part runs.

    The first code is on the pins before the supply comes up. Each later code
    is driven onto the pins as a tester does, through the pins' 1 kohm, and
    its output is read at the end of its dwell.
    """
    ends = [POWER_UP + index * DWELL for index in range(len(codes))]
    pins = {}
    for bit in range(4):
        levels = [(code >> bit) & 1 for code in codes]
        points = [(0.0, levels[0])]
        for index in range(1, len(codes)):
            if levels[index] != levels[index - 1]:
                points += [(ends[index - 1], levels[index - 1]), (ends[index - 1] + TRIM_EDGE, levels[index])]
        pins[bit] = "pwl(" + " ".join(f"{time:.9g} {{dvdd*{level}}}" for time, level in points) + ")"
    text = TRIM_PIN.sub(lambda match: f"Vtrim{match[1]} trim{match[1]} 0 {pins[int(match[1])]}",
                        circuit(f"dc {vdd} pwl(0 0 20u {vdd})", load))
    if len(TRIM_PIN.findall(text)) != 4:
        raise SimulationFailed("the bench fixture does not have the four trim pin sources")

    def deck(step, body=text):
        lines = [f"* trim codes stepped at {temp} C and {vdd} V", body, ".control", "set num_threads=1",
                 "reset", f"set temp = {temp}", f"tran {step:g} {ends[-1]:.9g}"]
        for index, end in enumerate(ends):
            lines += readings(index, end)
        return "\n".join(lines + [".endc", ".end"]) + "\n"

    # Second-order Gear can fail its Newton solve on a trim edge at every node
    # at once (ss_cold, code 4 to 5, at 200 and 50 ns), so the trapezoidal rule
    # takes the deck over, and the log says so.
    path = Path(environment("SIGNOFF_DIR")) / f"{name}.sp"
    try:
        log = poweron.run_stepped(path, deck)
    except SimulationFailed as error:
        if "imestep too small" not in str(error):
            raise
        print(f"{path.name} stopped under Gear; rerunning under the trapezoidal rule at "
              f"{poweron.FINE_STEP * 1e9:g} ns steps", flush=True)
        path.write_text(deck(poweron.FINE_STEP, text.replace(GEAR, TRAPEZOIDAL)))
        log = poweron.run(path)
    values, drift = settled_values(log, len(codes), path)
    print(f"{name}: codes {', '.join(map(str, codes))} stepped, largest change over the last 5 us {drift * 1e3:.3f} mV",
          flush=True)
    return dict(zip(codes, values))


def search(vdd, temp):
    """(code nearest to TARGET, {code: vout} of the codes tried).

    The search starts at the default code, jumps by the nominal step and then
    walks until the nearest code tried has a tried neighbour on each side
    (or is an end code). The output rises with the code, so that code is the
    nearest of all 16.
    """
    sys.path.insert(0, str(ROOT))
    from measure.trim import nearest_code

    found = outputs([DEFAULT_CODE], vdd, temp, "search_8")
    guess = DEFAULT_CODE + round((TARGET - found[DEFAULT_CODE]) / NOMINAL_STEP)
    wanted = [min(max(guess, CODES[0]), CODES[-1])]
    while True:
        wanted = [code for code in wanted if code in CODES and code not in found]
        if wanted:
            found |= outputs(wanted, vdd, temp, f"search_{'_'.join(map(str, wanted))}")
        tried = sorted(found)
        best = tried[nearest_code([found[code] for code in tried], TARGET)]
        wanted = [code for code in (best - 1, best + 1) if code in CODES and code not in found]
        if not wanted:
            return best, found


def settled(code, points, name):
    """Vout at each (vdd, temp, load) point with the code held, from one transient a temperature.

    Each transient powers up at the highest supply, then steps the supply down
    and the load across, and reads the output at the end of each dwell.
    Supply edges in either direction are the line_step bench's matter.
    """
    folder = Path(environment("SIGNOFF_DIR"))
    found = {}
    for temp in dict.fromkeys(temp for _, temp, _ in points):
        # order the points: supply falling, load zig-zagging
        supplies = sorted({vdd for vdd, at, _ in points if at == temp}, reverse=True)
        states = []
        for index, vdd in enumerate(supplies):
            loads = sorted({load for level, at, load in points if at == temp and level == vdd})
            states += [(vdd, load) for load in (loads if index % 2 == 0 else loads[::-1])]

        # piecewise-linear supply and load, one dwell a point
        supply, load = [(0.0, 0.0), (20e-6, states[0][0])], [(0.0, states[0][1])]
        ends, start = [], POWER_UP
        for index, (vdd, current) in enumerate(states):
            dwell = DWELL
            if index and vdd != states[index - 1][0]:
                supply += [(start, states[index - 1][0]), (start + SUPPLY_EDGE, vdd)]
                dwell = SUPPLY_DWELL
            if index and current != states[index - 1][1]:
                load += [(start, states[index - 1][1]), (start + LOAD_EDGE, current)]
            start += dwell
            ends.append(start)
        text = circuit(f"dc {states[0][0]} {pwl(supply)}", pwl(load) if len(load) > 1 else f"{load[0][1]:g}")

        # read each point at the end of its dwell
        def deck(step):
            lines = [f"* code {code} held at {temp} C", text, ".control", "set num_threads=1",
                     f"alterparam code = {code}", "reset", f"set temp = {temp}", f"tran {step:g} {ends[-1]:.9g}"]
            for index, end in enumerate(ends):
                lines += readings(index, end)
            return "\n".join(lines + [".endc", ".end"]) + "\n"

        path = folder / f"{name}_{temp}C.sp"
        values, _ = settled_values(poweron.run_stepped(path, deck, HELD_STEPS), len(states), path)
        found |= {(vdd, temp, current): value for (vdd, current), value in zip(states, values)}
        print(f"  {temp} C: {len(states)} points settled", flush=True)
    return [found[point] for point in points]


def run(main):
    """Exit non-zero on any failure, so that signoff counts the run as failed."""
    try:
        main()
    except (SimulationFailed, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
