#!/usr/bin/env python3
import os
import re
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parents[1]
DESIGN = "nukspur_logic"
PLATFORM = "sky130hd"
CORNERS = ["slow", "fast"]


class FlowError(Exception):
    pass


def stage_run_folder(run):
    # Only what this script makes is removed, because the sign-off keeps its command log in the same folder.
    shutil.rmtree(run / "src", ignore_errors=True)
    shutil.rmtree(run / "work", ignore_errors=True)
    (run / "flow.log").unlink(missing_ok=True)
    source = run / "src"
    source.mkdir(parents=True)
    shutil.copytree(ROOT / "rtl", source / "rtl", ignore=shutil.ignore_patterns("cosim"))
    shutil.copytree(ROOT / "flow", source / "flow", ignore=shutil.ignore_patterns("__pycache__"))
    return source / "flow" / "config.mk"


def run_flow(run, config):
    flow_home = os.environ.get("FLOW_HOME", "/opt/orfs/flow")
    makefile = Path(flow_home) / "Makefile"
    if not makefile.is_file():
        raise FlowError(f"no flow at {makefile}; set FLOW_HOME")
    environment = dict(os.environ, TMPDIR="/tmp", FLOW_HOME=flow_home)
    command = ["make", "-f", str(makefile), f"DESIGN_CONFIG={config}", f"WORK_HOME={run / 'work'}", "finish"]
    with open(run / "flow.log", "w") as log:
        try:
            done = subprocess.run(command, cwd=run, env=environment, stdout=log, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise FlowError("make is not installed") from None
    if done.returncode:
        tail = (run / "flow.log").read_text(errors="replace").strip().splitlines()[-15:]
        raise FlowError("the flow failed (see flow.log):\n" + "\n".join(tail))


def read_report(path):
    if not path.is_file():
        raise FlowError(f"missing report {path}")
    return path.read_text(errors="replace")


def count_drc(reports):
    # One "violation type:" line starts each entry of the router's report, which is empty when clean.
    text = read_report(reports / "5_route_drc.rpt")
    count = len(re.findall(r"^\s*violation type:", text, re.M))
    if text.strip() and count == 0:
        raise FlowError("5_route_drc.rpt holds text but no violation entries")
    return count


def count_antennas(reports, logs):
    # The route step's last antenna check writes drt_antennas.log, empty when clean, and its count to the log.
    report = read_report(reports / "drt_antennas.log")
    found = re.findall(r"ANT-0002\] Found (\d+) net violations", read_report(logs / "5_2_route.log"))
    if not found:
        raise FlowError("5_2_route.log has no 'Found N net violations' line")
    count = int(found[-1])
    if (count == 0) != (report.strip() == ""):
        raise FlowError(f"drt_antennas.log disagrees with the count of {count} in 5_2_route.log")
    return count


def flow_times(logs):
    # Each step's log ends with its elapsed and CPU time.
    pattern = re.compile(r"Elapsed time: (?:(\d+):)?(\d+):(\d+(?:\.\d+)?)\[h:\]min:sec\. CPU time: user ([\d.]+) sys ([\d.]+)")
    cpu = wall = 0.0
    steps = 0
    for log in sorted(logs.glob("*.log")):
        for hours, minutes, seconds, user, system in pattern.findall(log.read_text(errors="replace")):
            wall += 3600 * int(hours or 0) + 60 * int(minutes) + float(seconds)
            cpu += float(user) + float(system)
            steps += 1
    if steps == 0:
        raise FlowError(f"no step times in {logs}")
    return cpu, wall


def read_figures(reports):
    text = read_report(reports / "6_nukspur_figures.rpt")
    figures = {}
    for line in text.splitlines():
        if not line.strip():
            continue
        match = re.fullmatch(r"(\w+) = (-?\d+(?:\.\d+)?)", line.strip())
        if not match:
            raise FlowError(f"6_nukspur_figures.rpt: unparsed line: {line}")
        figures[match.group(1)] = float(match.group(2))
    needed = ["unrouted_nets", "cells"] + [f"{kind}_slack_ns_{corner}" for kind in ("setup", "hold")
                                           for corner in CORNERS]
    missing = [name for name in needed if name not in figures]
    if missing:
        raise FlowError(f"6_nukspur_figures.rpt lacks {', '.join(missing)}")
    return figures


def synthesised_cells(reports):
    # A hierarchical synthesis lists each kept block and then the whole design under "design hierarchy".
    text = read_report(reports / "synth_stat.txt")
    if "=== design hierarchy ===" in text:
        text = text.split("=== design hierarchy ===", 1)[1]
    match = re.search(r"^\s*(\d+)\s+\S+\s+cells\s*$", text, re.M)
    if not match:
        raise FlowError("synth_stat.txt has no cell count")
    return int(match.group(1))


def main():
    arguments = [argument for argument in sys.argv[1:] if argument != "--reports-only"]
    reports_only = len(arguments) < len(sys.argv) - 1
    run = Path(arguments[0] if arguments else os.environ.get("SIGNOFF_DIR", "/tmp/flow/run")).resolve()
    # The flow writes several GB, so a run folder inside the repository must lie in its ignored build folder.
    if (run == ROOT or ROOT in run.parents) and (ROOT / "build") not in run.parents:
        raise FlowError(f"the run folder {run} lies inside the repository, outside build/")
    if not reports_only:
        run_flow(run, stage_run_folder(run))

    reports = run / "work" / "reports" / PLATFORM / DESIGN / "base"
    logs = run / "work" / "logs" / PLATFORM / DESIGN / "base"
    drc = count_drc(reports)
    antennas = count_antennas(reports, logs)
    cpu, wall = flow_times(logs)
    figures = read_figures(reports)
    unrouted = int(figures["unrouted_nets"])

    for corner in CORNERS:
        print(f"setup_slack_ns_{corner} = {figures[f'setup_slack_ns_{corner}']:.3f}")
        print(f"hold_slack_ns_{corner} = {figures[f'hold_slack_ns_{corner}']:.3f}")
    print(f"drc_errors = {drc}")
    print(f"unrouted_nets = {unrouted}")
    print(f"antenna_violations = {antennas}")
    print(f"synthesised_cells = {synthesised_cells(reports)}")
    print(f"cells = {int(figures['cells'])}")
    print(f"flow_cpu_s = {cpu:.0f}")
    print(f"flow_wall_s = {wall:.0f}")
    print(f"violations = {drc + unrouted + antennas}")
    print(f"setup_slack_ns = {min(figures[f'setup_slack_ns_{corner}'] for corner in CORNERS):.3f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_ns_{corner}'] for corner in CORNERS):.3f}")


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: error: {error}", file=sys.stderr)
        sys.exit(1)
