"""Figures of the routed haush_ctrl from the flow's final reports."""

import math
import re
import sys
from pathlib import Path

COPY_NAME = re.compile(r"^copies\\?\[([0-2])\\?\]\.copy/(.+)$")
BBOX = re.compile(r"^\s*bbox = \( [-\d.]+, [-\d.]+ \) - \( [-\d.]+, [-\d.]+ \) on Layer \S+")


class ReportError(Exception):
    pass


def drc_violations(text):
    """Count the violations of a detailed-routing DRC report (three lines each)."""
    lines = [line for line in text.splitlines() if line.strip()]
    if len(lines) % 3:
        raise ReportError("DRC report ends inside a violation")
    for start in range(0, len(lines), 3):
        kind, sources, box = lines[start:start + 3]
        if not kind.strip().startswith("violation type:") or "srcs:" not in sources or not BBOX.match(box):
            raise ReportError(f"DRC report line {start + 1} is not a violation: {kind.strip()}")
    return len(lines) // 3


def read_report(text):
    """Slacks, routing counts, sequential cells and filter delay of the flow's own report."""
    report = {"slack": {}, "sequential": []}
    for number, line in enumerate(text.splitlines(), 1):
        words = line.split()
        if not words:
            continue
        try:
            if words[0] == "slack" and len(words) == 4 and words[1] in ("setup", "hold"):
                report["slack"][(words[1], words[2])] = float(words[3])
            elif words[0] in ("unrouted_nets", "antenna_violations", "filter_stages") and len(words) == 2:
                report[words[0]] = int(words[1])
            elif words[0] == "filter_delay" and len(words) == 3 and words[1] == "fast":
                report["filter_delay"] = float(words[2])
            elif words[0] == "sequential" and len(words) == 7:
                box = tuple(float(value) for value in words[3:])
                if box[2] <= box[0] or box[3] <= box[1]:
                    raise ValueError("empty box")
                report["sequential"].append((words[1], words[2], box))
            else:
                raise ValueError("unknown line")
        except ValueError as error:
            raise ReportError(f"flow report line {number} is garbled ({error}): {line.strip()}") from None
    for key in ("unrouted_nets", "antenna_violations", "filter_stages", "filter_delay"):
        if key not in report:
            raise ReportError(f"flow report has no {key}")
    for check in ("setup", "hold"):
        for corner in ("slow", "fast"):
            if (check, corner) not in report["slack"]:
                raise ReportError(f"flow report has no {check} slack at the {corner} corner")
    if not report["sequential"]:
        raise ReportError("flow report lists no sequential cell")
    return report


def box_distance(first, second):
    """Least distance between two boxes (x0, y0, x1, y1), zero where they touch."""
    dx = max(0.0, second[0] - first[2], first[0] - second[2])
    dy = max(0.0, second[1] - first[3], first[1] - second[3])
    return math.hypot(dx, dy)


def copies(sequential):
    """Cells grouped by their name within a copy: {name: {copy: box}}, and the cells outside any copy."""
    groups = {}
    outside = []
    for name, _master, box in sequential:
        match = COPY_NAME.match(name)
        if not match:
            outside.append(name)
            continue
        copy, own_name = int(match.group(1)), match.group(2)
        group = groups.setdefault(own_name, {})
        if copy in group:
            raise ReportError(f"two cells named {own_name} in copy {copy}")
        group[copy] = box
    return groups, outside


def least_copy_distance(groups):
    """Least distance between two copies of one cell, with that cell's name."""
    least = None
    for name, group in groups.items():
        placed = sorted(group.items())
        for index, (_copy, box) in enumerate(placed):
            for _other, other_box in placed[index + 1:]:
                distance = box_distance(box, other_box)
                if least is None or distance < least[0]:
                    least = (distance, name)
    if least is None:
        raise ReportError("no cell has two copies")
    return least


def figures(report, drc):
    groups, outside = copies(report["sequential"])
    untripled = len(outside) + sum(1 for group in groups.values() if sorted(group) != [0, 1, 2])
    latches = sum(1 for _name, master, _box in report["sequential"] if "__dl" in master)
    distance, closest = least_copy_distance(groups)
    return {
        "drc_violations": drc,
        "antenna_violations": report["antenna_violations"],
        "unrouted_nets": report["unrouted_nets"],
        "violations": drc + report["antenna_violations"] + report["unrouted_nets"],
        "setup_slack_ns": min(report["slack"][("setup", corner)] for corner in ("slow", "fast")),
        "hold_slack_ns": min(report["slack"][("hold", corner)] for corner in ("slow", "fast")),
        "flops": len(report["sequential"]) - latches,
        "latches": latches,
        "untripled": untripled,
        "copy_distance_um": round(distance, 3),
        "closest_cell": closest,
        "filter_stages": report["filter_stages"],
        "filter_delay_ns": report["filter_delay"],
    }


def main(arguments):
    if len(arguments) != 2:
        print("usage: figures.py FLOW_REPORT DRC_REPORT", file=sys.stderr)
        return 2
    try:
        report = read_report(Path(arguments[0]).read_text())
        drc = drc_violations(Path(arguments[1]).read_text())
        values = figures(report, drc)
    except (OSError, UnicodeDecodeError, ReportError) as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for corner in ("slow", "fast"):
        print(f"setup at {corner}: {report['slack'][('setup', corner)]:.3f} ns, "
              f"hold at {corner}: {report['slack'][('hold', corner)]:.3f} ns")
    print(f"closest copies: {values.pop('closest_cell')}")
    for name, value in values.items():
        print(f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
