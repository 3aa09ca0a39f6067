"""Route violations and derated slack of the sequencer's stock-flow run."""

import argparse
import json
import re
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .waveform import MeasurementError

CORNERS = ("slow", "fast")

SECTION = re.compile(r"^(max_delay/setup|min_delay/hold) group (\S+)$")
ENDPOINT = re.compile(r"^(\S+(?: \([^)]*\))?)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+)\s+(-?\d+\.\d+) \((MET|VIOLATED)\)$")
SKIPPED = re.compile(r"^(|Endpoint\s+Delay\s+Delay\s+Slack|Required\s+Actual|-+)$")

# chip-level density and coverage rules, met by the chip's own fill and not by a block
DENSITY = re.compile(r"density|coverage ratio", re.IGNORECASE)


def worst_slacks(text):
    """Least setup and hold slack, in ns, of an endpoint report (report_checks -format end)."""
    worst = {}
    section = None
    for number, raw in enumerate(text.splitlines(), 1):
        line = raw.strip()
        heading = SECTION.match(line)
        if heading:
            section = "setup" if heading.group(1).startswith("max") else "hold"
            continue
        if SKIPPED.match(line):
            continue
        endpoint = ENDPOINT.match(line)
        if endpoint is None or section is None:
            raise MeasurementError(f"line {number} of the timing report is not understood: {raw!r}")
        slack = float(endpoint.group(4))
        if (slack < 0) != (endpoint.group(5) == "VIOLATED"):
            raise MeasurementError(f"line {number}: slack {slack} marked {endpoint.group(5)}")
        worst[section] = min(slack, worst.get(section, slack))
    for side in ("setup", "hold"):
        if side not in worst:
            raise MeasurementError(f"the timing report has no {side} endpoint")
    return worst


def route_markers(text):
    """Violations listed in the detailed router's report; an empty report is a clean route."""
    markers = len(re.findall(r"^\s*violation type:", text, re.MULTILINE))
    if markers == 0 and text.strip():
        raise MeasurementError("the router's violation report is not empty but lists no violation")
    return markers


def route_metrics(text):
    """Router violations and antenna-violating nets from the route step's metrics."""
    try:
        metrics = json.loads(text)
        return (int(metrics["detailedroute__route__drc_errors"]),
                int(metrics["detailedroute__antenna__violating__nets"]))
    except (ValueError, KeyError, TypeError) as error:
        raise MeasurementError(f"route metrics not readable: {error}") from error


def layout_errors(text):
    """KLayout DRC items in a report database, split into block rules and chip density rules."""
    try:
        root = ElementTree.fromstring(text)
    except ElementTree.ParseError as error:
        raise MeasurementError(f"DRC report not readable: {error}") from error
    if root.tag != "report-database" or root.find("categories") is None:
        raise MeasurementError("DRC report holds no rule categories")
    descriptions = {category.findtext("name"): category.findtext("description") or ""
                    for category in root.iter("category")}
    block = density = 0
    for item in root.iter("item"):
        rule = (item.findtext("category") or "").strip("'")
        if rule not in descriptions:
            raise MeasurementError(f"DRC item under an unknown rule {rule!r}")
        if DENSITY.search(descriptions[rule]):
            density += 1
        else:
            block += 1
    return block, density


def read(path):
    try:
        return Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"report missing: {path}") from error


def figures(work):
    work = Path(work)
    reports = work / "reports/ihp-sg13g2/sequencer/base"
    logs = work / "logs/ihp-sg13g2/sequencer/base"

    markers = route_markers(read(reports / "5_route_drc.rpt"))
    drc_errors, antenna_nets = route_metrics(read(logs / "5_2_route.json"))
    if markers != drc_errors:
        raise MeasurementError(f"router report lists {markers} violations, its metrics {drc_errors}")
    layout, density = layout_errors(read(reports / "6_drc.lyrdb"))

    print(f"route violations: {drc_errors} from the router, {antenna_nets} antenna nets, {layout} from "
          f"the KLayout deck, and {density} chip density items left to the chip fill", file=sys.stderr)
    found = {"route_violations": drc_errors + antenna_nets + layout}
    for corner in CORNERS:
        problems = read(work / f"timing_{corner}.rpt.checks").strip()
        if problems:
            raise MeasurementError(f"constraint or electrical problem at the {corner} corner: "
                                   + problems.splitlines()[0])
        worst = worst_slacks(read(work / f"timing_{corner}.rpt"))
        found[f"setup_slack_{corner}_ns"] = worst["setup"]
        found[f"hold_slack_{corner}_ns"] = worst["hold"]
    return found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("work", help="the flow's work folder")
    args = parser.parse_args(argv)
    try:
        found = figures(args.work)
    except MeasurementError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for name, value in found.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.3f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
