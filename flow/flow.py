"""Runs nintri_ctrl through the kit's stock OpenROAD flow and prints its figures."""
import argparse
import math
import os
import re
import resource
import shutil
import subprocess
import sys
import time
import xml.etree.ElementTree as ET
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
STAGE = Path("sky130hd") / "nintri_ctrl" / "base"
VDD = 1.8
POWER_CORNER = "typ"
TIMED_CORNERS = ("slow", "fast")
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    pass


def route_violations(log):
    """Violations left by the detailed router, from its log."""
    done = re.search(r"DRT-0198\]\s+Complete detail routing", log)
    if not done:
        raise FlowError("detailed routing did not complete")
    counts = re.findall(r"Number of violations = (\d+)\.", log[:done.start()])
    if not counts:
        raise FlowError("no violation count in the routing log")
    return int(counts[-1])


def drc_count(lyrdb):
    """Items in the flow's KLayout DRC report."""
    try:
        root = ET.fromstring(lyrdb)
    except ET.ParseError as err:
        raise FlowError(f"DRC report unreadable: {err}")
    if root.tag != "report-database":
        raise FlowError("DRC report is not a report database")
    categories = root.find("categories")
    items = root.find("items")
    if categories is None or len(categories) == 0 or items is None:
        raise FlowError("DRC report lists no rules or no item list")
    return len(items.findall("item"))


def corner_slacks(report):
    """Worst setup and hold slack of each corner, in ns."""
    slacks = {}
    for corner, body in re.findall(
            r"finish worst slack corner (\S+)\n-+\n(.*?)(?=\n=+|\Z)", report, re.S):
        setup = re.fullmatch(rf"\s*setup ({NUMBER})\s+hold ({NUMBER})\s*", body)
        if not setup:
            raise FlowError(f"slack of corner {corner} unreadable")
        values = tuple(float(v) for v in setup.groups())
        if not all(math.isfinite(v) and abs(v) < 1e3 for v in values):
            raise FlowError(f"corner {corner} has no timed path")
        slacks[corner] = values
    return slacks


def worst_slacks(slacks, corners=TIMED_CORNERS):
    """Worst setup and hold slack over the named corners."""
    missing = [c for c in corners if c not in slacks]
    if missing:
        raise FlowError(f"no slack for corner {', '.join(missing)}")
    return (min(slacks[c][0] for c in corners), min(slacks[c][1] for c in corners))


def total_power(report, corner=POWER_CORNER):
    """Total power of one corner from report_power, in W."""
    block = re.search(rf"^Corner: {corner}\n(.*?)(?=^Corner: |^=+$|\Z)", report, re.S | re.M)
    if not block:
        raise FlowError(f"no power report for corner {corner}")
    if "Power (Watts)" not in block.group(1):
        raise FlowError(f"power report of corner {corner} is not in watts")
    total = re.search(rf"^Total((?:\s+{NUMBER}){{4}})\s", block.group(1), re.M)
    if not total:
        raise FlowError(f"power report of corner {corner} has no total")
    internal, switching, leakage, whole = (float(v) for v in total.group(1).split())
    if whole <= 0 or abs(internal + switching + leakage - whole) > 0.02 * whole:
        raise FlowError(f"power report of corner {corner} does not add up")
    return whole


def run_flow(work, log):
    for folder in ("logs", "objects", "reports", "results"):
        shutil.rmtree(work / folder, ignore_errors=True)
    if not os.environ.get("FLOW_HOME"):
        raise FlowError("FLOW_HOME is not set")
    command = ["make", "-f", str(Path(os.environ["FLOW_HOME"]) / "Makefile"),
               f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}", "NUM_CORES=2", "finish", "drc"]
    # two cores at most, whatever make called this
    env = {k: v for k, v in os.environ.items() if k not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL")}
    with open(log, "w") as out:
        return subprocess.run(command, cwd=work, env=env, stdout=out,
                              stderr=subprocess.STDOUT).returncode


def read(path):
    if not path.is_file():
        raise FlowError(f"missing {path}")
    return path.read_text(errors="replace")


def figures(work):
    logs, reports = work / "logs" / STAGE, work / "reports" / STAGE
    if not (work / "results" / STAGE / "6_final.gds").is_file():
        raise FlowError("no final GDS")
    violations = route_violations(read(logs / "5_2_route.log"))
    violations += drc_count(read(reports / "6_drc.lyrdb"))
    final = read(reports / "6_finish.rpt")
    slacks = corner_slacks(final)
    setup, hold = worst_slacks(slacks)
    idd_ua = total_power(final) / VDD * 1e6
    lines = [f"route_violations = {violations}",
             f"setup_slack_ns = {setup:.3f}",
             f"hold_slack_ns = {hold:.3f}",
             f"logic_idd_ua = {idd_ua:.2f}"]
    lines += [f"setup_slack_{c}_ns = {slacks[c][0]:.3f}" for c in TIMED_CORNERS]
    lines += [f"hold_slack_{c}_ns = {slacks[c][1]:.3f}" for c in TIMED_CORNERS]
    return lines


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--out", help="run folder (default: $SIGNOFF_DIR)")
    args = parser.parse_args()
    out = args.out or os.environ.get("SIGNOFF_DIR")
    if not out:
        sys.exit("flow: give --out or run under signoff")
    work = Path(out).resolve()
    work.mkdir(parents=True, exist_ok=True)
    rtl = sorted(p.name for p in (ROOT / "rtl").glob("*.sv"))
    print(f"flow: rtl {' '.join(rtl)}; nintri_clkgate.sv as kit cells from flow/")
    start = time.time()
    try:
        rc = run_flow(work, work / "flow.log")
    except FlowError as err:
        sys.exit(f"flow: {err}; no figures")
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: exit {rc}, wall {time.time() - start:.0f} s, "
          f"cpu {usage.ru_utime + usage.ru_stime:.0f} s, log {work / 'flow.log'}")
    if rc != 0:
        sys.exit("flow: the flow failed; no figures")
    try:
        lines = figures(work)
    except FlowError as err:
        sys.exit(f"flow: {err}; no figures")
    print("\n".join(lines))


if __name__ == "__main__":
    main()
