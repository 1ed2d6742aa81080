#!/usr/bin/env python3
"""Run the stock OpenROAD flow on pocband_cal and print its sign-off figures."""

import json
import os
import re
import shutil
import subprocess
import sys

ROOT = os.path.dirname(os.path.dirname(os.path.abspath(__file__)))
FLOW_DIR = os.path.join(ROOT, "flow")
WORK = os.path.join(ROOT, "build", "flow")
CORES = "2"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")

# power at the typical library, where the specification sets it
POWER_CORNER = "typical"
LIBRARY_CORNERS = CORNERS + (POWER_CORNER,)

# the flow's own corners, with the routed parasitics
STA_SCRIPT = """\
set results $::env(RESULTS)
define_corners slow fast typical
read_liberty -corner slow $::env(SLOW_LIB)
read_liberty -corner fast $::env(FAST_LIB)
read_liberty -corner typical $::env(TYPICAL_LIB)
read_db $results/6_final.odb
read_sdc $::env(SDC)
set_propagated_clock [all_clocks]
read_spef $results/6_final.spef
foreach corner {slow fast} {
  puts "slack setup $corner = [sta::worst_slack -max -scene $corner]"
  puts "slack hold $corner = [sta::worst_slack -min -scene $corner]"
}
report_checks -path_delay min_max -scene slow
report_checks -path_delay min_max -scene fast
puts "power report typical"
report_power -scene typical
puts "power report end"
"""

SLACK_LINE = re.compile(r"^slack (\w+) (\w+) = (\S+)$")


class FigureError(Exception):
    pass


def read_slacks(text):
    """Worst setup and hold slack in ns over both corners, from the STA log."""
    slacks = {}
    for line in text.splitlines():
        match = SLACK_LINE.match(line.strip())
        if not match:
            continue
        check, corner, value = match.groups()
        if check not in CHECKS or corner not in CORNERS:
            raise FigureError(f"unexpected slack line: {line.strip()}")
        if (check, corner) in slacks:
            raise FigureError(f"slack {check} {corner} given twice")
        try:
            slacks[check, corner] = float(value)
        except ValueError:
            raise FigureError(f"unreadable slack: {line.strip()}") from None
        # an unconstrained design reports a huge slack, which is not a pass
        if not abs(slacks[check, corner]) < 1e6:
            raise FigureError(f"slack {check} {corner} is {value}, nothing is timed")
    missing = [f"{check} {corner}" for check in CHECKS for corner in CORNERS
               if (check, corner) not in slacks]
    if missing:
        raise FigureError("no slack for " + ", ".join(missing))
    return {check: min(slacks[check, corner] for corner in CORNERS) for check in CHECKS}


def read_power(text):
    """Total power in mW at the typical corner, from the report_power table in the STA log."""
    lines = text.splitlines()
    try:
        start = lines.index("power report typical")
        end = lines.index("power report end", start)
    except ValueError:
        raise FigureError("no typical power report in the STA log") from None
    totals = [line.split() for line in lines[start + 1:end] if line.startswith("Total")]
    if len(totals) != 1:
        raise FigureError(f"expected one Total line in the power report, found {len(totals)}")
    fields = totals[0]
    if len(fields) != 6 or not fields[5].endswith("%"):
        raise FigureError(f"unexpected Total line: {' '.join(fields)}")
    try:
        watts = float(fields[4])
    except ValueError:
        raise FigureError(f"unreadable total power: {fields[4]}") from None
    if not 0 < watts < 1:
        raise FigureError(f"total power {fields[4]} W is not a power")
    return watts * 1e3


def read_violations(route_metrics):
    """Routing DRC errors plus antenna violations after detailed routing."""
    total = 0
    for key in ("detailedroute__route__drc_errors",
                "detailedroute__antenna__violating__nets"):
        if key not in route_metrics:
            raise FigureError(f"route metrics lack {key}")
        value = route_metrics[key]
        if isinstance(value, bool) or not isinstance(value, int) or value < 0:
            raise FigureError(f"{key} is {value!r}, not a count")
        total += value
    return total


def read_libraries(text):
    """Liberty file of each corner, from the flow's print-VARIABLE lines."""
    libraries = {}
    for line in text.splitlines():
        name, _, value = line.partition(":")
        corner = name.strip().removesuffix("_LIB_FILES").lower()
        if corner in LIBRARY_CORNERS and name.strip().endswith("_LIB_FILES"):
            files = value.split()
            if len(files) != 1 or not files[0].endswith(".lib"):
                raise FigureError(f"expected one Liberty file for {corner}: {line.strip()}")
            libraries[corner] = files[0]
    missing = [corner for corner in LIBRARY_CORNERS if corner not in libraries]
    if missing:
        raise FigureError("no Liberty file for " + ", ".join(missing))
    return libraries


def run(command, log, env=None):
    with open(log, "w") as out:
        result = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, env=env)
    if result.returncode != 0:
        with open(log) as text:
            sys.stderr.write("".join(text.readlines()[-30:]))
        raise FigureError(f"{command[0]} exited {result.returncode}, see {log}")


def main():
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home:
        raise FigureError("FLOW_HOME is not set")

    # start clean, because the stock flow skips stages whose results exist
    shutil.rmtree(WORK, ignore_errors=True)
    os.makedirs(WORK)

    make = ["make", "-C", flow_home,
            f"DESIGN_CONFIG={FLOW_DIR}/config.mk",
            f"WORK_HOME={WORK}",
            f"NUM_CORES={CORES}"]
    run(make, os.path.join(WORK, "flow.log"))

    corners_log = os.path.join(WORK, "corners.log")
    run(make + ["print-SLOW_LIB_FILES", "print-FAST_LIB_FILES", "print-TYPICAL_LIB_FILES"], corners_log)
    with open(corners_log) as text:
        libraries = read_libraries(text.read())

    results = os.path.join(WORK, "results", "sky130hd", "pocband_cal", "base")
    logs = os.path.join(WORK, "logs", "sky130hd", "pocband_cal", "base")
    script = os.path.join(WORK, "sta.tcl")
    with open(script, "w") as out:
        out.write(STA_SCRIPT)
    env = dict(os.environ, RESULTS=results, SDC=os.path.join(FLOW_DIR, "constraint.sdc"),
               SLOW_LIB=libraries["slow"], FAST_LIB=libraries["fast"],
               TYPICAL_LIB=libraries["typical"])
    sta_log = os.path.join(WORK, "sta.log")
    run(["openroad", "-no_init", "-threads", CORES, "-exit", script], sta_log, env)

    with open(sta_log) as text:
        sta_text = text.read()
    slacks = read_slacks(sta_text)
    power = read_power(sta_text)
    try:
        with open(os.path.join(logs, "5_2_route.json")) as text:
            route_metrics = json.load(text)
    except (OSError, ValueError) as error:
        raise FigureError(f"route metrics unreadable: {error}") from None
    violations = read_violations(route_metrics)

    print(f"setup_slack_ns = {slacks['setup']:.4f}")
    print(f"hold_slack_ns = {slacks['hold']:.4f}")
    print(f"violations = {violations}")
    print(f"power_mw = {power:.4f}")


if __name__ == "__main__":
    try:
        main()
    except FigureError as error:
        sys.exit(f"flow: {error}")
