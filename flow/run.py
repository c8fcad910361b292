"""The flow's command bench (rows flow_routed, flow_slack_slow,
flow_slack_fast): runs the kit's stock OpenROAD flow (ORFS in $FLOW_HOME,
platform sky130hd) on rtl/skim_ctrl.sv with flow/config.mk and
flow/skim_ctrl.sdc, from synthesis to the final report, and prints from the
flow's own reports

    violations = N        routing (DRC) and antenna violations left after detailed routing
    slack_slow_ns = S     worst setup or hold slack at the slow corner
    slack_fast_ns = F     worst setup or hold slack at the fast corner

with their parts. The flow's products (ORFS's WORK_HOME: logs, reports,
results) go in build/flow/work/, emptied first, so that no report of an
earlier run is read. Exits non-zero, printing no figure, when the flow fails
or times out, or a report it must read is missing or unparsed.
"""

import math
import os
import re
import resource
import shutil
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
WORK = ROOT / "build" / "flow" / "work"
PLATFORM, DESIGN, VARIANT = "sky130hd", "skim_ctrl", "base"
CORNERS = ("slow", "fast")
TIMEOUT_S = 25 * 60  # the flow takes about 1.5 CPU-minutes on one core

DRC_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.?\s*$", re.M)
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\d+) net violations\.?\s*$", re.M)
DRC_ENTRY = re.compile(r"^\s*violation type:", re.M)
SLACK_LINE = re.compile(r"slack (\S+) (\S+) (\S+)")
UNCONSTRAINED = 1e20  # OpenSTA reports 1e30 where no path is constrained


class FlowError(RuntimeError):
    """The flow failed, or a report that the bench must read is missing or garbled."""


def _last_count(pattern, text, missing):
    """The last count that pattern finds in a log; none found fails."""
    counts = pattern.findall(text)
    if not counts:
        raise FlowError(missing)
    return int(counts[-1])


def read_drc_log(text):
    """Violations left by the detailed router: its last DRT-0199 count."""
    return _last_count(DRC_COUNT, text, "the detailed route log has no violation count (DRT-0199)")


def read_drc_report(text):
    """The entries of the detailed router's DRC report (empty when clean)."""
    entries = len(DRC_ENTRY.findall(text))
    if text.strip() and not entries:
        raise FlowError("the DRC report holds text but no 'violation type' entry")
    return entries


def read_antenna_log(text):
    """Nets that break the antenna rule after the router's repair: the last ANT-0002 count."""
    return _last_count(ANTENNA_NETS, text, "the detailed route log has no antenna check (ANT-0002)")


def read_corners(text):
    """{(corner, 'setup' | 'hold'): worst slack in ns} from 6_corners.rpt
    (flow/corners.tcl); every corner and check once, each a number."""
    found = {}
    for line in text.splitlines():
        if not line.startswith("slack "):
            continue
        match = SLACK_LINE.fullmatch(line.strip())
        if not match or match[2] not in ("setup", "hold"):
            raise FlowError(f"a slack line is garbled: {line!r}")
        try:
            value = float(match[3])
        except ValueError:
            raise FlowError(f"a slack is not a number: {line!r}") from None
        if not math.isfinite(value):
            raise FlowError(f"a slack is not a number: {line!r}")
        if abs(value) >= UNCONSTRAINED:
            raise FlowError(f"no constrained path: {line!r}")
        key = (match[1], match[2])
        if key in found:
            raise FlowError(f"the slack of {key[1]} at {key[0]} is given twice")
        found[key] = value
    missing = [f"{check} at {corner}" for corner in CORNERS for check in ("setup", "hold")
               if (corner, check) not in found]
    if missing:
        raise FlowError("the corner report gives no slack for " + ", ".join(missing))
    return found


def figures(drc_log, drc_report, antenna_log, corners_report):
    """The bench's figures from the texts of the four reports."""
    drc = read_drc_log(drc_log)
    listed = read_drc_report(drc_report)
    if listed != drc:
        raise FlowError(f"the router's log counts {drc} violations and its DRC report lists {listed}")
    antenna = read_antenna_log(antenna_log)
    slack = read_corners(corners_report)
    out = {"violations": drc + antenna, "drc_violations": drc, "antenna_violations": antenna}
    for corner in CORNERS:
        out[f"slack_{corner}_ns"] = min(slack[(corner, "setup")], slack[(corner, "hold")])
    for corner in CORNERS:
        for check in ("setup", "hold"):
            out[f"{check}_slack_{corner}_ns"] = slack[(corner, check)]
    return out


def _text(path):
    if not path.is_file():
        raise FlowError(f"the flow wrote no {path.relative_to(ROOT)}")
    return path.read_text(errors="replace")


def run_flow():
    flow_home = os.environ.get("FLOW_HOME", "")
    if not flow_home or not Path(flow_home, "Makefile").is_file():
        raise FlowError(f"FLOW_HOME ({flow_home or 'unset'}) holds no ORFS Makefile")
    if not os.environ.get("PDK_ROOT"):
        raise FlowError("PDK_ROOT is not set; the flow's corners read their Liberty from it")
    if WORK.exists():
        shutil.rmtree(WORK)
    WORK.mkdir(parents=True)
    log = WORK / "flow.log"
    command = ["make", "-C", flow_home, f"DESIGN_CONFIG={ROOT / 'flow' / 'config.mk'}",
               f"WORK_HOME={WORK}", f"SKIM_ROOT={ROOT}", "NUM_CORES=1", "finish"]
    with log.open("w") as out:
        try:
            done = subprocess.run(command, stdout=out, stderr=subprocess.STDOUT, timeout=TIMEOUT_S)
        except subprocess.TimeoutExpired:
            raise FlowError(f"the flow ran past {TIMEOUT_S} s; see {log.relative_to(ROOT)}") from None
    if done.returncode != 0:
        tail = log.read_text(errors="replace").splitlines()[-15:]
        raise FlowError(f"the flow stopped with status {done.returncode}; see {log.relative_to(ROOT)}:\n"
                        + "\n".join(tail))


def main():
    try:
        run_flow()
        logs = WORK / "logs" / PLATFORM / DESIGN / VARIANT
        reports = WORK / "reports" / PLATFORM / DESIGN / VARIANT
        results = WORK / "results" / PLATFORM / DESIGN / VARIANT
        route_log = _text(logs / "5_2_route.log")
        found = figures(route_log, _text(reports / "5_route_drc.rpt"), route_log,
                        _text(reports / "6_corners.rpt"))
        gds = results / "6_final.gds"
        if not gds.is_file() or gds.stat().st_size == 0:
            raise FlowError("the flow wrote no final GDS")
    except FlowError as error:
        print(f"flow: {error}", file=sys.stderr)
        return 1
    used = resource.getrusage(resource.RUSAGE_CHILDREN)
    print(f"flow: the stock flow's run took {used.ru_utime + used.ru_stime:.0f} CPU-seconds; "
          f"products in {WORK.relative_to(ROOT)}")
    for name, value in found.items():
        print(f"{name} = {value:.4f}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
