import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

from .waves import MeasurementError

PLATFORM = "ihp-sg13g2"
DESIGN = "sdm_ctrl"
VARIANT = "base"


def read_metrics(path):
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise MeasurementError(f"no metrics file {path}: {error.strerror}") from None
    try:
        metrics = json.loads(text)
    except json.JSONDecodeError as error:
        raise MeasurementError(f"{path}: not JSON ({error.msg})") from None
    if not isinstance(metrics, dict):
        raise MeasurementError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, key, path="metrics"):
    if key not in metrics:
        raise MeasurementError(f"{path}: no {key}")
    value = metrics[key]
    if isinstance(value, bool) or not isinstance(value, (int, float)) or not math.isfinite(value):
        raise MeasurementError(f"{path}: {key} is {value!r}, not a number")
    return float(value)


def count(metrics, key, path="metrics"):
    value = metric(metrics, key, path)
    if value < 0 or value != int(value):
        raise MeasurementError(f"{path}: {key} is {value}, not a count")
    return int(value)


def drc_items(path):
    """Markers in a KLayout report database, each counted as often as its multiplicity."""
    try:
        root = ElementTree.parse(path).getroot()
    except OSError as error:
        raise MeasurementError(f"no DRC report {path}: {error.strerror}") from None
    except ElementTree.ParseError as error:
        raise MeasurementError(f"{path}: not a KLayout report ({error})") from None
    if root.tag != "report-database":
        raise MeasurementError(f"{path}: not a KLayout report (top element {root.tag})")
    items = root.find("items")
    if items is None:
        raise MeasurementError(f"{path}: no items section")
    total = 0
    for item in items.findall("item"):
        multiplicity = item.findtext("multiplicity", "1").strip()
        try:
            total += int(multiplicity)
        except ValueError:
            raise MeasurementError(f"{path}: multiplicity {multiplicity!r}") from None
    return total


def figures(work, drc_report):
    logs = Path(work) / "logs" / PLATFORM / DESIGN / VARIANT
    final = logs / "6_report.json"
    route = logs / "5_2_route.json"
    final_metrics = read_metrics(final)
    route_metrics = read_metrics(route)
    route_errors = count(route_metrics, "detailedroute__route__drc_errors", route)
    antenna_nets = count(route_metrics, "detailedroute__antenna__violating__nets", route)
    markers = drc_items(drc_report)
    return {
        "setup_slack_ns": metric(final_metrics, "finish__timing__setup__ws", final),
        "hold_slack_ns": metric(final_metrics, "finish__timing__hold__ws", final),
        "route_drc_errors": route_errors,
        "antenna_nets": antenna_nets,
        "drc_markers": markers,
        "violations": route_errors + antenna_nets + markers,
    }


def main(argv):
    if len(argv) != 3:
        raise SystemExit("usage: python3 -m nosdm.flowreport FLOW_WORK DRC_REPORT")
    try:
        values = figures(argv[1], argv[2])
    except MeasurementError as error:
        raise SystemExit(f"flowreport: {error}") from None
    print(f"setup_slack_ns = {values['setup_slack_ns']:.3f}")
    print(f"hold_slack_ns = {values['hold_slack_ns']:.3f}")
    print(f"route_drc_errors = {values['route_drc_errors']}")
    print(f"antenna_nets = {values['antenna_nets']}")
    print(f"drc_markers = {values['drc_markers']}")
    print(f"violations = {values['violations']}")


if __name__ == "__main__":
    main(sys.argv)
