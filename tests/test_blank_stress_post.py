import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import blank_stress_post as post  # noqa: E402
import measure  # noqa: E402
import test_posts  # noqa: E402

NETLIST = """\
** a cut-down switch cell
.subckt other a b
XM1 a b a a sky130_fd_pr__nfet_01v8 L=0.15 W=1
.ends
.subckt in_blank pad tia blank vdd vss
XMS tia gate pad pad sky130_fd_pr__pfet_01v8_lvt L=0.35 W=200 nf=40
XMK gate kick vss vss sky130_fd_pr__nfet_01v8 L=0.15
+ W=6 nf=1
XMT gate blank vss vss sky130_fd_pr__nfet_g5v0d10v5 L=0.5 W=1
XRG blank gate vss sky130_fd_pr__res_high_po_0p35 L=184
.ends
"""
NETS = ["pad", "tia", "blank", "vdd", "vss", "gate", "kick"]
RISE, FALL = 20e-9, 120e-9


def write_netlist(path, text=NETLIST):
    path.write_text(text)
    return path


def waveforms(kick_rise=0.0, kick_fall=1.0, gate_high=1.8, tau=2e-9, step=0.05, dummy_kick=0.0):
    """Blank rises at 20 ns and falls at 120 ns; kick dips to kick_rise after the rise and
    peaks at kick_fall after the fall, and the output steps by step then decays with tau."""
    t = np.linspace(0, 200e-9, 4001)
    blank = np.where((t > RISE) & (t < FALL), 1.8, 0.0)
    gate = np.where((t > RISE + 2e-9) & (t < FALL), gate_high, 0.0)
    kick = np.zeros_like(t)
    kick[(t > RISE) & (t < RISE + 10e-9)] = kick_rise
    kick[(t > FALL) & (t < FALL + 10e-9)] = kick_fall
    out = np.where(t > FALL, step * np.exp(-(t - FALL) / tau), 0.0) - 5e-3
    columns = {"out_diff": out}
    for copy, copy_kick in (("main", kick), ("dummy", np.full_like(t, dummy_kick))):
        nets = {"pad": np.full_like(t, 1.0), "tia": np.full_like(t, 1.02), "vdd": np.full_like(t, 1.8),
                "vss": np.zeros_like(t), "kick": copy_kick}
        nets["blank"] = blank if copy == "main" else np.zeros_like(t)
        nets["gate"] = gate if copy == "main" else np.zeros_like(t)
        for net in NETS:
            columns[f"{copy}_{net}"] = nets[net]
    return t, columns


def write_run(path, t, columns, drop=None):
    names = [name for name in columns if name != drop]
    lines = [" ".join(["time"] + names)]
    for index in range(len(t)):
        lines.append(" ".join([f"{t[index]:.6e}"] + [f"{columns[name][index]:.6e}" for name in names]))
    path.write_text("\n".join(lines) + "\n")


def run_post(folder, netlist):
    return test_posts.run_post("blank_stress_post.py", folder, str(netlist))


def figures_of(stdout):
    # the post also prints where its largest figure was, on a line of its own
    return test_posts.figures_of("\n".join(line for line in stdout.splitlines() if " = " in line))


# Devices from the netlist

def test_devices_are_the_cells_thin_oxide_mos(tmp_path):
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    # the other subcircuit's device, the 5 V device and the resistor are left out
    assert devices == [("XMS", "tia", "gate", "pad", "pad"), ("XMK", "gate", "kick", "vss", "vss")]


def test_netlist_without_the_cell_fails(tmp_path):
    path = write_netlist(tmp_path / "cell.spice", NETLIST.replace("in_blank", "in_switch"))
    with pytest.raises(measure.MeasureError, match="no subcircuit in_blank"):
        post.thin_oxide_devices(path)


def test_cell_without_mos_fails(tmp_path):
    text = ".subckt in_blank pad tia blank vdd vss\nXRG blank gate vss sky130_fd_pr__res_high_po_0p35 L=184\n.ends\n"
    with pytest.raises(measure.MeasureError, match="no 1.8 V MOS"):
        post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice", text))


def test_missing_netlist_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such netlist"):
        post.thin_oxide_devices(tmp_path / "none.spice")


# Stress at each edge

def test_kick_below_ground_at_the_rise_is_gate_to_drain(tmp_path):
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    t, columns = waveforms(kick_rise=-0.8)
    write_run(tmp_path / "run", t, columns)
    figures = post.run_figures(tmp_path / "run", devices)
    peak, where = figures["rise"]
    assert peak == pytest.approx(2.6, abs=1e-6)
    assert where == "main XMK gate to drain"
    # before the fall, MK has the switch gate at 1.8 V on its drain and ground on its gate
    assert figures["fall"][0] == pytest.approx(1.8, abs=1e-6)


@pytest.mark.parametrize("kick_rise, kick_fall, rise, fall", [(-0.5, 2.1, 2.3, 2.1), (-0.1, 2.5, 1.9, 2.5)])
def test_each_edge_keeps_its_own_largest(tmp_path, kick_rise, kick_fall, rise, fall):
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    t, columns = waveforms(kick_rise=kick_rise, kick_fall=kick_fall)
    write_run(tmp_path / "run", t, columns)
    figures = post.run_figures(tmp_path / "run", devices)
    assert figures["rise"][0] == pytest.approx(rise, abs=1e-6)
    assert figures["fall"][0] == pytest.approx(fall, abs=1e-6)


def test_the_dummy_copy_counts(tmp_path):
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    t, columns = waveforms(dummy_kick=2.2)
    write_run(tmp_path / "run", t, columns)
    peak, where = post.run_figures(tmp_path / "run", devices)["rise"]
    assert peak == pytest.approx(2.2, abs=1e-6)
    assert where == "dummy XMK gate to drain"


def test_a_net_without_a_trace_fails(tmp_path):
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    t, columns = waveforms()
    write_run(tmp_path / "run", t, columns, drop="dummy_kick")
    with pytest.raises(measure.MeasureError, match="no trace of dummy net kick"):
        post.run_figures(tmp_path / "run", devices)


def test_blank_that_never_falls_fails(tmp_path):
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    t, columns = waveforms()
    columns["main_blank"] = np.where(t > RISE, 1.8, 0.0)
    write_run(tmp_path / "run", t, columns)
    with pytest.raises(measure.MeasureError, match="rise once and fall once"):
        post.run_figures(tmp_path / "run", devices)


def test_blank_high_from_the_start_fails(tmp_path):
    # a falling then rising blank is the wrong order of edges
    devices = post.thin_oxide_devices(write_netlist(tmp_path / "cell.spice"))
    t, columns = waveforms()
    columns["main_blank"] = 1.8 - columns["main_blank"]
    write_run(tmp_path / "run", t, columns)
    with pytest.raises(measure.MeasureError, match="rise once and fall once"):
        post.run_figures(tmp_path / "run", devices)


# Release

def test_release_of_an_exponential(tmp_path):
    # 50 mV decaying with 2 ns enters the 2 mV band at 2 ns * ln(25)
    t, columns = waveforms(tau=2e-9, step=0.05)
    assert post.release_time(t, columns["out_diff"], FALL) == pytest.approx(2e-9 * np.log(25), abs=0.1e-9)


def test_release_of_a_negative_step(tmp_path):
    t, columns = waveforms(tau=3e-9, step=-0.04)
    assert post.release_time(t, columns["out_diff"], FALL) == pytest.approx(3e-9 * np.log(20), abs=0.1e-9)


def test_release_that_has_not_settled_fails(tmp_path):
    t, columns = waveforms(tau=30e-9, step=0.5)
    with pytest.raises(measure.MeasureError, match="not settled"):
        post.release_time(t, columns["out_diff"], FALL)


def test_release_of_a_short_run_fails(tmp_path):
    t, columns = waveforms()
    keep = t < FALL + 50e-9
    with pytest.raises(measure.MeasureError, match="ends before"):
        post.release_time(t[keep], columns["out_diff"][keep], FALL)


# The whole post

def write_both(folder, dark_kick, light_kick):
    for file, kick in (("stress_0", dark_kick), ("stress_50u", light_kick)):
        t, columns = waveforms(kick_rise=kick)
        write_run(folder / file, t, columns)


@pytest.mark.parametrize("dark_kick, light_kick, worst", [(-0.9, -0.6, 2.7), (-0.6, -0.9, 2.7)])
def test_post_takes_the_worse_light(tmp_path, dark_kick, light_kick, worst):
    write_both(tmp_path, dark_kick, light_kick)
    result = run_post(tmp_path, write_netlist(tmp_path / "cell.spice"))
    assert result.returncode == 0, result.stderr
    figures = figures_of(result.stdout)
    assert figures["oxide_max_v"] == pytest.approx(worst, abs=1e-5)
    assert figures["oxide_rise_dark_v"] == pytest.approx(1.8 - dark_kick, abs=1e-5)
    assert figures["oxide_rise_light_v"] == pytest.approx(1.8 - light_kick, abs=1e-5)
    assert figures["release_dark_ns"] == pytest.approx(2 * np.log(25), abs=0.1)
    light = "dark" if dark_kick < light_kick else "light"
    assert f"largest: main XMK gate to drain, rise of blank, {light}" in result.stdout


def test_post_without_the_light_run_fails(tmp_path):
    t, columns = waveforms()
    write_run(tmp_path / "stress_0", t, columns)
    result = run_post(tmp_path, write_netlist(tmp_path / "cell.spice"))
    assert result.returncode != 0
    assert "no such data file" in result.stderr


def test_post_with_a_garbled_run_fails(tmp_path):
    write_both(tmp_path, -0.5, -0.5)
    text = (tmp_path / "stress_50u").read_text().splitlines()
    text[10] = text[10].replace("e", "x", 1)
    (tmp_path / "stress_50u").write_text("\n".join(text) + "\n")
    result = run_post(tmp_path, write_netlist(tmp_path / "cell.spice"))
    assert result.returncode != 0
    assert "unreadable line" in result.stderr
