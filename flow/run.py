#!/usr/bin/env python3
import json
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
CONFIG = ROOT / "flow" / "config.mk"
DESIGN = Path("sky130hd") / "rx_logic" / "base"
SLACKS = ("setup_slack_slow_ns", "hold_slack_slow_ns", "setup_slack_fast_ns", "hold_slack_fast_ns")


class FlowError(RuntimeError):
    pass


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as problem:
        raise FlowError(f"cannot read {path}: {problem.strerror}") from None


def route_violations(route_log):
    """Violations after the last iteration of detailed routing."""
    lines = [line for line in read_text(route_log).splitlines() if "Number of violations" in line]
    if not lines:
        raise FlowError(f"{route_log}: no 'Number of violations' line")
    match = re.search(r"Number of violations\s*=\s*(\d+)\.?\s*$", lines[-1])
    if not match:
        raise FlowError(f"{route_log}: unreadable line {lines[-1]!r}")
    return int(match.group(1))


def corner_slacks(report):
    """The four worst slacks that corner_slack.tcl wrote, in ns."""
    found = {}
    for line in read_text(report).splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if not match or match.group(1) not in SLACKS:
            raise FlowError(f"{report}: unexpected line {line!r}")
        try:
            value = float(match.group(2))
        except ValueError:
            raise FlowError(f"{report}: {match.group(1)} is not a number ({match.group(2)!r})") from None
        if not math.isfinite(value) or abs(value) > 1e3:
            raise FlowError(f"{report}: {match.group(1)} = {match.group(2)}, so no path was timed")
        if match.group(1) in found:
            raise FlowError(f"{report}: {match.group(1)} given twice")
        found[match.group(1)] = value
    missing = [name for name in SLACKS if name not in found]
    if missing:
        raise FlowError(f"{report}: no {', '.join(missing)}")
    return {name: found[name] for name in SLACKS}


def design_size(metrics):
    """Standard cells and their area in um2 from the final report's metrics, tap cells left out (fill is never counted)."""
    try:
        values = json.loads(read_text(metrics))
    except json.JSONDecodeError as problem:
        raise FlowError(f"{metrics}: {problem}") from None
    if not isinstance(values, dict):
        raise FlowError(f"{metrics}: not a table of metrics")

    def metric(key):
        value = values.get(key)
        if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value) or value < 0:
            raise FlowError(f"{metrics}: no usable {key}")
        return value

    cells = metric("finish__design__instance__count__stdcell") - metric("finish__design__instance__count__class:tap_cell")
    area = metric("finish__design__instance__area__stdcell") - metric("finish__design__instance__area__class:tap_cell")
    if cells <= 0 or area <= 0:
        raise FlowError(f"{metrics}: no standard cells besides the taps")
    return {"cells": int(cells), "area_um2": area}


def run_flow(work, cores):
    for folder in ("logs", "reports", "results", "objects"):
        shutil.rmtree(work / folder, ignore_errors=True)
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"NUM_CORES={cores}"]
    with open(work / "flow.log", "w") as log:
        result = subprocess.run(command, cwd=work, stdout=log, stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise FlowError(f"the flow stopped with status {result.returncode}, see {work / 'flow.log'}")


def main():
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "flow")).resolve()
    work.mkdir(parents=True, exist_ok=True)
    cores = int(os.environ.get("NUM_CORES", min(4, os.cpu_count() or 1)))

    start = time.monotonic()
    run_flow(work, cores)
    wall = time.monotonic() - start
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)

    figures = {"route_violations": route_violations(work / "logs" / DESIGN / "5_2_route.log")}
    figures.update(corner_slacks(work / "reports" / DESIGN / "corner_slack.rpt"))
    figures.update(design_size(work / "logs" / DESIGN / "6_report.json"))
    figures["cpu_s"] = usage.ru_utime + usage.ru_stime
    figures["wall_s"] = wall
    figures["num_cores"] = cores
    for name, value in figures.items():
        print(f"{name} = {value:.4g}" if isinstance(value, float) else f"{name} = {value}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as problem:
        print(f"flow: {problem}", file=sys.stderr)
        sys.exit(1)
