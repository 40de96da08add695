"""Figures of the encoder's OpenROAD run, from the reports and metrics that the flow writes.

    python3 -m quefold.flow_report WORK_HOME
"""

import json
import math
import re
import sys
from pathlib import Path

from . import MeasurementError

RUN = Path("sky130hd", "encoder", "base")
CORNERS = ("slow", "fast")
PATH_TYPES = ("max", "min")

# report_checks prints slack to 0.1 ps and the metrics keep six digits
AGREEMENT_NS = 1e-3

SLACK = re.compile(r"^\s*(\S+)\s+slack \((MET|VIOLATED)\)\s*$", re.M)

# the power-down report: report_power's group table, then its table of the cells behind the clock gate
POWER_CORNER = "typical"
CLOCK_PERIOD_NS = 20.0
POWER_GROUPS = ("Sequential", "Combinational", "Clock", "Macro", "Pad")
# a flop clocked at 50 MHz draws about 2 uW at the typical corner
GATED_LIMIT_UW = 0.01
# sums of rows that report_power rounds to five significant digits
ROUNDING = 5e-4

POWER_TITLE = re.compile(r"^Power in power-down at the (\S+) corner, clk period (\S+) ns: "
                         r"pd and rst_n high, data inputs static$")
GROUP_HEADER = re.compile(r"^Group\s+Internal\s+Switching\s+Leakage\s+Total$")
INSTANCE_HEADER = re.compile(r"^\s+Internal\s+Switching\s+Leakage\s+Total$")
UNITS = re.compile(r"^\s+Power\s+Power\s+Power\s+Power \(Watts\)$")
RULE = re.compile(r"^-+$")
GROUP_ROW = re.compile(r"^(\w+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+\S+%$")
SHARES = re.compile(r"^\s+\S+%\s+\S+%\s+\S+%$")
GATED_TITLE = re.compile(r"^Cells clocked through the clock gate (\S+): (\d+)$")
INSTANCE_ROW = re.compile(r"^\s*(\S+)\s+(\S+)\s+(\S+)\s+(\S+)\s+(\S+)$")


def read_text(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"cannot read {path}: {error.strerror}") from None


def read_metrics(path):
    """A metrics file as a dictionary in which a repeated key keeps its last value.

    The routing step runs check_antennas twice and records both results under one key, so the last one is
    that of the routed design.
    """
    try:
        pairs = json.loads(read_text(path), object_pairs_hook=lambda pairs: pairs)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not a metrics file ({error})") from None
    if not isinstance(pairs, list):
        raise MeasurementError(f"{path}: not a metrics file")
    return dict(pairs)


def metric(metrics, key, path):
    if key not in metrics:
        raise MeasurementError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return value


def count(metrics, key, path):
    value = metric(metrics, key, path)
    if value != int(value) or value < 0:
        raise MeasurementError(f"{path}: {key} is {value!r}, not a count")
    return int(value)


def drc_markers(path):
    """Violations listed in detailed routing's DRC report, which is empty after a clean route."""
    markers = 0
    for line in read_text(path).splitlines():
        if line.startswith("  violation type:"):
            markers += 1
        elif line.strip() and not line.startswith("    "):
            raise MeasurementError(f"{path}: unexpected line {line!r}")
    return markers


def worst_slacks(path):
    """Worst slack in ns for each corner and path type (max: setup and recovery, min: hold and removal)."""
    text = read_text(path)
    worst = {}
    for block in re.split(r"^(?=Startpoint:)", text, flags=re.M)[1:]:
        fields = dict(re.findall(r"^(Path Type|Corner): (\S+)\s*$", block, re.M))
        slacks = SLACK.findall(block)
        if set(fields) != {"Path Type", "Corner"} or len(slacks) != 1:
            raise MeasurementError(f"{path}: a path without one corner, path type and slack: {block.splitlines()[0]}")
        corner, path_type = fields["Corner"], fields["Path Type"]
        if corner not in CORNERS or path_type not in PATH_TYPES:
            raise MeasurementError(f"{path}: unexpected corner {corner!r} or path type {path_type!r}")
        try:
            slack = float(slacks[0][0])
        except ValueError:
            raise MeasurementError(f"{path}: slack {slacks[0][0]!r} is not a number") from None
        if not math.isfinite(slack) or (slack < 0) != (slacks[0][1] == "VIOLATED"):
            raise MeasurementError(f"{path}: slack {slacks[0][0]} marked {slacks[0][1]}")
        key = (corner, path_type)
        worst[key] = min(worst.get(key, slack), slack)

    for corner in CORNERS:
        for path_type in PATH_TYPES:
            if (corner, path_type) not in worst:
                raise MeasurementError(f"{path}: no {path_type} path at the {corner} corner")
    return worst


def powers(fields, path):
    """Internal, switching, leakage and total power in W of one report row, whose total must be their sum."""
    try:
        values = [float(field) for field in fields]
    except ValueError:
        raise MeasurementError(f"{path}: {' '.join(fields)!r} are not powers") from None
    if not all(math.isfinite(value) and value >= 0 for value in values):
        raise MeasurementError(f"{path}: {' '.join(fields)!r} are not powers")
    internal, switching, leakage, total = values
    if abs(internal + switching + leakage - total) > ROUNDING * total + 1e-15:
        raise MeasurementError(f"{path}: total {total} W is not the sum of {internal}, {switching} and {leakage} W")
    return internal, switching, leakage, total


def pd_power(path):
    """The logic's power in uW in power-down, with the cells behind the clock gate checked for activity."""
    lines = read_text(path).splitlines()
    while lines and not lines[-1].strip():
        lines.pop()
    position = 0

    def take(pattern, what):
        nonlocal position
        if position >= len(lines):
            raise MeasurementError(f"{path}: ends before {what}")
        match = pattern.match(lines[position])
        if not match:
            raise MeasurementError(f"{path}: {lines[position]!r} where {what} should be")
        position += 1
        return match

    title = take(POWER_TITLE, "the title")
    if title[1] != POWER_CORNER:
        raise MeasurementError(f"{path}: power at the {title[1]} corner, not the {POWER_CORNER} one")
    try:
        period = float(title[2])
    except ValueError:
        raise MeasurementError(f"{path}: clock period {title[2]!r} is not a number") from None
    if abs(period - CLOCK_PERIOD_NS) > 1e-6:
        raise MeasurementError(f"{path}: clock period {period} ns, not {CLOCK_PERIOD_NS} ns")

    # groups
    take(GROUP_HEADER, "the group table's header")
    take(UNITS, "the group table's units")
    take(RULE, "a rule")
    groups = {}
    for name in POWER_GROUPS:
        row = take(GROUP_ROW, f"the {name} row")
        if row[1] != name:
            raise MeasurementError(f"{path}: a {row[1]} row where the {name} row should be")
        groups[name] = powers(row.groups()[1:], path)
    take(RULE, "a rule")
    row = take(GROUP_ROW, "the Total row")
    if row[1] != "Total":
        raise MeasurementError(f"{path}: a {row[1]} row where the Total row should be")
    total = powers(row.groups()[1:], path)[3]
    take(SHARES, "the shares of internal, switching and leakage power")
    grouped = sum(group[3] for group in groups.values())
    if abs(grouped - total) > ROUNDING * total + 1e-15:
        raise MeasurementError(f"{path}: total {total} W is not the sum of the groups, {grouped} W")

    # cells behind the gate
    if position >= len(lines) or lines[position].strip():
        raise MeasurementError(f"{path}: no blank line after the group table")
    position += 1
    gated_title = take(GATED_TITLE, "the title of the gated cells")
    count = int(gated_title[2])
    if count == 0:
        raise MeasurementError(f"{path}: no cells behind the clock gate {gated_title[1]}")
    take(INSTANCE_HEADER, "the cell table's header")
    take(UNITS, "the cell table's units")
    take(RULE, "a rule")
    dynamic = 0.0
    for _ in range(count):
        row = take(INSTANCE_ROW, "a gated cell")
        internal, switching, _, _ = powers(row.groups()[:4], path)
        dynamic += internal + switching
    if position != len(lines):
        raise MeasurementError(f"{path}: {lines[position]!r} after the {count} gated cells")
    if dynamic > GATED_LIMIT_UW * 1e-6:
        raise MeasurementError(f"{path}: the {count} cells behind the clock gate draw {dynamic * 1e6:.3g} uW "
                               f"of dynamic power with pd high, more than {GATED_LIMIT_UW} uW")
    return total * 1e6


def figures(work):
    work = Path(work)
    reports, logs = work / "reports" / RUN, work / "logs" / RUN

    # routing
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = count(route, "detailedroute__route__drc_errors", route_path)
    antenna = count(route, "detailedroute__antenna__violating__nets", route_path)
    markers = drc_markers(reports / "5_route_drc.rpt")
    if markers != drc:
        raise MeasurementError(f"the DRC report lists {markers} violations and {route_path} counts {drc}")

    # timing
    slacks = worst_slacks(reports / "6_finish_corners.rpt")
    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path)
    for path_type, key in (("max", "finish__timing__setup__ws"), ("min", "finish__timing__hold__ws")):
        reported = min(slacks[corner, path_type] for corner in CORNERS)
        recorded = metric(finish, key, finish_path)
        if abs(reported - recorded) > AGREEMENT_NS:
            raise MeasurementError(f"the corner report's worst {path_type} slack {reported} ns is not {key} = {recorded}")

    return {
        "violations": drc + antenna,
        **{f"worst_slack_{corner}_ns": min(slacks[corner, path_type] for path_type in PATH_TYPES) for corner in CORNERS},
        "pd_power_uw": pd_power(reports / "6_pd_power.rpt"),
    }


def main(argv):
    if len(argv) != 2:
        print(__doc__, file=sys.stderr)
        return 2
    try:
        results = figures(argv[1])
    except MeasurementError as error:
        print(f"error: flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in results.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
