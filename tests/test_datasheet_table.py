import json
import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import datasheet_table  # noqa: E402
import run_data  # noqa: E402
from run_data import RunError  # noqa: E402

RUN = ROOT / "tests" / "cases" / "signoff_run"
CONFIG = "tests/cases/signoff_run/config.toml"


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "rxfe"
    shutil.copytree(RUN, copy)
    (copy / "netlists").mkdir()
    (copy / "netlists" / "ch_core.spice").write_text("")
    return copy


def rows_of(run, values=None):
    config = run_data.read_config(CONFIG)
    report = run_data.read_report(run / "report.json")
    values = values if values is not None else run_data.read_values(run / "spec" / "values.csv")
    pending = run_data.read_pending(run / "pending")
    return {row["name"]: row for row in datasheet_table.run_rows(run, config, report, values, pending)}


# Configuration and values

def test_config_adds_up_its_included_rows():
    config = run_data.read_config(CONFIG)
    assert config["kind"] == "models"
    assert [corner["name"] for corner in config["corner"]] == ["tt", "ss_hot", "ss_hot_rlow"]
    assert [row["name"] for row in config["spec"]][-1] == "output_common_mode"
    assert len(config["spec"]) == 9


def test_values_split_corner_and_detail():
    values = run_data.read_values(RUN / "spec" / "values.csv")
    assert values[0] == ("transimpedance", "tt", "", 73.5587, "dBohm")
    assert ("dac_step", "ss_hot", "sample 2", 6.3639, "mV") in values
    assert ("offset_untrimmed", "tt", "3sigma of 3 samples", -25.778, "mV") in values


def test_garbled_value_fails(run):
    path = run / "spec" / "values.csv"
    path.write_text(path.read_text().replace("73.5587", "73.55.87"))
    with pytest.raises(RunError):
        run_data.read_values(path)


def test_values_without_header_fail(run):
    path = run / "spec" / "values.csv"
    path.write_text("\n".join(path.read_text().splitlines()[1:]) + "\n")
    with pytest.raises(RunError):
        run_data.read_values(path)


def test_garbled_report_fails(run):
    path = run / "report.json"
    path.write_text(path.read_text()[:200])
    with pytest.raises(RunError):
        run_data.read_report(path)


def test_report_without_spec_check_fails(run):
    path = run / "report.json"
    report = json.loads(path.read_text())
    del report["checks"]["spec"]
    path.write_text(json.dumps(report))
    with pytest.raises(RunError):
        rows_of(run)


# Worst over corners and samples

def test_worst_of_each_kind_of_limit(run):
    rows = rows_of(run)
    assert (rows["transimpedance"]["worst"], rows["transimpedance"]["corner"]) == ("70.3 dBohm", "ss_hot_rlow")
    assert (rows["peaking"]["worst"], rows["peaking"]["corner"]) == ("0.38 dB", "ss_hot")
    # 0.94 V is 90 mV above its floor, 1.31 V only 40 mV below its ceiling
    assert (rows["output_common_mode"]["worst"], rows["output_common_mode"]["corner"]) == ("1.31 V", "ss_hot")
    assert (rows["dac_step"]["worst"], rows["dac_step"]["corner"]) == ("6.364 mV", "ss_hot, sample 2")
    assert rows["dac_step"]["samples"] == "worst of 3"
    assert (rows["offset_untrimmed"]["worst"], rows["offset_untrimmed"]["corner"]) == ("-26.1 mV", "ss_hot")
    assert rows["offset_untrimmed"]["samples"] == "3sigma of 3"
    assert rows["transimpedance"]["limit"] == "at least 66 dBohm"
    assert rows["output_common_mode"]["limit"] == "0.85 to 1.35 V"


def test_worst_is_the_same_in_either_order(run):
    values = run_data.read_values(run / "spec" / "values.csv")
    forward, backward = rows_of(run, values), rows_of(run, values[::-1])
    for name in forward:
        assert (forward[name]["worst"], forward[name]["corner"]) == (backward[name]["worst"], backward[name]["corner"])


@pytest.mark.parametrize("values, expected", [
    ([(0.91, "a"), (1.3, "b")], "b"),
    ([(1.3, "b"), (0.91, "a")], "b"),
    ([(0.87, "a"), (1.3, "b")], "a"),
])
def test_worst_of_a_window_is_nearest_either_edge(values, expected):
    assert datasheet_table.worst(values, 0.85, 1.35)[1] == expected


@pytest.mark.parametrize("low, high, expected", [(66, None, -3.0), (None, 1, 2.0), (None, None, -3.0)])
def test_worst_follows_the_limit_sign(low, high, expected):
    values = [(2.0, "a"), (-3.0, "b"), (1.0, "c")]
    assert datasheet_table.worst(values, low, high)[0] == expected
    assert datasheet_table.worst(values[::-1], low, high)[0] == expected


def test_worst_of_nothing_fails():
    with pytest.raises(RunError):
        datasheet_table.worst([], 1.0)


# Status and source

def test_unmet_and_pending_rows_are_shown(run):
    rows = rows_of(run)
    assert rows["transimpedance"]["status"] == "met"
    assert (rows["link"]["status"], rows["link"]["worst"], rows["link"]["corner"]) == ("unmet", "3 bits", "ss_hot")
    assert rows["flow_setup_slack"]["status"] == "pending (the flow is not built yet)"
    assert rows["flow_setup_slack"]["worst"] == "-0.25 ns"
    assert rows["model_bandwidth"]["status"] == "pending (the model is not built yet)"
    assert rows["model_bandwidth"]["worst"] == "no figure (there is no [[bench]] named model yet)"
    assert rows["offset_untrimmed"]["status"] == "reported"
    assert len(rows) == 9


def test_source_of_each_bench(run):
    rows = rows_of(run)
    assert rows["transimpedance"]["source"] == "extracted core"
    assert rows["model_bandwidth"]["source"] == "model"
    assert rows["logic_bench"]["source"] == "RTL (Icarus)"
    assert rows["flow_setup_slack"]["source"] == "routed netlist (OpenROAD)"
    assert rows["dac_step"]["run"] == "rxfe"


def test_run_with_no_core_netlist_fails(run):
    shutil.rmtree(run / "netlists")
    with pytest.raises(RunError):
        rows_of(run)


# Markdown

def test_replace_between_markers():
    text = "# Datasheet\n\n<!-- figures:begin -->\nold\n<!-- figures:end -->\n\nAfter.\n"
    assert datasheet_table.replace_between(text, "| new |\n") == (
        "# Datasheet\n\n<!-- figures:begin -->\n| new |\n<!-- figures:end -->\n\nAfter.\n")


@pytest.mark.parametrize("text", ["no markers\n", "<!-- figures:end -->\n<!-- figures:begin -->\n",
                                  "<!-- figures:begin -->\n<!-- figures:begin -->\n<!-- figures:end -->\n"])
def test_replace_without_one_pair_of_markers_fails(text):
    with pytest.raises(RunError):
        datasheet_table.replace_between(text, "| new |\n")


def test_table_escapes_bars():
    assert datasheet_table.table(["a"], [["x | y"]]).splitlines()[-1] == "| x \\| y |"


# Where a row without corners found its worst

def test_flow_slack_names_its_corner(run):
    rows = rows_of(run)
    assert rows["flow_setup_slack"]["corner"] == "slow corner (ss, 1.60 V, 100 C)"


def test_flow_slack_corner_follows_the_worse(run):
    log = run / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("setup_slack_fast_ns = 1.2000", "setup_slack_fast_ns = -0.9000"))
    assert rows_of(run)["flow_setup_slack"]["corner"] == "fast corner (ff, 1.95 V, -40 C)"


def test_flow_slack_without_its_corners_fails(run):
    log = run / "spec" / "flow" / "tt" / "command.log"
    log.write_text(log.read_text().replace("setup_slack_slow_ns = -0.2500\n", ""))
    with pytest.raises(RunError, match="setup_slack_slow_ns"):
        rows_of(run)


# Offset, logic and the commit

def channel_run(run):
    config = run_data.read_config(CONFIG)
    report = run_data.read_report(run / "report.json")
    return run, config, report, run_data.read_values(run / "spec" / "values.csv"), []


def test_offset_before_trim_from_the_samples(run):
    config = run_data.read_config(CONFIG)
    # samples at +1.25, +5.25 and -4.75 mV
    assert datasheet_table.offset_lines(run, config) == [["tt", 3, "+0.6", "-14.5", "+15.7", "-4.8 to +5.2"]]


def test_offset_of_one_sample_fails(run):
    for sample in (2, 3):
        shutil.rmtree(run / "spec" / "dac" / f"tt_sample_{sample}")
    with pytest.raises(RunError, match="no sigma"):
        datasheet_table.offset_lines(run, run_data.read_config(CONFIG))


def test_logic_table_reads_both_benches(run):
    text = datasheet_table.logic_block(run)
    assert "| Failed checks of the testbench | 0 of 749 cases |" in text
    assert "| Setup slack, slow and fast | -0.250 ns and 1.200 ns |" in text
    assert "| Routing and DRC violations (router, KLayout deck) | 1 and 1 |" in text


def test_logic_table_without_a_figure_fails(run):
    log = run / "spec" / "logic" / "tt" / "command.log"
    log.write_text(log.read_text().replace("resets = 401\n", "resets = many\n"))
    with pytest.raises(RunError, match="resets"):
        datasheet_table.logic_block(run)


def test_blocks_are_replaced_by_name(run, monkeypatch):
    # the excerpt keeps no logs of its analog runs to time
    monkeypatch.setattr(datasheet_table, "bench_times", lambda root, config: ([], set()))
    text = ("<!-- figures:begin -->\nstale\n<!-- figures:end -->\n\n"
            "<!-- logic:begin -->\nstale\n<!-- logic:end -->\n")
    blocks = datasheet_table.render_blocks([channel_run(run)], "abc1234567", ["figures", "logic"])
    new = datasheet_table.replace_blocks(text, blocks)
    assert "stale" not in new
    assert "at commit abc1234567" in new
    assert "0 of 749 cases" in new


def test_run_is_named_by_its_commit():
    assert len(run_data.commit()) == 10


def test_model_table_in_units(run):
    config = run_data.read_config(CONFIG)
    config["corner"] = [corner for corner in config["corner"] if corner["name"] == "tt"]
    line = datasheet_table.model_block(run, config).splitlines()[-1]
    assert line == ("| tt | 73.56 / 73.56 | 970.2 / 963.0 | 0.75 | 1.017 | 0.714 | 2.71 | 149.9 | 1.534 / 1.521 "
                    "| 82.5 | -0.009 |")


def test_model_table_needs_every_corner(run):
    with pytest.raises(RunError, match="no run at ss_hot"):
        datasheet_table.model_block(run, run_data.read_config(CONFIG))
