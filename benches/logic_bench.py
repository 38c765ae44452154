#!/usr/bin/env python3
# Trim logic bench in Icarus

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches" / "logic"
STDCELL_VERILOG = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"

# Use the Icarus 13 install, because /usr/bin holds an older release.
IVERILOG = "/usr/local/bin/iverilog"
VVP = "/usr/local/bin/vvp"

VIEWS = {
    "rtl": ([], [ROOT / "rtl" / "trim_decoder.sv"]),
    "netlist": (
        ["-DNETLIST"],
        [ROOT / "build" / "rtl" / "trim_decoder.v",
         STDCELL_VERILOG / "sg13g2_stdcell.v",
         STDCELL_VERILOG / "sg13g2_udp.v"],
    ),
}

# top module, result name and the number of checks each run must report
BENCH_RUNS = {
    "trim_decoder_tb": ("failures", 48),
    "trim_decoder_reset_tb": ("reset_unknowns", None),
}


class BenchError(Exception):
    pass


def parse_result(text, name):
    lines = [line for line in text.splitlines() if re.match(rf"\s*{name}\s*=", line)]
    if len(lines) != 1:
        raise BenchError(f"expected one '{name} = N' line, found {len(lines)}")
    match = re.fullmatch(rf"\s*{name}\s*=\s*(\d+)\s*", lines[0])
    if not match:
        raise BenchError(f"can't parse '{lines[0].strip()}'")
    return int(match.group(1))


def parse_checks(text):
    counts = re.findall(r"^(\d+) checks$", text, flags=re.M)
    if len(counts) != 1:
        raise BenchError(f"expected one 'N checks' line, found {len(counts)}")
    return int(counts[0])


def run(command, log):
    result = subprocess.run(command, cwd=ROOT, capture_output=True, text=True)
    log.write_text(" ".join(map(str, command)) + "\n" + result.stdout + result.stderr)
    if result.returncode != 0:
        tail = (result.stdout + result.stderr).splitlines()[-20:]
        raise BenchError(f"{Path(command[0]).name} exited with {result.returncode} (log {log})\n" + "\n".join(tail))
    return result.stdout


def simulate(top, view, work):
    defines, sources = VIEWS[view]
    name, expected_checks = BENCH_RUNS[top]
    image = work / f"{top}.{view}.vvp"

    # compile the bench around this view
    run([IVERILOG, "-g2012", *defines, "-I", BENCHES, "-s", top, "-o", image,
         BENCHES / f"{top}.sv", *sources], work / f"{top}.{view}.compile.log")

    # simulate and echo the progress
    output = run([VVP, "-n", image], work / f"{top}.{view}.log")
    for line in output.splitlines():
        if not re.match(rf"\s*{name}\s*=", line):
            print(f"  {view}: {line}")

    value = parse_result(output, name)
    if expected_checks is not None:
        checks = parse_checks(output)
        if checks != expected_checks:
            raise BenchError(f"{top} on the {view} made {checks} checks, not {expected_checks}")
    print(f"{top} on the {view}: {name} {value}", flush=True)
    return value


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "logic_bench").resolve()
    work.mkdir(parents=True, exist_ok=True)

    # synthesise the netlist if the RTL is newer
    if subprocess.run(["make", "-s", "--no-print-directory", "logic"], cwd=ROOT).returncode != 0:
        print("logic_bench: make logic failed", file=sys.stderr)
        return 1

    totals = {name: 0 for name, _ in BENCH_RUNS.values()}
    try:
        for top, (name, _) in BENCH_RUNS.items():
            for view in VIEWS:
                totals[name] += simulate(top, view, work)
    except BenchError as error:
        print(f"logic_bench: {error}", file=sys.stderr)
        return 1

    for name, total in totals.items():
        print(f"{name} = {total}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
