#!/usr/bin/env python3
import json
import math
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW = ROOT / "flow"
WORK = ROOT / "build" / "flow"
STAGE = Path("sky130hd") / "tarmon_trim" / "base"
RESULTS = WORK / "results" / STAGE
REPORTS = WORK / "reports" / STAGE
LOGS = WORK / "logs" / STAGE
LIBERTY = Path(os.environ.get("PDK_ROOT", "/opt/pdk")) / "sky130A/libs.ref/sky130_fd_sc_hd/lib"
CORNERS = {
    "slow": "sky130_fd_sc_hd__ss_n40C_1v60.lib",
    "fast": "sky130_fd_sc_hd__ff_n40C_1v95.lib",
}

STA = """\
define_corners slow fast
read_liberty -corner slow {slow}
read_liberty -corner fast {fast}
read_db {results}/6_final.odb
read_spef {results}/6_final.spef
set ::clock_tree_built 1
source {sdc}
if {{![check_setup -verbose]}} {{
    error "check_setup found unconstrained or unclocked paths"
}}
report_parasitic_annotation
foreach corner {{slow fast}} {{
    puts "slack $corner setup = [sta::worst_slack -corner $corner -max]"
    puts "slack $corner hold = [sta::worst_slack -corner $corner -min]"
    report_checks -path_delay min_max -scenes $corner -format full_clock_expanded
}}
"""


def fail(message):
    print(f"flow: {message}", file=sys.stderr)
    sys.exit(1)


def run(command, log):
    # a parallel make above would hand its job server to the flow's make, whose stages
    # are not safe to run side by side
    environment = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as output:
        status = subprocess.run(command, cwd=WORK, env=environment, stdout=output, stderr=subprocess.STDOUT).returncode
    if status:
        tail = Path(log).read_text().splitlines()[-30:]
        print("\n".join(tail), file=sys.stderr)
        fail(f"{command[0]} exited with {status}, log in {log.relative_to(ROOT)}")


def route_violations():
    report = REPORTS / "5_route_drc.rpt"
    metrics = LOGS / "5_2_route.json"
    for path in (report, metrics):
        if not path.is_file():
            fail(f"no {path.relative_to(ROOT)}")

    # the router leaves its report empty when routing is clean
    counted = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type"))
    recorded = json.loads(metrics.read_text()).get("detailedroute__route__drc_errors")
    if recorded is None:
        fail("5_2_route.json holds no detailedroute__route__drc_errors")
    if counted != recorded:
        fail(f"5_route_drc.rpt lists {counted} violations, the route metrics {recorded}")
    return counted


def slacks():
    # the flow must have timed the same Liberty that is read here
    final_log = (LOGS / "6_report.log").read_text() if (LOGS / "6_report.log").is_file() else ""
    for corner, library in CORNERS.items():
        if f"read_liberty -corner {corner} {LIBERTY / library}" not in final_log:
            fail(f"6_report.log shows no {library} at the {corner} corner")

    script = WORK / "sta.tcl"
    script.write_text(STA.format(
        slow=LIBERTY / CORNERS["slow"],
        fast=LIBERTY / CORNERS["fast"],
        results=RESULTS,
        sdc=FLOW / "tarmon_trim.sdc",
    ))
    log = WORK / "sta.log"
    run(["openroad", "-exit", "-no_init", "-threads", "1", str(script)], log)

    found = {}
    for line in log.read_text().splitlines():
        match = re.fullmatch(r"slack (slow|fast) (setup|hold) = (\S+)", line.strip())
        if match:
            found[(match[1], match[2])] = float(match[3])
    if len(found) != 4:
        fail(f"sta.log holds {len(found)} of the 4 slacks")
    return found


def main():
    if "FLOW_HOME" not in os.environ:
        fail("FLOW_HOME is not set")

    # a fresh work folder, so that no report of an earlier run is read
    shutil.rmtree(WORK, ignore_errors=True)
    WORK.mkdir(parents=True)

    # make runs from the work folder because the flow drops files into its own
    run(["make", "-f", os.path.join(os.environ["FLOW_HOME"], "Makefile"),
         f"DESIGN_CONFIG={FLOW / 'config.mk'}", f"WORK_HOME={WORK}", "NUM_CORES=1"],
        WORK / "flow.log")

    netlist = RESULTS / "6_final.v"
    if not netlist.is_file():
        fail("no 6_final.v")
    if not re.search(r"sky130_fd_sc_hd__dlclkp_1\s+clock_gate\b", netlist.read_text()):
        fail("the clock gate sky130_fd_sc_hd__dlclkp_1 clock_gate is missing from 6_final.v")

    violations = route_violations()
    found = slacks()

    # slacks are rounded down to the picosecond, so a small miss never prints as zero
    def picoseconds(value):
        return f"{math.floor(value * 1000) / 1000:.3f}"

    for (corner, check), slack in sorted(found.items()):
        print(f"{check}_{corner}_ns = {picoseconds(slack)}")
    print(f"violations = {violations}")
    print(f"worst_slack_ns = {picoseconds(min(found.values()))}")


if __name__ == "__main__":
    main()
