import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import measure  # noqa: E402
import startup_post  # noqa: E402

TYPICAL = [typical for _, typical in startup_post.TAILS]


def run_post(script, folder, *args):
    return subprocess.run(
        [sys.executable, str(ROOT / "benches" / script), *args],
        env={"SIGNOFF_DIR": str(folder), "PATH": "/usr/bin:/bin"},
        capture_output=True,
        text=True,
    )


def figures_of(stdout):
    figures = {}
    for line in stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return figures


# Start-up: tail currents

def write_tails(path, final, rows=3):
    names = ["time"] + [f"i{index}" for index in range(len(final))]
    lines = [" ".join(names)]
    for row in range(rows):
        share = (row + 1) / rows
        lines.append(" ".join([f"{row * 1e-6:g}"] + [f"{share * value:.6e}" for value in final]))
    path.write_text("\n".join(lines) + "\n")


def typical_currents(scale=1.0):
    # the self-biased TIAs have no typical value; give them a current that must be ignored
    return [scale * typical if typical is not None else 1e-9 for typical in TYPICAL]


def test_tails_at_typical_are_100_percent(tmp_path):
    write_tails(tmp_path / "tails.txt", typical_currents())
    figures = startup_post.tails(tmp_path)
    assert figures["tail_min_pct"] == pytest.approx(100.0, rel=1e-5)
    assert figures["gm_tail_ua"] == pytest.approx(405.8, rel=1e-5)


@pytest.mark.parametrize("where", [0, 3, 6])
def test_tails_take_the_smallest_share(tmp_path, where):
    # the second low tail comes after the smallest, or before it when where is 6
    currents = typical_currents()
    currents[where] *= 0.4
    currents[(where + 1) % 7] *= 0.7
    write_tails(tmp_path / "tails.txt", currents)
    assert startup_post.tails(tmp_path)["tail_min_pct"] == pytest.approx(40.0, rel=1e-4)


def test_tails_are_read_at_the_end(tmp_path):
    # the first rows hold a third and two thirds of the final currents
    write_tails(tmp_path / "tails.txt", typical_currents(0.9))
    assert startup_post.tails(tmp_path)["tail_min_pct"] == pytest.approx(90.0, rel=1e-5)


def test_tails_with_a_column_missing_fail(tmp_path):
    write_tails(tmp_path / "tails.txt", typical_currents()[:-1])
    with pytest.raises(measure.MeasureError, match="expected"):
        startup_post.tails(tmp_path)


def test_tails_missing_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        startup_post.tails(tmp_path)


# Start-up: settling

def write_nodes(path, tau_diff, tau_other):
    t = np.linspace(0, 4e-6, 4001)
    ramp_end = startup_post.RAMP_END_S
    rising = lambda tau: np.where(t < ramp_end, 0.0, 1 - np.exp(-(t - ramp_end) / tau))
    out_diff = 0.05 * (1 - rising(tau_diff))
    other = 1.2 * rising(tau_other)
    lines = ["time out_diff v(a)"]
    lines += [f"{a:.9e} {b:.9e} {c:.9e}" for a, b, c in zip(t, out_diff, other)]
    path.write_text("\n".join(lines) + "\n")


def test_settle_of_the_output_to_1_mv(tmp_path):
    # 50 mV decaying with 100 ns reaches 1 mV after 100 ns * ln 50
    write_nodes(tmp_path / "startup_nodes.txt", 100e-9, 10e-9)
    assert startup_post.settle(tmp_path) == pytest.approx(100e-9 * np.log(50), rel=0.03)


def test_settle_of_another_node_to_5_mv(tmp_path):
    # 1.2 V rising with 100 ns reaches 5 mV of its end after 100 ns * ln 240
    write_nodes(tmp_path / "startup_nodes.txt", 10e-9, 100e-9)
    assert startup_post.settle(tmp_path) == pytest.approx(100e-9 * np.log(240), rel=0.03)


# Start-up: end of the run against the operating point

def write_op(path, out_diff, other, extra=""):
    path.write_text(f"Doing analysis at TEMP = 27\nop_point out_diff {out_diff:.9e}\nop_point v(a) {other:.9e}\n{extra}")


@pytest.mark.parametrize("out_diff, other, gap", [(0.003, 1.2, 3.0), (0.0, 1.207, 7.0), (0.0, 1.193, 7.0)])
def test_op_gap_takes_the_largest_difference(tmp_path, out_diff, other, gap):
    # the run ends at 0 V differential and 1.2 V on v(a)
    write_nodes(tmp_path / "startup_nodes.txt", 10e-9, 10e-9)
    write_op(tmp_path / "run.log", out_diff, other)
    assert startup_post.op_gap(tmp_path) * 1e3 == pytest.approx(gap, abs=0.01)


def test_op_gap_with_both_nodes_off_takes_the_worse(tmp_path):
    write_nodes(tmp_path / "startup_nodes.txt", 10e-9, 10e-9)
    write_op(tmp_path / "run.log", 0.004, 1.198)
    assert startup_post.op_gap(tmp_path) * 1e3 == pytest.approx(4.0, abs=0.01)
    write_op(tmp_path / "run.log", -0.002, 1.195)
    assert startup_post.op_gap(tmp_path) * 1e3 == pytest.approx(5.0, abs=0.01)


def test_op_gap_without_an_operating_point_fails(tmp_path):
    write_nodes(tmp_path / "startup_nodes.txt", 10e-9, 10e-9)
    (tmp_path / "run.log").write_text("Doing analysis at TEMP = 27\n")
    with pytest.raises(measure.MeasureError, match="no operating point"):
        startup_post.op_gap(tmp_path)


def test_op_gap_with_a_garbled_line_fails(tmp_path):
    write_nodes(tmp_path / "startup_nodes.txt", 10e-9, 10e-9)
    write_op(tmp_path / "run.log", 0.0, 1.2, extra="op_point v(b)\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        startup_post.op_gap(tmp_path)


def test_op_gap_of_a_node_without_a_trace_fails(tmp_path):
    write_nodes(tmp_path / "startup_nodes.txt", 10e-9, 10e-9)
    write_op(tmp_path / "run.log", 0.0, 1.2, extra="op_point v(b) 0.5\n")
    with pytest.raises(measure.MeasureError, match="no trace"):
        startup_post.op_gap(tmp_path)


def test_startup_post_prints_every_figure(tmp_path):
    write_nodes(tmp_path / "startup_nodes.txt", 100e-9, 10e-9)
    write_op(tmp_path / "run.log", 0.0, 1.2)
    write_tails(tmp_path / "tails.txt", typical_currents(0.8))
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["settle_ns"] == pytest.approx(100 * np.log(50), rel=0.03)
    assert figures["op_gap_mv"] == pytest.approx(0.0, abs=0.01)
    assert figures["tail_min_pct"] == pytest.approx(80.0, rel=1e-4)


def test_startup_post_tails_only_needs_no_nodes(tmp_path):
    write_tails(tmp_path / "tails.txt", typical_currents())
    result = run_post("startup_post.py", tmp_path, "--tails-only")
    assert result.returncode == 0, result.stderr
    assert "settle_ns" not in figures_of(result.stdout)


def test_startup_post_without_nodes_fails(tmp_path):
    write_op(tmp_path / "run.log", 0.0, 1.2)
    write_tails(tmp_path / "tails.txt", typical_currents())
    result = run_post("startup_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such data file" in result.stderr


def test_startup_post_with_garbled_tails_fails(tmp_path):
    (tmp_path / "tails.txt").write_text("time i0\n0 1e-6\n1e-9 garbled\n")
    result = run_post("startup_post.py", tmp_path, "--tails-only")
    assert result.returncode != 0
    assert "unreadable" in result.stderr


# Offset DAC from the bench log

def write_dac_log(path, zero, step, skip=None):
    lines = ["Doing analysis at TEMP = 27.000000"]
    for half in (0, 1):
        for code in range(16):
            if (half, code) == skip:
                continue
            value = zero + 0.5 * step * (15 - 2 * code + half - 0.5)
            lines.append(f"dac_point {half} {code} {value:.9e}")
    path.write_text("\n".join(lines) + "\n")


def test_dac_post_known_staircase(tmp_path):
    write_dac_log(tmp_path / "run.log", -0.004, 0.005)
    result = run_post("dac_post.py", tmp_path)
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["offset_untrimmed_mv"] == pytest.approx(-4.0, abs=1e-4)
    assert figures["step_max_mv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["step_min_mv"] == pytest.approx(5.0, abs=1e-4)
    assert figures["step_h1_c7_8_mv"] == pytest.approx(5.0, abs=1e-4)


def test_dac_post_falling_code_order_gives_negative_steps(tmp_path):
    write_dac_log(tmp_path / "run.log", 0.0, -0.005)
    figures = figures_of(run_post("dac_post.py", tmp_path).stdout)
    assert figures["step_min_mv"] == pytest.approx(-5.0, abs=1e-4)
    assert figures["step_max_mv"] == pytest.approx(-5.0, abs=1e-4)


def test_dac_post_with_a_setting_missing_fails(tmp_path):
    write_dac_log(tmp_path / "run.log", 0.0, 0.005, skip=(0, 15))
    result = run_post("dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "missing" in result.stderr


def test_dac_post_without_a_log_fails(tmp_path):
    result = run_post("dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "no bench log" in result.stderr


def test_dac_post_with_an_unknown_code_fails(tmp_path):
    write_dac_log(tmp_path / "run.log", 0.0, 0.005)
    with open(tmp_path / "run.log", "a") as log:
        log.write("dac_point 0 16 0.001\n")
    result = run_post("dac_post.py", tmp_path)
    assert result.returncode != 0
    assert "no such DAC setting" in result.stderr
