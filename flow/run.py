#!/usr/bin/env python3
# Trim decoder flow run

import json
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow"
FLOW_HOME = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
PDK_ROOT = Path(os.environ.get("PDK_ROOT", "/opt/pdk"))
KIT_LIBERTY = PDK_ROOT / "ihp-sg13g2/libs.ref/sg13g2_stdcell/lib"
STAGE = "ihp-sg13g2/trim_decoder/base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE

CORNER_LIBERTY = {
    "slow": KIT_LIBERTY / "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": KIT_LIBERTY / "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

# One corner is loaded at a time, as sign-off does, and the parasitics are
# those that the flow extracted from the routed database with OpenRCX.
TIMING_SCRIPT = """\
read_liberty {liberty}
read_db {results}/6_final.odb
read_sdc {results}/6_final.sdc
read_spef {results}/6_final.spef
set_timing_derate -early 0.95
set_timing_derate -late 1.05
report_checks -path_delay {delay} -format full -digits 4
report_worst_slack -{delay} -digits 4
"""


def fail(message):
    print(f"error: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log, environment=None):
    with open(log, "w") as stream:
        result = subprocess.run(command, stdout=stream, stderr=subprocess.STDOUT,
                                env=environment, cwd=WORK)
    if result.returncode != 0:
        tail = Path(log).read_text().splitlines()[-20:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {result.returncode}, see {log}")


def route_violations():
    report = REPORTS / "5_route_drc.rpt"
    metrics = LOGS / "5_2_route.json"
    if not report.is_file() or not metrics.is_file():
        fail("the detailed router left no DRC report or no metrics")
    try:
        counted = json.loads(metrics.read_text())["detailedroute__route__drc_errors"]
    except (ValueError, KeyError) as error:
        fail(f"no violation count in {metrics}: {error}")
    if not isinstance(counted, int) or counted < 0:
        fail(f"unreadable violation count {counted!r} in {metrics}")

    # cross-check the metric against the entries of the report
    listed = len(re.findall(r"^\s*violation type:", report.read_text(), re.MULTILINE))
    if listed != counted:
        fail(f"the router counts {counted} violations but its report lists {listed}")
    return counted


def worst_slack(corner, delay):
    script = WORK / f"slack_{corner}.tcl"
    log = WORK / f"slack_{corner}.log"
    script.write_text(TIMING_SCRIPT.format(liberty=CORNER_LIBERTY[corner],
                                           results=RESULTS, delay=delay))
    run(["openroad", "-no_init", "-no_splash", "-threads", "1", "-exit", str(script)], log)
    text = log.read_text()
    if re.search(r"^\[?(ERROR|Error)", text, re.MULTILINE):
        fail(f"OpenROAD reported an error, see {log}")
    found = re.findall(rf"^worst slack {delay} (\S+)$", text, re.MULTILINE)
    if len(found) != 1:
        fail(f"no worst {delay} slack in {log}")
    try:
        slack = float(found[0])
    except ValueError:
        fail(f"unreadable worst {delay} slack {found[0]!r} in {log}")
    if abs(slack) > 1e6:
        fail(f"worst {delay} slack {slack} means no constrained path, see {log}")
    return slack


def main():
    for path in [FLOW_HOME / "Makefile", *CORNER_LIBERTY.values()]:
        if not path.is_file():
            fail(f"missing {path}")

    # start from an empty work folder
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # run the stock flow to the finished database
    print(f"running the flow in {WORK}", flush=True)
    environment = dict(os.environ, PDK_ROOT=str(PDK_ROOT))

    # keep the flow's make clear of the settings of a make that called this script
    for name in ["MAKEFLAGS", "MAKELEVEL", "MFLAGS", "MAKEOVERRIDES"]:
        environment.pop(name, None)
    run(["make", "-C", str(FLOW_HOME), f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
         f"WORK_HOME={WORK}", "NUM_CORES=2"], WORK / "flow.log", environment)
    for name in ["6_final.odb", "6_final.sdc", "6_final.spef", "6_final.gds"]:
        if not (RESULTS / name).is_file():
            fail(f"the flow wrote no {name}")
    print("flow finished", flush=True)

    # read the figures
    violations = route_violations()
    setup = worst_slack("slow", "max")
    hold = worst_slack("fast", "min")
    print(f"route_violations = {violations}")
    print(f"setup_slack_ns = {setup:.4f}")
    print(f"hold_slack_ns = {hold:.4f}")


if __name__ == "__main__":
    main()
