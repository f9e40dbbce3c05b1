import json
import shutil
import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
CASES = ROOT / "tests" / "cases" / "flow"
sys.path.insert(0, str(ROOT / "flow"))

import flow_report  # noqa: E402

STAGE = Path("sky130hd") / "trim_sar" / "base"


def summary(corner, setup, hold, unrouted=0, slew=0, capacitance=0, fanout=0, latency=(0.4, 0.5), ports=None):
    # ports: input setup, input hold, output setup, output hold
    ports = ports or (setup, hold, setup, hold)
    return (
        f"corner {corner}\n"
        f"liberty sky130_fd_sc_hd__{corner}.lib\n"
        f"setup_slack_ns {setup}\n"
        f"hold_slack_ns {hold}\n"
        f"unrouted_nets {unrouted}\n"
        f"slew_violations {slew}\n"
        f"capacitance_violations {capacitance}\n"
        f"fanout_violations {fanout}\n"
        f"clock_latency_min_ns {latency[0]}\n"
        f"clock_latency_max_ns {latency[1]}\n"
        f"input_setup_slack_ns {ports[0]}\n"
        f"input_hold_slack_ns {ports[1]}\n"
        f"output_setup_slack_ns {ports[2]}\n"
        f"output_hold_slack_ns {ports[3]}\n"
    )


def make_work(folder, drc_report="", klayout_report="trim_sar.lyrdb"):
    """A flow folder from the clean run's excerpts."""
    logs = folder / "logs" / STAGE
    reports = folder / "reports" / STAGE
    timing = folder / "timing"
    drc = folder / "drc"
    for path in (logs, reports, timing, drc):
        path.mkdir(parents=True)
    shutil.copy(CASES / klayout_report, drc / "trim_sar.lyrdb")
    shutil.copy(CASES / "5_2_route.json", logs)
    shutil.copy(CASES / "6_report.json", logs)
    shutil.copy(CASES / "slow_summary.rpt", timing)
    shutil.copy(CASES / "fast_summary.rpt", timing)
    (reports / "5_route_drc.rpt").write_text(drc_report)
    return folder


def set_metric(folder, name, key, value):
    path = folder / "logs" / STAGE / name
    metrics = json.loads(path.read_text())
    metrics[key] = value
    path.write_text(json.dumps(metrics))


def run_script(folder):
    return subprocess.run(
        [sys.executable, str(ROOT / "flow" / "flow_report.py"), str(folder)],
        capture_output=True,
        text=True,
    )


# Known answer

def test_clean_run(tmp_path):
    figures = flow_report.figures(make_work(tmp_path))
    assert figures["violations"] == 0
    assert figures["klayout_drc_violations"] == 0
    assert figures["setup_slack_ns"] == pytest.approx(6.3980)
    assert figures["hold_slack_ns"] == pytest.approx(0.1781)
    assert figures["setup_slack_slow_ns"] == pytest.approx(6.3980)
    assert figures["hold_slack_slow_ns"] == pytest.approx(0.2514)
    assert figures["setup_slack_fast_ns"] == pytest.approx(7.3851)
    assert figures["hold_slack_fast_ns"] == pytest.approx(0.1781)
    assert figures["clock_latency_max_ns"] == pytest.approx(0.48)
    # fast output hold, 0.5140 less the fast tree's 0.18 ns
    assert figures["tree_hold_slack_ns"] == pytest.approx(0.3340)
    # slow input setup, 6.9825 less the slow tree's 0.48 ns
    assert figures["tree_setup_slack_ns"] == pytest.approx(6.5025)
    assert figures["cells"] == 103
    assert figures["cell_area_um2"] == pytest.approx(1217.41, abs=0.01)
    assert figures["core_area_um2"] == pytest.approx(3336.95)


def test_script_prints_figures(tmp_path):
    result = run_script(make_work(tmp_path))
    assert result.returncode == 0, result.stderr
    lines = result.stdout.splitlines()
    assert "violations = 0" in lines
    assert "hold_slack_ns = 0.1781" in lines
    assert "cells = 103" in lines


# Violations add up

def test_violations_are_summed(tmp_path):
    work = make_work(tmp_path, (CASES / "5_route_drc_two.rpt").read_text())
    set_metric(work, "5_2_route.json", "detailedroute__route__drc_errors", 2)
    set_metric(work, "5_2_route.json", "detailedroute__antenna__violating__nets", 3)
    (work / "timing" / "fast_summary.rpt").write_text(summary("fast", 7.4, 0.18, unrouted=1))
    figures = flow_report.figures(work)
    assert figures["drc_violations"] == 2
    assert figures["antenna_violations"] == 3
    assert figures["unrouted_nets"] == 1
    assert figures["violations"] == 6


@pytest.mark.parametrize("kind, count", [("slew", 4), ("capacitance", 2), ("fanout", 1)])
def test_electrical_violators_count(tmp_path, kind, count):
    work = make_work(tmp_path)
    (work / "timing" / "slow_summary.rpt").write_text(summary("slow", 6.4, 0.25, **{kind: count}))
    figures = flow_report.figures(work)
    assert figures[f"{kind}_violations"] == count
    assert figures["violations"] == count


def test_klayout_markers_count(tmp_path):
    work = make_work(tmp_path, klayout_report="trim_sar_two.lyrdb")
    figures = flow_report.figures(work)
    assert figures["klayout_drc_violations"] == 2
    assert figures["violations"] == 2


@pytest.mark.parametrize("text", [
    "<report-database><top-cell>trim_sar</top-cell></report-database>",
    "<report-database><top-cell>other</top-cell><items/></report-database>",
    "<report-database><top-cell>trim_sar</top-cell><items>",
    "",
])
def test_garbled_klayout_report_fails(tmp_path, text):
    work = make_work(tmp_path)
    (work / "drc" / "trim_sar.lyrdb").write_text(text)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


# Port paths with the budgets moved to the tree's arrival, in both orders

@pytest.mark.parametrize("late", ["slow", "fast"])
def test_tree_slack_takes_the_worse_corner(tmp_path, late):
    work = make_work(tmp_path)
    early = "fast" if late == "slow" else "slow"
    (work / "timing" / f"{late}_summary.rpt").write_text(
        summary(late, 6.0, 0.2, latency=(0.3, 0.6), ports=(7.0, 0.5, 6.5, 0.9)))
    (work / "timing" / f"{early}_summary.rpt").write_text(
        summary(early, 6.0, 0.2, latency=(0.1, 0.2), ports=(8.0, 0.4, 8.0, 0.7)))
    figures = flow_report.figures(work)
    assert figures["tree_setup_slack_ns"] == pytest.approx(6.4)
    assert figures["tree_hold_slack_ns"] == pytest.approx(0.3)
    assert figures["clock_latency_max_ns"] == pytest.approx(0.6)


def test_drc_report_counts_when_metric_is_clean(tmp_path):
    work = make_work(tmp_path, (CASES / "5_route_drc_two.rpt").read_text())
    assert flow_report.figures(work)["violations"] == 2


# Worst corner in both orders

@pytest.mark.parametrize("slow, fast", [((6.4, 0.5), (7.4, 0.2)), ((7.4, 0.2), (6.4, 0.5))])
def test_worst_corner(tmp_path, slow, fast):
    work = make_work(tmp_path)
    (work / "timing" / "slow_summary.rpt").write_text(summary("slow", *slow))
    (work / "timing" / "fast_summary.rpt").write_text(summary("fast", *fast))
    figures = flow_report.figures(work)
    assert figures["setup_slack_ns"] == pytest.approx(6.4)
    assert figures["hold_slack_ns"] == pytest.approx(0.2)


@pytest.mark.parametrize("slow, fast", [(-0.3, 0.2), (0.2, -0.3)])
def test_negative_slack_is_worst(tmp_path, slow, fast):
    work = make_work(tmp_path)
    (work / "timing" / "slow_summary.rpt").write_text(summary("slow", 5.0, slow))
    (work / "timing" / "fast_summary.rpt").write_text(summary("fast", 5.0, fast))
    assert flow_report.figures(work)["hold_slack_ns"] == pytest.approx(-0.3)


# Missing or garbled input fails

@pytest.mark.parametrize("path", [
    "timing/slow_summary.rpt",
    "timing/fast_summary.rpt",
    f"logs/{STAGE}/5_2_route.json",
    f"logs/{STAGE}/6_report.json",
    f"reports/{STAGE}/5_route_drc.rpt",
    "drc/trim_sar.lyrdb",
])
def test_missing_file_fails(tmp_path, path):
    work = make_work(tmp_path)
    (work / path).unlink()
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)
    result = run_script(work)
    assert result.returncode != 0
    assert result.stdout == ""


@pytest.mark.parametrize("text", [
    summary("slow", "n/a", 0.5),
    summary("slow", 6.4, 0.5).replace("hold_slack_ns 0.5\n", ""),
    summary("slow", 6.4, 1e30),
    summary("fast", 6.4, 0.5),
    summary("slow", 6.4, 0.5) + "unparsed\n",
    summary("slow", 6.4, 0.5).replace("fanout_violations 0\n", ""),
    summary("slow", 6.4, 0.5, slew=-1),
    summary("slow", 6.4, 0.5, latency=(0.5, 0.4)),
    summary("slow", 6.4, 0.5, ports=(6.4, 0.5, "n/a", 0.5)),
    "",
])
def test_garbled_summary_fails(tmp_path, text):
    work = make_work(tmp_path)
    (work / "timing" / "slow_summary.rpt").write_text(text)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


def test_garbled_metrics_fail(tmp_path):
    work = make_work(tmp_path)
    (work / "logs" / STAGE / "5_2_route.json").write_text("{\"detailedroute__route__drc")
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


@pytest.mark.parametrize("key", [
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
])
def test_missing_metric_fails(tmp_path, key):
    work = make_work(tmp_path)
    set_metric(work, "5_2_route.json", key, None)
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)


def test_unread_drc_report_fails(tmp_path):
    work = make_work(tmp_path, "[ERROR DRT-0001] detailed routing stopped\n")
    with pytest.raises(flow_report.ReportError):
        flow_report.figures(work)
