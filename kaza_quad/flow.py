# ------------------------------------------------------------------------------
# flow.py -- slack and violations of kq_ctrl from the ORFS flow
# ------------------------------------------------------------------------------

import re
import subprocess
import sys
import time
import xml.etree.ElementTree as ElementTree
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
FLOW_SCRIPT = ROOT / "flow" / "run_flow.sh"
WORK = ROOT / "build" / "flow"
RESULT_PATH = Path("ihp-sg13g2") / "kq_ctrl" / "base"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
DRV_COUNTS = ("max slew", "max fanout", "max cap")
FLOW_TIMEOUT_S = 1800

NUMBER = r"[-+]?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?"


class FlowError(Exception):
    """The flow failed, or a report or a figure in it is missing."""


def plain(text):
    """The runner reads every 'name = number' line as a figure, so messages hold no equals sign."""
    return str(text).replace("=", " is ")


def read(path):
    try:
        return Path(path).read_text(errors="replace")
    except FileNotFoundError:
        raise FlowError(f"{path}: no such report") from None


# ------------------------------------------------------------------------------
# Report parsing
# ------------------------------------------------------------------------------

def parse_corner_slack(text):
    """{(corner, check): worst slack in ns} from final_slack.tcl's report."""
    slack = {}
    key = None
    for line in text.splitlines():
        fields = line.split()
        if len(fields) == 3 and fields[0] == "corner":
            key = (fields[1], fields[2])
            if key in slack:
                raise FlowError(f"corner {key[0]} {key[1]} appears twice")
            slack[key] = []
        elif key and len(fields) == 2 and re.fullmatch(NUMBER, fields[1]):
            slack[key].append(float(fields[1]))
        elif key and fields and not set(line.strip()) <= set("-") and fields[0] != "Group":
            raise FlowError(f"garbled slack line: {line.strip()!r}")
    worst = {}
    for corner in CORNERS:
        for check in CHECKS:
            values = slack.get((corner, check))
            if not values:
                raise FlowError(f"no {check} slack at the {corner} corner")
            worst[(corner, check)] = min(values)
    return worst


def parse_route_drc(text):
    """Violations listed by the detailed router."""
    return sum(1 for line in text.splitlines() if line.startswith("violation type:"))


def parse_antennas(text):
    """Net violations of the last antenna check in the routing log."""
    found = re.findall(r"ANT-0002\]\s+Found\s+(\d+)\s+net violations", text)
    if not found:
        raise FlowError("no antenna check in the routing log")
    return int(found[-1])


def parse_drv(text):
    """Slew, fanout and capacitance violations of the final report."""
    total = 0
    for name in DRV_COUNTS:
        found = re.findall(rf"^{name} violation count\s+(\S+)\s*$", text, re.M)
        if len(found) != 1 or not found[0].isdigit():
            raise FlowError(f"no single '{name} violation count' line in the final report")
        total += int(found[0])
    return total


def parse_klayout_drc(text):
    """(violations, density violations) of a KLayout report database.

    Density and coverage rules are taken from the deck's own descriptions.
    """
    try:
        database = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise FlowError(f"unreadable DRC database: {error}") from None
    if database.tag != "report-database" or database.find("items") is None:
        raise FlowError("the DRC database holds no items list")

    density = set()
    for category in database.iter("category"):
        name = (category.findtext("name") or "").strip()
        description = (category.findtext("description") or "").lower()
        if "density" in description or "coverage" in description:
            density.add(name)

    violations = 0
    density_violations = 0
    for item in database.find("items").iter("item"):
        name = (item.findtext("category") or "").strip().strip("'")
        count = int(item.findtext("multiplicity") or 1)
        if name in density:
            density_violations += count
        else:
            violations += count
    return violations, density_violations


# ------------------------------------------------------------------------------
# Figures
# ------------------------------------------------------------------------------

def measure_flow(work):
    work = Path(work)
    reports = work / "reports" / RESULT_PATH
    logs = work / "logs" / RESULT_PATH
    if not (work / "results" / RESULT_PATH / "6_final.odb").is_file():
        raise FlowError(f"{work}: the flow wrote no 6_final.odb")

    slack = parse_corner_slack(read(reports / "6_corner_slack.rpt"))
    route_drc = parse_route_drc(read(reports / "5_route_drc.rpt"))
    antennas = parse_antennas(read(logs / "5_2_route.log"))
    drv = parse_drv(read(reports / "6_finish.rpt"))
    drc, density = parse_klayout_drc(read(reports / "6_drc.lyrdb"))

    return {
        "setup_slack_ns":    min(slack[(corner, "setup")] for corner in CORNERS),
        "hold_slack_ns":     min(slack[(corner, "hold")] for corner in CORNERS),
        "violations":        route_drc + antennas + drv + drc,
        "route_drc":         route_drc,
        "antenna_nets":      antennas,
        "drv_violations":    drv,
        "drc_violations":    drc,
        "density_rules":     density,
    }


def run_flow():
    start = time.monotonic()
    try:
        done = subprocess.run(["bash", str(FLOW_SCRIPT)], cwd=ROOT, capture_output=True, text=True,
                              timeout=FLOW_TIMEOUT_S)
    except subprocess.TimeoutExpired:
        raise FlowError(f"the flow did not finish in {FLOW_TIMEOUT_S} s") from None
    if done.returncode != 0:
        tail = " | ".join(done.stderr.strip().splitlines()[-3:])
        raise FlowError(f"the flow failed (exit status {done.returncode}): {tail}")
    return time.monotonic() - start


# ------------------------------------------------------------------------------
# Entry point
# ------------------------------------------------------------------------------

def main(argv=None):
    args = sys.argv[1:] if argv is None else list(argv)
    if len(args) > 1 or any(arg.startswith("-") for arg in args):
        print("usage: python3 -m kaza_quad.flow [WORK]    (runs the flow into build/flow, or reads WORK)", file=sys.stderr)
        return 2
    try:
        if args:
            figures = measure_flow(args[0])
        else:
            seconds = run_flow()
            figures = measure_flow(WORK)
            figures["run_time_s"] = round(seconds)
    except FlowError as error:
        print(plain(f"flow: {error}"), file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
