# ----------------------------------------------------------------------------
# flow.py  --  routed logic: violations, slack, delay cells
# ----------------------------------------------------------------------------

import json
import math
import re
import sys
from pathlib import Path

from .wave import BadInput, post_step

# designs, each in its own folder under the work folder
DESIGNS = ("column_logic", "sequencer")
# the one with the kept delay cells
DELAY_DESIGN = "column_logic"
CORNERS = ("slow", "fast")
CHECKS = ("setup", "hold")
# route metrics: final detailed-route DRC, nets over the antenna rule
ROUTE_KEYS = ("detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets")
# a slack this large is OpenSTA's "no path"
NO_PATH_NS = 1e6

DELAY_MASTER = re.compile(r"sky130_fd_sc_hd__(clkdlybuf4s\d+|dlygate4sd\d|dlymetal6s\d+s)_\d+")
INSTANCE = re.compile(r"^\s*(sky130_fd_sc_hd__\w+)\s+(\\\S+|[A-Za-z_][\w$]*)\s*\(", re.MULTILINE)


def paths(work):
    """{design: {report: path}}: the flow's reports that the figures come from."""
    found = {}
    for design in DESIGNS:
        folder = Path(work) / design
        run = Path("sky130hd") / design / "base"
        found[design] = {
            "slack": folder / "reports" / run / "6_corner_slack.rpt",
            "route": folder / "logs" / run / "5_2_route.json",
        }
        if design == DELAY_DESIGN:
            found[design]["synth"] = folder / "results" / run / "1_2_yosys.v"
            found[design]["routed"] = folder / "results" / run / "6_final.v"
    return found


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise BadInput(f"{path}: {error.strerror}") from None


def read_slacks(path):
    """{(corner, check): slack in ns} from lines 'CORNER setup|hold SLACK'; all four, once each."""
    slacks = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        if not line.strip():
            continue
        fields = line.split()
        if len(fields) != 3 or fields[0] not in CORNERS or fields[1] not in CHECKS:
            raise BadInput(f"{path}:{number}: not 'CORNER CHECK SLACK': {line!r}")
        try:
            slack = float(fields[2])
        except ValueError:
            raise BadInput(f"{path}:{number}: slack {fields[2]!r} is no number") from None
        if not math.isfinite(slack) or abs(slack) >= NO_PATH_NS:
            raise BadInput(f"{path}:{number}: no timed path ({fields[2]})")
        key = (fields[0], fields[1])
        if key in slacks:
            raise BadInput(f"{path}:{number}: {fields[0]} {fields[1]} given twice")
        slacks[key] = slack
    missing = [f"{corner} {check}" for corner in CORNERS for check in CHECKS if (corner, check) not in slacks]
    if missing:
        raise BadInput(f"{path}: no slack for {', '.join(missing)}")
    return slacks


def worst_slacks(slacks):
    """(setup, hold): the least slack of each check over the corners."""
    return tuple(min(slacks[(corner, check)] for corner in CORNERS) for check in CHECKS)


def read_route_violations(path):
    """Routing DRC errors plus nets over the antenna rule, from the route step's metrics."""
    try:
        metrics = json.loads(read_text(path))
    except json.JSONDecodeError as error:
        raise BadInput(f"{path}: {error}") from None
    if not isinstance(metrics, dict):
        raise BadInput(f"{path}: not a metrics record")
    total = 0
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise BadInput(f"{path}: {key} is {value!r}, not a count")
        total += value
    return total


def read_instances(path):
    """{instance: master} of the kit cells in a Verilog netlist; none is an error."""
    instances = {}
    for master, name in INSTANCE.findall(read_text(path)):
        instances[name.lstrip("\\")] = master
    if not instances:
        raise BadInput(f"{path}: no kit cell instances")
    return instances


def kept_delay_cells(synthesised, routed):
    """Delay cells of the synthesised netlist still in the routed one, same name and master."""
    delays = {name: master for name, master in synthesised.items() if DELAY_MASTER.fullmatch(master)}
    return sum(routed.get(name) == master for name, master in delays.items())


def worst_designs(by_design):
    """(violations, setup, hold) over designs: violations summed, slacks the least."""
    violations = sum(found[0] for found in by_design.values())
    setup = min(found[1] for found in by_design.values())
    hold = min(found[2] for found in by_design.values())
    return violations, setup, hold


def figures(work):
    found = paths(work)
    by_design = {}
    for design in DESIGNS:
        setup, hold = worst_slacks(read_slacks(found[design]["slack"]))
        by_design[design] = (read_route_violations(found[design]["route"]), setup, hold)
    violations, setup, hold = worst_designs(by_design)
    delays = found[DELAY_DESIGN]
    result = {
        "route_violations": violations,
        "setup_slack_ns": setup,
        "hold_slack_ns": hold,
        "delay_cells_kept": kept_delay_cells(read_instances(delays["synth"]),
                                             read_instances(delays["routed"])),
    }
    # each design's own
    for design, (violations, setup, hold) in by_design.items():
        result[f"route_violations_{design}"] = violations
        result[f"setup_slack_{design}_ns"] = setup
        result[f"hold_slack_{design}_ns"] = hold
    return result


def main(argv=None):
    return post_step("flow", figures, argv)


if __name__ == "__main__":
    sys.exit(main())
