"""Bench decks, run from a power-up seed."""
import argparse
import re
import sys
from pathlib import Path

import poweron

sys.path.insert(0, str(poweron.ROOT))
from measure import MeasurementError  # noqa: E402
from measure.operating import regulated  # noqa: E402

FIGURE = re.compile(r"^\s*([a-z_]\w*)\s*=\s*(-?[0-9.]+(?:e[-+]?\d+)?)\s*$", re.I | re.M)
INCLUDE = re.compile(r"(?im)^\.include\s+(\S+)\s*$")


def inline(path, seen=()):
    """The deck's text with the project's own .include files read in."""
    if path in seen:
        raise poweron.SimulationFailed(f"{path} includes itself")
    text = path.read_text()

    def expand(match):
        other = (path.parent / match[1]).resolve()
        if not other.exists():
            raise poweron.SimulationFailed(f"{path.name}: no file {match[1]}")
        return inline(other, (*seen, path))

    return INCLUDE.sub(expand, text)


def split(text):
    """(title, circuit, control) of a deck."""
    title, _, body = text.partition("\n")
    control = re.search(r"(?ims)^\.control\b.*?^\.endc\b", body)
    if not control:
        raise poweron.SimulationFailed("the deck has no .control block")
    circuit = body[:control.start()] + body[control.end():]
    circuit = re.sub(r"(?im)^\.end\s*$", "", circuit)
    return title, circuit, control[0]


def simulate(folder, deck, title, circuit, control, extra=""):
    """Seed the deck from its own power-up, run it in folder, and print its figures."""
    folder.mkdir(parents=True, exist_ok=True)

    # The corner's .param lines come last, so that they win over the deck's defaults.
    netlist = f".include {poweron.environment('SIGNOFF_NETLIST')}"
    header = f".include {poweron.environment('SIGNOFF_HEADER')}"
    body = "\n".join([netlist, circuit, header, extra])
    seed, powered_up = poweron.seed(body, folder)

    run = folder / deck.name
    run.write_text("\n".join([f"* {title}", body, f".include {seed}", control, ".end"]) + "\n")
    log = poweron.run(run)
    vout, current = regulated(log, powered_up)
    print(f"operating point: vout {vout:.5f} V, load {current * 1e3:.4f} mA, regulating", flush=True)
    for name, value in FIGURE.findall(log):
        print(f"{name} = {value}")


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("deck")
    parser.add_argument("--each", help="NAME=V1,V2,...: one seeded run for each value of a .param")
    parser.add_argument("--post", help="measure.post figures to add")
    parser.add_argument("--core", default="rail_core", help="the cell of the IP's core")
    args = parser.parse_args()

    folder = Path(poweron.environment("SIGNOFF_DIR"))
    deck = Path(args.deck).resolve()
    title, circuit, control = split(poweron.with_core(inline(deck), args.core))
    print(f"{deck.name}: {title}", flush=True)

    # A latch or a start-up seldom changes state in a DC solve, so every value
    # of the parameter gets a power-up of its own.
    if args.each:
        name, _, values = args.each.partition("=")
        if not name or not values:
            raise poweron.SimulationFailed(f"--each {args.each}: write NAME=V1,V2")
        for value in values.split(","):
            print(f"{name} {value}:", flush=True)
            simulate(folder / f"{name}_{value}", deck, title, circuit, control, f".param {name}={value}")
    else:
        simulate(folder, deck, title, circuit, control)

    if args.post:
        from measure import post
        post.BENCHES[args.post](folder)


if __name__ == "__main__":
    try:
        main()
    except (poweron.SimulationFailed, MeasurementError, ValueError, OSError) as error:
        print(f"bench failed: {error}", file=sys.stderr)
        sys.exit(1)
