"""Figures of a trim_sar flow run, read from its reports and our corner summaries."""

import json
import math
import sys
import xml.etree.ElementTree as ElementTree
from pathlib import Path

CORNERS = ("slow", "fast")
STAGE = Path("sky130hd") / "trim_sar" / "base"
COUNTS = ("unrouted_nets", "slew_violations", "capacitance_violations", "fanout_violations")
SLACKS = ("setup_slack_ns", "hold_slack_ns", "input_setup_slack_ns", "input_hold_slack_ns",
          "output_setup_slack_ns", "output_hold_slack_ns")
LATENCIES = ("clock_latency_min_ns", "clock_latency_max_ns")


class ReportError(Exception):
    pass


# The flow's metrics

def read_metrics(path):
    if not path.is_file():
        raise ReportError(f"{path}: no metrics file")
    try:
        metrics = json.loads(path.read_text())
    except ValueError as error:
        raise ReportError(f"{path}: not JSON ({error})") from None
    if not isinstance(metrics, dict):
        raise ReportError(f"{path}: not a table of metrics")
    return metrics


def metric(metrics, path, key, kind=float):
    value = metrics.get(key)
    if isinstance(value, bool) or not isinstance(value, (int, float)):
        raise ReportError(f"{path}: no number for {key}")
    if kind is int and value != int(value):
        raise ReportError(f"{path}: {key} is not a count ({value})")
    if not math.isfinite(value) or value < 0:
        raise ReportError(f"{path}: {key} is {value}")
    return kind(value)


def count_drc_report(path):
    # the router writes this file on every run, empty when clean
    if not path.is_file():
        raise ReportError(f"{path}: no detailed-route DRC report")
    text = path.read_text()
    count = sum(1 for line in text.splitlines() if line.strip().startswith("violation type:"))
    if text.strip() and not count:
        raise ReportError(f"{path}: text but no violation in the DRC report")
    return count


def count_klayout_report(path, top):
    # a report database with one item for each marker
    if not path.is_file():
        raise ReportError(f"{path}: no KLayout DRC report")
    try:
        root = ElementTree.parse(path).getroot()
    except ElementTree.ParseError as error:
        raise ReportError(f"{path}: not a report database ({error})") from None
    if root.tag != "report-database" or root.findtext("top-cell") != top:
        raise ReportError(f"{path}: not a DRC report of {top}")
    items = root.find("items")
    if items is None:
        raise ReportError(f"{path}: no items section")
    return len(items.findall("item"))


# Our own corner summaries

def read_summary(path, corner):
    if not path.is_file():
        raise ReportError(f"{path}: no timing summary")
    fields = {}
    for line in path.read_text().splitlines():
        if not line.strip():
            continue
        key, _, value = line.strip().partition(" ")
        if not value:
            raise ReportError(f"{path}: unreadable line {line!r}")
        fields[key] = value.strip()
    if fields.get("corner") != corner:
        raise ReportError(f"{path}: not the {corner} corner's summary")
    summary = {}
    for key in COUNTS + SLACKS + LATENCIES:
        if key not in fields:
            raise ReportError(f"{path}: no {key}")
        try:
            summary[key] = int(fields[key]) if key in COUNTS else float(fields[key])
        except ValueError:
            raise ReportError(f"{path}: unreadable {key} {fields[key]!r}") from None
    for key in SLACKS:
        # OpenSTA reports a huge slack when no path was timed
        if not math.isfinite(summary[key]) or abs(summary[key]) > 1e6:
            raise ReportError(f"{path}: {key} of {summary[key]} times no path")
    for key in COUNTS:
        if summary[key] < 0:
            raise ReportError(f"{path}: negative {key}")
    if not 0 <= summary["clock_latency_min_ns"] <= summary["clock_latency_max_ns"]:
        raise ReportError(f"{path}: clock latency out of order")
    return summary


def figures(work):
    work = Path(work)
    logs = work / "logs" / STAGE
    reports = work / "reports" / STAGE
    timing = work / "timing"

    # Violations of the routed block
    route_path = logs / "5_2_route.json"
    route = read_metrics(route_path)
    drc = max(
        metric(route, route_path, "detailedroute__route__drc_errors", int),
        count_drc_report(reports / "5_route_drc.rpt"),
    )
    antenna = metric(route, route_path, "detailedroute__antenna__violating__nets", int)
    klayout = count_klayout_report(work / "drc" / "trim_sar.lyrdb", "trim_sar")
    corners = {corner: read_summary(timing / f"{corner}_summary.rpt", corner) for corner in CORNERS}
    worst = {key: max(summary[key] for summary in corners.values()) for key in COUNTS}

    # Size, without tap and filler cells
    finish_path = logs / "6_report.json"
    finish = read_metrics(finish_path)
    cells = metric(finish, finish_path, "finish__design__instance__count__stdcell", int)
    taps = metric(finish, finish_path, "finish__design__instance__count__class:tap_cell", int)
    area = metric(finish, finish_path, "finish__design__instance__area__stdcell")
    tap_area = metric(finish, finish_path, "finish__design__instance__area__class:tap_cell")
    core_area = metric(finish, finish_path, "finish__design__core__area")
    if cells <= taps or area <= tap_area or core_area <= 0:
        raise ReportError(f"{finish_path}: no logic cells in the block")

    result = {
        "violations": drc + klayout + antenna + sum(worst.values()),
        "setup_slack_ns": min(summary["setup_slack_ns"] for summary in corners.values()),
        "hold_slack_ns": min(summary["hold_slack_ns"] for summary in corners.values()),
    }
    for corner, summary in corners.items():
        result[f"setup_slack_{corner}_ns"] = summary["setup_slack_ns"]
        result[f"hold_slack_{corner}_ns"] = summary["hold_slack_ns"]

    # Port budgets count from the clock's source edge, so we also give the port paths'
    # slack with every budget moved to the tree's latest arrival at the registers
    latency = max(summary["clock_latency_max_ns"] for summary in corners.values())
    result["clock_latency_max_ns"] = latency
    result["tree_setup_slack_ns"] = min(
        min(s["input_setup_slack_ns"] - s["clock_latency_max_ns"], s["output_setup_slack_ns"] + s["clock_latency_min_ns"])
        for s in corners.values())
    result["tree_hold_slack_ns"] = min(
        min(s["input_hold_slack_ns"] + s["clock_latency_min_ns"], s["output_hold_slack_ns"] - s["clock_latency_max_ns"])
        for s in corners.values())
    result.update({
        "drc_violations": drc,
        "klayout_drc_violations": klayout,
        "antenna_violations": antenna,
        **worst,
        "cells": cells - taps,
        "cell_area_um2": area - tap_area,
        "core_area_um2": core_area,
    })
    return result


def main(arguments):
    if len(arguments) != 1:
        print("usage: flow_report.py WORK_HOME", file=sys.stderr)
        return 2
    try:
        result = figures(arguments[0])
    except ReportError as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1
    for name, value in result.items():
        print(f"{name} = {value}" if isinstance(value, int) else f"{name} = {value:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
