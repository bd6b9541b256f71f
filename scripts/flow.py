#!/usr/bin/env python3
# ----------------------------------------------------------------------------
# flow.py : controller through the stock flow, with corner timing
# ----------------------------------------------------------------------------

import argparse
import json
import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "tg_ctrl" / "config.mk"
SDC = ROOT / "flow" / "tg_ctrl" / "constraint.sdc"
DESIGN = "tg_ctrl"
PLATFORM = "ihp-sg13g2"

CORNER_LIBERTY = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}

SLACK_LINE = re.compile(r"^slack_(setup|hold) = (\S+)$")


class FlowError(Exception):
    pass


# ----------------------------------------------------------------------------
# Figures from the flow's own files
# ----------------------------------------------------------------------------

def route_violations(metrics_text):
    """Detailed-routing violations left after the last iteration."""
    try:
        metrics = json.loads(metrics_text)
    except json.JSONDecodeError as error:
        raise FlowError(f"route metrics are not JSON: {error}")
    value = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(value, int) or value < 0:
        raise FlowError("route metrics hold no detailedroute__route__drc_errors count")
    return value


def corner_slack(report_text):
    """Worst of the setup and hold slack in one corner's report, in ns."""
    slacks = {}
    for line in report_text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"garbled slack line: {line.strip()}")
        if match.group(1) in slacks:
            raise FlowError(f"two {match.group(1)} slack lines")
        slacks[match.group(1)] = value
    missing = {"setup", "hold"} - slacks.keys()
    if missing:
        raise FlowError("no " + " or ".join(sorted(missing)) + " slack in the timing report")
    if any(value != value or abs(value) > 1e6 for value in slacks.values()):
        raise FlowError("unconstrained or infinite slack in the timing report")
    return min(slacks.values())


# ----------------------------------------------------------------------------
# Timing, one corner at a time
# ----------------------------------------------------------------------------

STA_SCRIPT = """\
read_liberty {liberty}
read_verilog {netlist}
link_design {design}
read_spef {spef}
set ::clock_tree_built 1
source {sdc}
set_timing_derate -early 0.95
set_timing_derate -late  1.05
report_checks -path_delay max -digits 4
report_checks -path_delay min -digits 4
puts "check_setup begin"
check_setup -verbose -unconstrained_endpoints -no_clock -multiple_clock -loops -generated_clocks
puts "check_setup end"
puts "slack_setup = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd max]]]"
puts "slack_hold = [format %.4f [sta::time_sta_ui [sta::worst_slack_cmd min]]]"
exit
"""


def time_corner(corner, results, platform_dir, out_dir):
    spef = results / "6_final.spef"
    netlist = results / "6_final.v"
    for path in (spef, netlist):
        if not path.is_file():
            raise FlowError(f"missing {path}")
    script = out_dir / f"sta_{corner}.tcl"
    script.write_text(STA_SCRIPT.format(
        liberty=platform_dir / "lib" / CORNER_LIBERTY[corner], netlist=netlist,
        design=DESIGN, spef=spef, sdc=SDC))
    log = out_dir / f"sta_{corner}.log"
    with open(log, "w") as handle:
        status = subprocess.run(["sta", "-no_init", "-no_splash", "-exit", str(script)],
                                stdout=handle, stderr=subprocess.STDOUT).returncode
    text = log.read_text()
    if status != 0:
        raise FlowError(f"sta failed at {corner}, see {log}")
    if re.search(r"^(Error|\[ERROR)", text, re.MULTILINE):
        raise FlowError(f"sta reported an error at {corner}, see {log}")
    match = re.search(r"^check_setup begin\n(.*?)^check_setup end$", text, re.MULTILINE | re.DOTALL)
    if not match or match.group(1).strip():
        raise FlowError(f"check_setup is not clean at {corner}, see {log}")
    return corner_slack(text)


# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--work", default=str(ROOT / "build" / "flow"))
    parser.add_argument("--cores", default="2")
    parser.add_argument("--skip-flow", action="store_true")
    args = parser.parse_args()

    flow_home = Path(os.environ.get("FLOW_HOME", "/opt/orfs/flow"))
    work = Path(args.work).resolve()
    work.mkdir(parents=True, exist_ok=True)
    results = work / "results" / PLATFORM / DESIGN / "base"
    logs = work / "logs" / PLATFORM / DESIGN / "base"

    try:
        if not args.skip_flow:
            with open(work / "flow.log", "w") as handle:
                status = subprocess.run(
                    ["make", "-C", str(flow_home), "-f", str(flow_home / "Makefile"),
                     f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", f"NUM_CORES={args.cores}"],
                    stdout=handle, stderr=subprocess.STDOUT).returncode
            if status != 0:
                raise FlowError(f"the flow failed, see {work / 'flow.log'}")
        if not (results / "6_final.odb").is_file():
            raise FlowError(f"no routed result in {results}")

        metrics = logs / "5_2_route.json"
        if not metrics.is_file():
            raise FlowError(f"missing {metrics}")
        violations = route_violations(metrics.read_text())
        slacks = {corner: time_corner(corner, results, flow_home / "platforms" / PLATFORM, work)
                  for corner in CORNER_LIBERTY}
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    print(f"violations = {violations}")
    print(f"slack_slow_ns = {slacks['slow']:.4f}")
    print(f"slack_fast_ns = {slacks['fast']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
