"""Wadrota sequencer flow"""

import json
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
REPORT = ROOT / "flow" / "report.tcl"
DESIGN = "wadrota_seq"
PLATFORM = "sky130hd"
STAGES = ("synth", "floorplan", "place", "cts", "route", "finish", "drc")
THREADS = 2
CORNERS = ("slow", "fast")
ELECTRICAL = ("max_slew", "max_capacitance", "max_fanout")


class FlowError(Exception):
    """A flow step failed or a report could not be read."""


def environment():
    """The stock flow's folder and the process environment with the project root added."""
    for tool in ("make", "yosys", "openroad", "klayout"):
        if shutil.which(tool) is None:
            raise FlowError(f"{tool} not found")
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not (Path(flow_home) / "Makefile").is_file():
        raise FlowError(f"FLOW_HOME does not hold the stock flow: {flow_home!r}")
    pdk = os.environ.get("PDK_ROOT")
    if not pdk or not (Path(pdk) / "sky130A/libs.ref/sky130_fd_sc_hd/lib").is_dir():
        raise FlowError(f"PDK_ROOT does not hold sky130_fd_sc_hd: {pdk!r}")
    return Path(flow_home), {**os.environ, "WADROTA_ROOT": str(ROOT)}


def make(flow_home, env, work, log, *arguments):
    """Run one target of the stock flow with its work under `work`; return its output."""
    command = [
        "make", "-C", str(flow_home), f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
        f"NUM_CORES={THREADS}", *arguments,
    ]
    result = subprocess.run(command, env=env, capture_output=True, text=True)
    with open(log, "a") as handle:
        handle.write(result.stdout + result.stderr)
    if result.returncode != 0:
        raise FlowError(f"make {arguments[0]} failed with exit code {result.returncode} (see {log})")
    return result.stdout


def report_figures(output, log):
    """The named counts and slacks that report.tcl printed, each exactly once."""
    names = [f"{kind}_slack_{corner}_ns" for corner in CORNERS for kind in ("setup", "hold")]
    names += [*ELECTRICAL, "antenna"]
    found = {}
    for line in output.splitlines():
        match = re.match(r"report: (\w+) = (\S+)\s*$", line)
        if not match:
            if line.startswith("report:"):
                raise FlowError(f"unread report line {line!r} (see {log})")
            continue
        name, text = match.groups()
        if name in found:
            raise FlowError(f"report line {name} printed twice (see {log})")
        try:
            found[name] = int(text) if name in ELECTRICAL or name == "antenna" else float(text)
        except ValueError:
            raise FlowError(f"report line {line!r} is not a number (see {log})") from None
    missing = [name for name in names if name not in found]
    if missing:
        raise FlowError(f"timing report lacks {', '.join(missing)} (see {log})")
    return found


def route_drc(logs):
    """Violations left by the detailed router."""
    path = logs / "5_2_route.json"
    try:
        metrics = json.loads(path.read_text())
        return int(metrics["detailedroute__route__drc_errors"])
    except (OSError, ValueError, KeyError, TypeError) as error:
        raise FlowError(f"no routing violation count in {path}: {error}") from None


def klayout_drc(reports):
    """Markers in the flow's KLayout DRC report of the final GDS."""
    path = reports / "6_drc.lyrdb"
    try:
        tree = ElementTree.parse(path)
    except (OSError, ElementTree.ParseError) as error:
        raise FlowError(f"KLayout DRC report unreadable: {error}") from None
    items = tree.getroot().find("items")
    if tree.getroot().tag != "report-database" or items is None:
        raise FlowError(f"{path} has no item list")
    return len(items.findall("item"))


def main():
    base = os.environ.get("SIGNOFF_DIR") or (sys.argv[1] if len(sys.argv) == 2 else None)
    if base is None:
        raise FlowError("usage: run.py WORK_FOLDER (signoff sets SIGNOFF_DIR instead)")
    work = Path(base).resolve() / "orfs"
    flow_home, env = environment()

    # start from an empty work folder, so make redoes every stage
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)
    log = work / "flow.log"
    logs = work / "logs" / PLATFORM / DESIGN / "base"
    reports = work / "reports" / PLATFORM / DESIGN / "base"
    start = time.monotonic()

    # run the stages one at a time
    for stage in STAGES:
        print(f"flow: {stage}", flush=True)
        make(flow_home, env, work, log, stage)

    # time both corners and count electrical and antenna violations
    print("flow: report", flush=True)
    output = make(flow_home, env, work, log, "run", f"RUN_SCRIPT={REPORT}", "RUN_LOG_NAME_STEM=7_wadrota_report")
    figures = report_figures(output, log)
    counts = {
        "route_drc": route_drc(logs),
        "klayout_drc": klayout_drc(reports),
        "antenna": figures["antenna"],
        **{name: figures[name] for name in ELECTRICAL},
    }
    for corner in CORNERS:
        setup, hold = figures[f"setup_slack_{corner}_ns"], figures[f"hold_slack_{corner}_ns"]
        print(f"flow: {corner} corner, setup slack {setup:.4f} ns, hold slack {hold:.4f} ns")
    print("flow: violations " + ", ".join(f"{name} {count}" for name, count in counts.items()))

    usage = [resource.getrusage(who) for who in (resource.RUSAGE_SELF, resource.RUSAGE_CHILDREN)]
    cpu = sum(item.ru_utime + item.ru_stime for item in usage)
    print(f"flow: {time.monotonic() - start:.0f} s wall, {cpu:.0f} s CPU")

    # figures for sign-off, the worse corner of each
    print(f"setup_slack_ns = {min(figures[f'setup_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"hold_slack_ns = {min(figures[f'hold_slack_{corner}_ns'] for corner in CORNERS):.4f}")
    print(f"violations = {sum(counts.values())}")
    print(f"cpu_min = {cpu / 60:.3f}", flush=True)


if __name__ == "__main__":
    try:
        main()
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        sys.exit(1)
