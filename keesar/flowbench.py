"""Flow bench: the SAR logic through the stock OpenROAD flow, judged from the flow's own reports."""

import os
import re
import subprocess
import sys
from pathlib import Path

from .spice import root

PLATFORM = "sky130hd"
DESIGN = "keesar_sar"
CORNERS = ("slow", "fast")

# cells that fill rows or tie wells, whatever the logic
PHYSICAL_ONLY = ("Fill cell", "Tap cell", "Endcap cell")

RULE = re.compile(r"^={20,}\s*$")
NUMBER = r"(-?\d+(?:\.\d+)?(?:[eE][-+]?\d+)?)"
SLACK = re.compile(rf"^\s*{NUMBER}\s+slack \((?:MET|VIOLATED)\)\s*$")
CORNER = re.compile(r"^Corner:\s*(\S+)\s*$")
WORST_SETUP = re.compile(rf"^worst slack max {NUMBER}\s*$")
DRC_TYPE = re.compile(r"^violation type: \S.*$")
DRC_SOURCES = re.compile(r"^\s+srcs:.*$")
DRC_BOX = re.compile(rf"^\s+bbox = \(\s*{NUMBER},\s*{NUMBER}\s*\) - \(\s*{NUMBER},\s*{NUMBER}\s*\) on Layer \S+\s*$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\S+?)\.?\s*$")
ANTENNA_NETS = re.compile(r"\[INFO ANT-0002\] Found (\S+) net violations\.\s*$")
DESIGN_AREA = re.compile(r"^Design area (\S+) um\^2 (\S+)% utilization\.\s*$")
LIBERTY = re.compile(r"^read_liberty -corner (\S+) \S+\s*$")
CELL_ROW = re.compile(r"^  (\S.*?)\s{2,}(\S+)\s+(\S+)\s*$")


class FlowReportError(RuntimeError):
    """A flow report is missing, lacks a section or holds a line that can't be read."""


def count(text, where):
    if not re.fullmatch(r"\d+", text):
        raise FlowReportError(f"{where}: '{text}' is not a count")
    return int(text)


def number(text, where):
    try:
        return float(text)
    except ValueError:
        raise FlowReportError(f"{where}: '{text}' is not a number") from None


def read_text(path):
    path = Path(path)
    if not path.is_file():
        raise FlowReportError(f"missing report {path}")
    return path.read_text(errors="replace")


def sections(text, where):
    """{title: body lines} of a report made of ruled sections."""
    found = {}
    lines = text.splitlines()
    starts = [index for index, line in enumerate(lines) if RULE.match(line)]
    for position, start in enumerate(starts):
        end = starts[position + 1] if position + 1 < len(starts) else len(lines)
        block = lines[start + 1:end]
        if len(block) < 2 or not re.fullmatch(r"-{20,}\s*", block[1]):
            raise FlowReportError(f"{where}: section at line {start + 1} has no title")
        title = block[0].strip()
        if title in found:
            raise FlowReportError(f"{where}: section '{title}' appears twice")
        found[title] = block[2:]
    return found


def section(found, title, where):
    if title not in found:
        raise FlowReportError(f"{where}: no section '{title}'")
    return found[title]


def worst_path_slack(lines, title, where):
    """The least slack among the paths of a report_checks section, with their corners."""
    slacks = []
    for line in lines:
        corner = CORNER.match(line)
        if corner and corner.group(1) not in CORNERS:
            raise FlowReportError(f"{where}: '{title}' has a path at corner '{corner.group(1)}'")
        if "slack" in line:
            match = SLACK.match(line)
            if not match:
                raise FlowReportError(f"{where}: '{title}' has an unreadable slack line: {line.strip()}")
            slacks.append(number(match.group(1), where))
    if not slacks:
        raise FlowReportError(f"{where}: '{title}' reports no path")
    return min(slacks)


def single_value(lines, pattern, title, where):
    values = [pattern.match(line) for line in lines if line.strip()]
    if len(values) != 1 or not values[0]:
        raise FlowReportError(f"{where}: '{title}' does not read as one value: "
                              + " | ".join(line.strip() for line in lines if line.strip()))
    return values[0].group(1)


def read_final_report(path):
    """Worst setup and hold slack and the electrical violations of the flow's final report."""
    where = Path(path).name
    found = sections(read_text(path), where)

    title = "finish report_worst_slack"
    worst = number(single_value(section(found, title, where), WORST_SETUP, title, where), where)
    title = "finish report_checks -path_delay max"
    setup = min(worst, worst_path_slack(section(found, title, where), title, where))
    title = "finish report_checks -path_delay min"
    hold = worst_path_slack(section(found, title, where), title, where)

    electrical = 0
    for key, words in (("slew", "max slew"), ("fanout", "max fanout"), ("cap", "max cap")):
        title = f"finish max_{key}_violation_count"
        pattern = re.compile(rf"^{words} violation count (\S+)\s*$")
        electrical += count(single_value(section(found, title, where), pattern, title, where), where)

    return {"setup_slack_ns": setup, "hold_slack_ns": hold, "electrical": electrical}


def read_drc_report(path):
    """Violations in the detailed router's report: a type, its sources and a box each."""
    where = Path(path).name
    lines = [line for line in read_text(path).splitlines() if line.strip()]
    expected = (DRC_TYPE, DRC_SOURCES, DRC_BOX)
    for index, line in enumerate(lines):
        if not expected[index % 3].match(line):
            raise FlowReportError(f"{where}: unreadable line {index + 1}: {line.strip()}")
    if len(lines) % 3:
        raise FlowReportError(f"{where}: the last violation is cut short")
    return len(lines) // 3


def read_route_log(path):
    """The router's last violation count and the last antenna check of the routing step."""
    where = Path(path).name
    routed = antenna = None
    for line in read_text(path).splitlines():
        match = ROUTE_COUNT.search(line)
        if match:
            routed = count(match.group(1), where)
        match = ANTENNA_NETS.search(line)
        if match:
            antenna = count(match.group(1), where)
    if routed is None:
        raise FlowReportError(f"{where}: the detailed router gave no violation count")
    if antenna is None:
        raise FlowReportError(f"{where}: no antenna check")
    return routed, antenna


def read_final_log(path):
    """Corners, design area and cell count of the final report's log."""
    where = Path(path).name
    lines = read_text(path).splitlines()

    corners = {match.group(1) for match in map(LIBERTY.match, lines) if match}
    if corners != set(CORNERS):
        raise FlowReportError(f"{where}: timed at corners {sorted(corners)}, not {list(CORNERS)}")

    areas = [match for match in map(DESIGN_AREA.match, lines) if match]
    if not areas:
        raise FlowReportError(f"{where}: no design area")
    area = number(areas[-1].group(1), where)

    try:
        start = next(index for index, line in enumerate(lines) if line.startswith("Cell type report:"))
    except StopIteration:
        raise FlowReportError(f"{where}: no cell type report") from None
    cells = total = 0
    for line in lines[start + 1:]:
        match = CELL_ROW.match(line)
        if not match:
            raise FlowReportError(f"{where}: unreadable cell type line: {line.strip()}")
        name, amount = match.group(1), count(match.group(2), where)
        if name == "Total":
            total = amount
            break
        if name not in PHYSICAL_ONLY:
            cells += amount
    else:
        raise FlowReportError(f"{where}: the cell type report has no total")
    if not cells or cells > total:
        raise FlowReportError(f"{where}: cell count {cells} against a total of {total}")
    return {"area_um2": area, "cell_count": cells}


def read_run(work):
    """Every printed figure of one flow run in the folder work."""
    reports = Path(work) / "reports" / PLATFORM / DESIGN / "base"
    logs = Path(work) / "logs" / PLATFORM / DESIGN / "base"

    drc = read_drc_report(reports / "5_route_drc.rpt")
    routed, antenna = read_route_log(logs / "5_2_route.log")
    if routed != drc:
        raise FlowReportError(f"the router's report lists {drc} violations and its log {routed}")
    final = read_final_report(reports / "6_finish.rpt")
    size = read_final_log(logs / "6_report.log")

    return {"violations": drc + antenna + final["electrical"],
            "setup_slack_ns": final["setup_slack_ns"],
            "hold_slack_ns": final["hold_slack_ns"],
            **size}


def main():
    work = Path(os.environ.get("SIGNOFF_DIR") or root() / "build" / "flow")
    script = root() / "scripts" / "flow.sh"
    result = subprocess.run(["bash", str(script), str(work)], stdout=sys.stderr)
    if result.returncode:
        print(f"flowbench: {script.name} failed with status {result.returncode}", file=sys.stderr)
        return 1

    try:
        figures = read_run(work)
    except FlowReportError as error:
        print(f"flowbench: {error}", file=sys.stderr)
        return 1

    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.3f}")
    print(f"area_um2 = {figures['area_um2']:.0f}")
    print(f"cell_count = {figures['cell_count']}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
