import json
import os
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
BENCHES = ROOT / "benches"
PATTERN = json.loads((ROOT / "tests" / "cases" / "prbs7_link.json").read_text())
LOOPS = ("cmfb", "tia", "tia_dummy", "ch", "dc")


def run_post(script, folder):
    result = subprocess.run([sys.executable, str(BENCHES / script)], cwd=ROOT, capture_output=True, text=True,
                            env=os.environ | {"SIGNOFF_DIR": str(folder)})
    figures = {}
    for line in result.stdout.splitlines():
        name, _, value = line.partition(" = ")
        figures[name] = float(value)
    return result.returncode, figures


def write_columns(path, header, columns):
    rows = np.column_stack(columns)
    lines = [" ".join(header)] + [" ".join(f"{value:.12e}" for value in row) for row in rows]
    path.write_text("\n".join(lines) + "\n")


# Loop gains: a probe with an ideal source on the returning side (i = -1) gives T = -(v + 1) / v

FREQUENCY = np.logspace(3, 11, 641)


def two_pole(dc_gain, first_hz, second_hz):
    s = 1j * FREQUENCY
    return dc_gain / ((1 + s / first_hz) * (1 + s / second_hz))


def two_pole_margin(dc_gain, first_hz, second_hz):
    # unity crossing of |T| found numerically, the phase from the two poles
    f = np.logspace(3, 12, 200001)
    magnitude = dc_gain / np.sqrt((1 + (f / first_hz) ** 2) * (1 + (f / second_hz) ** 2))
    unity = f[np.argmin(np.abs(magnitude - 1))]
    return 180 - np.degrees(np.arctan(unity / first_hz) + np.arctan(unity / second_hz))


def write_loop(folder, name, gain):
    v_x = -1 / (1 + gain)
    i_probe = -np.ones_like(gain)
    write_columns(folder / f"{name}_v.txt", ["frequency", "v", "v"], [FREQUENCY, v_x.real, v_x.imag])
    write_columns(folder / f"{name}_i.txt", ["frequency", "i", "i"], [FREQUENCY, i_probe.real, i_probe.imag])


# each loop its own second pole, so a file read for the wrong loop shows in its margin
SECOND_POLES = {"cmfb": 2e8, "tia": 5e8, "tia_dummy": 1e9, "ch": 3e9, "dc": 1e10}


def write_all_loops(folder):
    for name, second in SECOND_POLES.items():
        write_loop(folder, name, two_pole(1000, 1e5, second))


def test_each_loop_gets_its_own_margin(tmp_path):
    write_all_loops(tmp_path)
    code, figures = run_post("loops_post.py", tmp_path)
    assert code == 0
    for name, second in SECOND_POLES.items():
        assert figures[f"{name}_pm_deg"] == pytest.approx(two_pole_margin(1000, 1e5, second), abs=0.3)
        assert figures[f"{name}_dc_gain"] == pytest.approx(1000, rel=1e-3)


def test_margins_differ_between_loops(tmp_path):
    write_all_loops(tmp_path)
    _, figures = run_post("loops_post.py", tmp_path)
    margins = [figures[f"{name}_pm_deg"] for name in LOOPS]
    assert len(set(round(margin, 1) for margin in margins)) == len(LOOPS)


def test_missing_loop_file_fails(tmp_path):
    write_all_loops(tmp_path)
    (tmp_path / "dc_i.txt").unlink()
    code, _ = run_post("loops_post.py", tmp_path)
    assert code != 0


def test_loop_runs_on_different_frequencies_fail(tmp_path):
    write_all_loops(tmp_path)
    gain = two_pole(1000, 1e5, 2e8)
    write_columns(tmp_path / "cmfb_i.txt", ["frequency", "i", "i"],
                  [FREQUENCY * 1.01, -np.ones_like(FREQUENCY), np.zeros_like(FREQUENCY)])
    assert gain.shape == FREQUENCY.shape
    code, _ = run_post("loops_post.py", tmp_path)
    assert code != 0


def test_garbled_loop_file_fails(tmp_path):
    write_all_loops(tmp_path)
    (tmp_path / "tia_v.txt").write_text("frequency v v\n1e3 0.1 oops\n1e4 0.1 0.2\n")
    code, _ = run_post("loops_post.py", tmp_path)
    assert code != 0


# Link: offset before done, steady light after it, then the PRBS centred on zero

DONE_S = 2.43e-6
STEP_S = 20e-12


def link_waveform(offset, eye_half, flip=None):
    bits = list(PATTERN["bits"])
    if flip is not None:
        bits[flip] ^= 1
    start, unit = PATTERN["start_s"], PATTERN["unit_interval_s"]
    t = np.arange(DONE_S - 200e-9, start + (len(bits) + 8) * unit, STEP_S)
    v = np.full_like(t, offset)
    lit = t >= DONE_S + 1e-9
    # the light's mean first, pulled back to zero by the average loop
    v[lit] = 0.045 * np.exp(-(t[lit] - DONE_S) / 1.5e-6)
    # the channel's delay puts each bit 0.3 UI after its slot in the pattern
    for index, bit in enumerate(bits):
        inside = (t >= start + (index + 0.3) * unit) & (t < start + (index + 1.3) * unit)
        v[inside] = eye_half if bit else -eye_half
    done = np.where(t >= DONE_S, 1.0, 0.0)
    return t, v, done


def write_link(folder, offset=0.003, eye_half=0.04, flip=None, done=None):
    t, v, done_trace = link_waveform(offset, eye_half, flip)
    write_columns(folder / "link_out.txt", ["time", "out_diff", "v(done)"], [t, v, done_trace if done is None else done])


def test_link_offset_is_taken_before_done(tmp_path):
    write_link(tmp_path, offset=0.003)
    code, figures = run_post("link_post.py", tmp_path)
    assert code == 0
    assert figures["offset_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["offset_signed_mv"] == pytest.approx(3.0, abs=0.05)
    assert figures["done_us"] == pytest.approx(DONE_S * 1e6, abs=1e-3)


def test_link_negative_offset_keeps_its_sign(tmp_path):
    write_link(tmp_path, offset=-0.006)
    _, figures = run_post("link_post.py", tmp_path)
    assert figures["offset_signed_mv"] == pytest.approx(-6.0, abs=0.05)
    assert figures["offset_mv"] == pytest.approx(6.0, abs=0.05)


def test_link_clean_eye_at_zero(tmp_path):
    write_link(tmp_path)
    _, figures = run_post("link_post.py", tmp_path)
    assert figures["bit_errors"] == 0
    assert figures["bit_errors_at_zero"] == 0
    assert figures["eye_mv"] == pytest.approx(80.0, abs=0.5)


def test_link_one_wrong_bit(tmp_path):
    write_link(tmp_path, flip=PATTERN["lead_in_bits"] + 50)
    _, figures = run_post("link_post.py", tmp_path)
    assert figures["bit_errors"] == 1
    assert figures["bit_errors_at_zero"] == 1


def test_link_eye_that_never_crosses_zero_fails(tmp_path):
    t, v, done = link_waveform(0.003, 0.04)
    v[t >= PATTERN["start_s"]] += 0.05
    write_columns(tmp_path / "link_out.txt", ["time", "out_diff", "v(done)"], [t, v, done])
    code, _ = run_post("link_post.py", tmp_path)
    assert code != 0


def test_link_done_twice_fails(tmp_path):
    t, _, _ = link_waveform(0.003, 0.04)
    done = np.where((t >= DONE_S) & (t < DONE_S + 100e-9), 1.0, 0.0)
    write_link(tmp_path, done=done)
    code, _ = run_post("link_post.py", tmp_path)
    assert code != 0


def test_link_missing_output_fails(tmp_path):
    code, _ = run_post("link_post.py", tmp_path)
    assert code != 0
