"""felhr_ctrl through the stock OpenROAD flow on ihp-sg13g2, and the figures of its final reports.

python3 -m felhr.flow [--rtl FILE] [--out build/flow] [--reports-only] prints 'name = number' lines for signoff.
"""

import argparse
import json
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
CONFIG = ROOT / "flow" / "config.mk"
PLATFORM = "ihp-sg13g2"
DESIGN = "felhr_ctrl"
CORNERS = ("slow", "fast")
DERATE = {"early": 0.95, "late": 1.05}
# a slack this large means that no path was timed
UNTIMED_NS = 1e6

NUMBER = r"[-+]?\d+(?:\.\d*)?(?:[eE][-+]?\d+)?"


class ReportError(Exception):
    pass


def folders(work):
    tail = Path(PLATFORM) / DESIGN / "base"
    return {kind: work / kind / tail for kind in ("reports", "logs", "results")}


# reading

def read_figures_report(path):
    """The hook's own report: '<corner> <name> <value>' for slack, then unrouted_nets and cells."""
    if not path.is_file():
        raise ReportError(f"{path} is missing")
    found = {}
    for number, line in enumerate(path.read_text().splitlines(), 1):
        if not line.strip():
            continue
        match = re.fullmatch(rf"(?:(\w+) )?(\w+) ({NUMBER})", line.strip())
        if not match:
            raise ReportError(f"{path}:{number}: can't read '{line}'")
        corner, name, value = match.groups()
        key = f"{name[:-3]}_{corner}_ns" if corner else name
        if key in found:
            raise ReportError(f"{path}:{number}: {key} twice")
        found[key] = float(value)

    wanted = [f"{check}_slack_{corner}_ns" for corner in CORNERS for check in ("setup", "hold")]
    wanted += ["unrouted_nets", "cells"]
    missing = [key for key in wanted if key not in found]
    if missing:
        raise ReportError(f"{path} lacks {', '.join(missing)}")
    for key in wanted[:4]:
        if abs(found[key]) >= UNTIMED_NS:
            raise ReportError(f"{key} is {found[key]:g}: nothing was timed at that corner")
    return {key: found[key] for key in wanted}


def read_drc(metrics, report):
    """Violations left by detailed routing: its metric, checked against its DRC report."""
    if not metrics.is_file():
        raise ReportError(f"{metrics} is missing")
    try:
        data = json.loads(metrics.read_text())
    except json.JSONDecodeError as error:
        raise ReportError(f"{metrics}: {error}") from None
    count = data.get("detailedroute__route__drc_errors") if isinstance(data, dict) else None
    if not isinstance(count, int) or isinstance(count, bool) or count < 0:
        raise ReportError(f"{metrics} has no count of DRC errors")

    # The router leaves no report when nothing is left to list, and one entry per
    # violation otherwise.
    listed = 0
    if report.is_file():
        listed = sum(1 for line in report.read_text().splitlines() if line.startswith("violation type:"))
    if listed != count:
        raise ReportError(f"{metrics} counts {count} DRC errors, {report} lists {listed}")
    return count


def read_derate(sdc):
    """The final SDC must keep the 5 % derates, early and late, for every corner."""
    if not sdc.is_file():
        raise ReportError(f"{sdc} is missing")
    found = {}
    for line in sdc.read_text().splitlines():
        match = re.match(rf"set_timing_derate\s+(.*?)\s*({NUMBER})\s*$", line.strip())
        if match:
            options = match.group(1).split()
            if "-corner" in options or "-scene" in options or any(not word.startswith("-") for word in options):
                raise ReportError(f"{sdc}: derate on part of the design, '{line.strip()}'")
            for kind in ("early", "late"):
                if f"-{kind}" in options:
                    found.setdefault(kind, set()).add(float(match.group(2)))
    for kind, value in DERATE.items():
        if found.get(kind) != {value}:
            raise ReportError(f"{sdc}: {kind} derate is {sorted(found.get(kind, []))}, not {value}")


def read_reports(work):
    where = folders(work)
    figures = read_figures_report(where["reports"] / "6_felhr_figures.rpt")
    read_derate(where["results"] / "6_final.sdc")
    figures["drc_violations"] = read_drc(where["logs"] / "5_2_route.json", where["reports"] / "5_route_drc.rpt")
    return figures


# running

def run_flow(work, rtl, cores):
    flow_home = os.environ.get("FLOW_HOME")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise ReportError("FLOW_HOME does not hold the flow's Makefile")
    if not rtl.is_file():
        raise ReportError(f"{rtl} is missing")

    # every run starts empty, so that no report of an older run is read
    if work.exists():
        shutil.rmtree(work)
    work.mkdir(parents=True)

    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={CONFIG}", f"WORK_HOME={work}",
               f"VERILOG_FILES={rtl}", f"NUM_CORES={cores}", "finish"]
    log = work / "flow.log"
    usage = work / "time.txt"
    start = time.monotonic()
    with open(log, "w") as stream:
        status = subprocess.run(["/usr/bin/time", "-v", "-o", str(usage)] + command,
                                stdout=stream, stderr=subprocess.STDOUT).returncode
    wall = time.monotonic() - start
    if status != 0:
        raise ReportError(f"the flow stopped with status {status}; see {log}")
    return wall, read_cpu(usage)


def read_cpu(path):
    text = path.read_text() if path.is_file() else ""
    seconds = [float(value) for value in re.findall(r"(?:User|System) time \(seconds\): (\S+)", text)]
    if len(seconds) != 2:
        raise ReportError(f"{path} holds no CPU time")
    return sum(seconds)


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("--rtl", type=Path, default=ROOT / "rtl" / f"{DESIGN}.sv")
    parser.add_argument("--out", type=Path, default=ROOT / "build" / "flow")
    parser.add_argument("--cores", type=int, default=1)
    parser.add_argument("--reports-only", action="store_true", help="read the reports of the last run")
    args = parser.parse_args(argv)
    work = args.out.resolve()

    try:
        timing = None if args.reports_only else run_flow(work, args.rtl.resolve(), args.cores)
        figures = read_reports(work)
    except ReportError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1

    for name, value in figures.items():
        print(f"{name} = {value:g}")
    if timing:
        print(f"flow_wall_s = {timing[0]:.0f}")
        print(f"flow_cpu_s = {timing[1]:.0f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
