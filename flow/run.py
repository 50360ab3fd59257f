#!/usr/bin/env python3

import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "sar_logic"
CORNERS = ("slow", "fast")


class FlowError(Exception):
    pass


def need_env(name):
    value = os.environ.get(name, "")
    if not value or not Path(value).is_dir():
        raise FlowError(f"${name} is not set to a folder")
    return Path(value)


def read(path):
    if not path.is_file():
        raise FlowError(f"{path} is missing")
    return path.read_text(errors="replace")


def run_flow(flow_home, work, log):
    command = [
        "make", "-C", str(flow_home),
        f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
        f"WORK_HOME={work}",
        f"FILADDER_ROOT={ROOT}",
        "NUM_CORES=2",
        "finish",
    ]
    start = time.monotonic()
    with open(log, "w") as output:
        result = subprocess.run(command, stdout=output, stderr=subprocess.STDOUT)
    elapsed = time.monotonic() - start
    if result.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-20:]
        sys.stderr.write("\n".join(tail) + "\n")
        raise FlowError(f"make finish exited with {result.returncode}, see {log}")
    return elapsed


def route_violations(logs):
    metrics = json.loads(read(logs / "5_2_route.json"))
    count = metrics.get("detailedroute__route__drc_errors")
    if not isinstance(count, int):
        raise FlowError("5_2_route.json has no detailed-route violation count")
    return count


# the final report's session loads 6_1_fill.sdc, which every stage has carried forward from
# flow/sar_logic.sdc, and flow/corners.tcl writes 6_corners.rpt in that session one scene at
# a time, so the slack there is derated; the run fails unless that SDC holds both derates
def derate_pct(results):
    sdc = read(results / "6_1_fill.sdc")
    factors = {}
    for kind in ("early", "late"):
        found = re.findall(rf"^set_timing_derate -{kind} ([0-9.]+)\s*$", sdc, re.M)
        if len(found) != 1:
            raise FlowError(f"6_1_fill.sdc holds {len(found)} plain -{kind} derates, not one")
        factors[kind] = float(found[0])
    late = (factors["late"] - 1) * 100
    early = (1 - factors["early"]) * 100
    if abs(late - early) > 1e-6:
        raise FlowError(f"derate is {early:g} % early and {late:g} % late")
    return round(late, 6)


def slacks(reports):
    text = read(reports / "6_corners.rpt")
    figures = {}
    for check in ("setup", "hold"):
        for corner in CORNERS:
            name = f"{check}_slack_{corner}_ns"
            found = re.findall(rf"^{name} = (-?[0-9.]+)$", text, re.M)
            if len(found) != 1:
                raise FlowError(f"6_corners.rpt has no single {name}")
            figures[name] = float(found[0])
    return figures


def power_uw(reports):
    text = read(reports / "6_finish.rpt")
    section = text.split("finish report_power", 1)
    if len(section) != 2:
        raise FlowError("6_finish.rpt has no power report")
    figures = {}
    for corner in CORNERS:
        found = re.search(rf"^Corner: {corner}\n.*?^Total\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)",
                          section[1], re.M | re.S)
        if not found:
            raise FlowError(f"6_finish.rpt has no total power at the {corner} corner")
        figures[corner] = float(found.group(4)) * 1e6
    return figures


def area(logs):
    metrics = json.loads(read(logs / "6_report.json"))
    keys = {
        "cells": "finish__design__instance__count__stdcell",
        "cell_area_um2": "finish__design__instance__area__stdcell",
        "core_area_um2": "finish__design__core__area",
        "die_area_um2": "finish__design__die__area",
        "utilisation_pct": "finish__design__instance__utilization",
    }
    figures = {}
    for name, key in keys.items():
        if not isinstance(metrics.get(key), (int, float)):
            raise FlowError(f"6_report.json has no {key}")
        figures[name] = metrics[key]
    figures["utilisation_pct"] *= 100
    return figures


def main():
    flow_home = need_env("FLOW_HOME")
    need_env("PDK_ROOT")
    base = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build" / "flow")
    work = base.resolve() / "orfs"
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    elapsed = run_flow(flow_home, work, work / "flow.log")

    tail = Path("sky130hd") / DESIGN / "base"
    results, reports, logs = (work / kind / tail for kind in ("results", "reports", "logs"))
    if not (results / "6_final.gds").is_file():
        raise FlowError("the flow left no 6_final.gds")

    figures = {"route_violations": route_violations(logs), "derate_pct": derate_pct(results)}
    figures.update(slacks(reports))

    # activity from flow/activity.tcl: clock at 6 MHz, cmp 0.5 transitions a cycle, reset
    # and speed held; the fast corner's total is the larger and stands as power_uw
    power = power_uw(reports)
    figures["power_uw"] = power["fast"]
    figures["power_slow_uw"] = power["slow"]

    figures.update(area(logs))
    figures["run_time_s"] = elapsed

    for name, value in figures.items():
        print(f"{name} = {value:.5g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except (FlowError, OSError, ValueError) as error:
        sys.exit(f"flow: {error}")
