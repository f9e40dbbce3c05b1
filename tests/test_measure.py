import json
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import acquire_post  # noqa: E402
import dac_post  # noqa: E402
import measure  # noqa: E402

UNIT = 1 / 622.08e6
PATTERN = json.loads((ROOT / "tests" / "cases" / "prbs7_link.json").read_text())


# Synthetic NRZ: linear edges of a given 0-100% time, each edge moved by its own shift

def nrz(bits, start, unit, low, high, delay, rise, shifts=None, step=2e-12):
    t = np.arange(start - 5 * unit, start + (len(bits) + 6) * unit, step)
    v = np.full_like(t, low if bits[0] == 0 else high)
    level = bits[0]
    for index, bit in enumerate(bits):
        if bit == level:
            continue
        edge = start + index * unit + delay + (shifts[index] if shifts else 0.0)
        ramp = np.clip((t - edge) / rise + 0.5, 0.0, 1.0)
        target = high if bit else low
        source = low if bit else high
        after = t >= edge - rise / 2
        v[after] = source + (target - source) * ramp[after]
        level = bit
    return t, v


def pattern_bits():
    return PATTERN["bits"], PATTERN["start_s"], PATTERN["unit_interval_s"], PATTERN["lead_in_bits"]


# Eye

def test_clean_eye_has_no_errors_and_no_jitter():
    bits, start, unit, lead_in = pattern_bits()
    t, v = nrz(bits, start, unit, 0.0, 0.075, 0.3 * unit, 0.2 * unit)
    figures = measure.eye(t, v, bits, start, unit, lead_in)
    assert figures["bit_errors"] == 0
    assert figures["dj_ui"] < 0.01
    assert figures["eye_mv"] == pytest.approx(75.0, abs=1.0)
    assert figures["latency_ui"] == pytest.approx(0.3, abs=0.02)


def test_jitter_of_known_size():
    bits, start, unit, lead_in = pattern_bits()
    # every other edge late by 0.08 UI: peak-to-peak 0.08 UI
    shifts = {}
    late = False
    for index in range(1, len(bits)):
        if bits[index] != bits[index - 1]:
            shifts[index] = 0.08 * unit if late else 0.0
            late = not late
    shifts = [shifts.get(i, 0.0) for i in range(len(bits))]
    t, v = nrz(bits, start, unit, 0.0, 0.075, 0.25 * unit, 0.2 * unit, shifts)
    figures = measure.eye(t, v, bits, start, unit, lead_in)
    assert figures["dj_ui"] == pytest.approx(0.08, abs=0.01)
    assert figures["bit_errors"] == 0


def test_inverted_output_is_all_errors():
    bits, start, unit, lead_in = pattern_bits()
    t, v = nrz(bits, start, unit, 0.0, 0.075, 0.3 * unit, 0.2 * unit)
    figures = measure.eye(t, -v, bits, start, unit, lead_in)
    # the best whole-UI alignment still leaves about half the bits wrong
    assert figures["bit_errors"] > 0.3 * (len(bits) - lead_in)


def test_one_wrong_bit_is_one_error():
    bits, start, unit, lead_in = pattern_bits()
    sent = list(bits)
    wrong = lead_in + 40
    sent[wrong] ^= 1
    t, v = nrz(sent, start, unit, 0.0, 0.075, 0.3 * unit, 0.2 * unit)
    assert measure.eye(t, v, bits, start, unit, lead_in)["bit_errors"] == 1


def test_offset_eye_fails_at_zero_but_not_at_mean():
    # residual offset of +5 mV: zeros at +5 mV, ones at +80 mV
    bits, start, unit, lead_in = pattern_bits()
    t, v = nrz(bits, start, unit, 0.005, 0.080, 0.3 * unit, 0.2 * unit)
    figures = measure.eye(t, v, bits, start, unit, lead_in, other_levels={"at_zero": 0.0})
    zeros = (len(bits) - lead_in) - sum(bits[lead_in:])
    assert figures["bit_errors"] == 0
    assert figures["bit_errors_at_zero"] == zeros
    assert figures["level_mv"] == pytest.approx(42.5, abs=1.0)


def test_short_waveform_fails():
    bits, start, unit, lead_in = pattern_bits()
    t, v = nrz(bits, start, unit, 0.0, 0.075, 0.3 * unit, 0.2 * unit)
    keep = t < start + 100 * unit
    with pytest.raises(measure.MeasureError, match="does not cover"):
        measure.eye(t[keep], v[keep], bits, start, unit, lead_in)


def test_flat_waveform_fails():
    bits, start, unit, lead_in = pattern_bits()
    t = np.linspace(start - unit, start + (len(bits) + 6) * unit, 5000)
    with pytest.raises(measure.MeasureError, match="crossings"):
        measure.eye(t, np.full_like(t, 0.01), bits, start, unit, lead_in)


# Loop gain

def two_pole(frequency, dc, first, second, sign=1.0):
    s = 1j * frequency
    return sign * dc / ((1 + s / first) * (1 + s / second))


def test_two_pole_margin():
    f = np.logspace(3, 11, 801)
    gain = two_pole(f, 1000.0, 1e5, 1e8)
    figures = measure.loop_margin(f, gain)
    # unity near 1e8 * 0.786: phase -90 - atan(f/1e8)
    f_unity = figures["ugf_hz"]
    expected = 180 - np.degrees(np.arctan(f_unity / 1e5) + np.arctan(f_unity / 1e8))
    assert abs(two_pole(np.array([f_unity]), 1000.0, 1e5, 1e8)[0]) == pytest.approx(1.0, rel=0.02)
    assert figures["pm_deg"] == pytest.approx(expected, abs=0.5)
    assert 45 < figures["pm_deg"] < 60


def test_positive_loop_has_no_margin():
    f = np.logspace(3, 11, 801)
    figures = measure.loop_margin(f, two_pole(f, 1000.0, 1e5, 1e8, sign=-1.0))
    assert figures["pm_deg"] < 0


@pytest.mark.parametrize("phases, expected", [((-100.0, -150.0), 30.0), ((-150.0, -100.0), 30.0)])
def test_worst_of_several_crossings(phases, expected):
    # gain falls through unity, rises back over it and falls again: three crossings
    f = np.logspace(3, 9, 601)
    decade = np.log10(f)
    gain_db = np.interp(decade, [3, 5, 6, 7, 8, 9], [40, -20, -20, 20, -40, -60])
    first, last = phases
    phase = np.interp(decade, [3, 4 + 1 / 3, 6.5, 7 + 1 / 3, 9], [0, first, -120, last, -200])
    gain = 10 ** (gain_db / 20) * np.exp(1j * np.radians(phase))
    figures = measure.loop_margin(f, gain)
    assert figures["pm_deg"] == pytest.approx(expected, abs=3.0)


def test_positive_loop_below_unity_at_dc_has_no_margin():
    # a latched CMFB amplifier: positive at DC, under one there, over one further up
    f = np.logspace(3, 11, 801)
    s = 1j * f
    gain = -0.95 * (1 + s / 1e5) / ((1 + s / 1e6) * (1 + s / 1e9))
    assert abs(gain[0]) < 1 < abs(gain).max()
    figures = measure.loop_margin(f, gain)
    assert figures["pm_deg"] < 0


def test_negative_loop_below_unity_at_dc_is_judged_at_its_crossings():
    f = np.logspace(3, 11, 801)
    s = 1j * f
    gain = 0.5 * (1 + s / 1e5) / ((1 + s / 1e7) * (1 + s / 1e9))
    # it rises over one near 1.7e5 Hz and falls under it near 5e10 Hz, where the
    # phase is about -90 deg, the worse of the two
    figures = measure.loop_margin(f, gain)
    assert figures["pm_deg"] == pytest.approx(90, abs=3)
    assert figures["ugf_hz"] == pytest.approx(5e10, rel=0.1)


def test_loop_below_unity_has_no_margin():
    f = np.logspace(3, 9, 61)
    figures = measure.loop_margin(f, two_pole(f, 0.3, 1e5, 1e8))
    assert figures["pm_deg"] == 0.0
    assert figures["ugf_hz"] is None


def test_loop_that_never_reaches_unity_fails():
    f = np.logspace(3, 6, 31)
    with pytest.raises(measure.MeasureError, match="never falls"):
        measure.loop_margin(f, two_pole(f, 1000.0, 1e9, 1e10))


def test_tian_recovers_a_known_loop():
    # one-way loop: forward gain k from x, output impedance zy, input admittance yx
    f = np.logspace(3, 10, 50)
    k = -100.0 / (1 + 1j * f / 1e6)
    zy, yx = 2e3, 1 / 5e3 + 1j * 2 * np.pi * f * 1e-13
    v_x = 1 / (k - 1 - zy * yx)
    c = zy / (1 - k + zy * yx)
    i_probe = yx * c - 1
    expected = -k / (1 + zy * yx)
    assert np.allclose(measure.tian(v_x, i_probe), expected, rtol=1e-9)


# DAC

def staircase(zero, step, carry=None):
    # output = zero + (step / 2) * (15 - 2 code + half - 0.5); carry: extra step from 7 to 8
    outputs = []
    for half in (0, 1):
        row = []
        for code in range(16):
            value = zero + 0.5 * step * (15 - 2 * code + half - 0.5)
            if carry is not None and code >= 8:
                value -= carry - step
            row.append(value)
        outputs.append(row)
    return outputs


def test_dac_offset_and_step():
    figures = measure.dac_figures(*staircase(0.003, 0.0045))
    assert figures["offset_untrimmed_mv"] == pytest.approx(3.0, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(4.5, abs=1e-6)
    assert figures["step_min_mv"] == pytest.approx(4.5, abs=1e-6)


def test_dac_large_carry_is_the_worst_step():
    figures = measure.dac_figures(*staircase(-0.002, 0.0045, carry=0.0065))
    assert figures["step_max_mv"] == pytest.approx(6.5, abs=1e-6)
    assert figures["step_min_mv"] == pytest.approx(4.5, abs=1e-6)


@pytest.mark.parametrize("where", [1, 13])
def test_dac_small_step_found_anywhere(where):
    low, high = staircase(0.0, 0.0045)
    for row in (low, high):
        for code in range(where + 1, 16):
            row[code] += 0.002
    figures = measure.dac_figures(low, high)
    assert figures["step_min_mv"] == pytest.approx(2.5, abs=1e-6)
    assert figures["step_max_mv"] == pytest.approx(4.5, abs=1e-6)


def test_dac_wrong_sign_step_is_negative():
    low, high = staircase(0.0, 0.0045)
    figures = measure.dac_figures(low[::-1], high[::-1])
    assert figures["step_max_mv"] < 0


def test_half_cell_is_half_a_step():
    figures = measure.dac_figures(*staircase(0.003, 0.0045, carry=0.0065))
    assert figures["half_ratio"] == pytest.approx(0.5, abs=1e-9)


@pytest.mark.parametrize("share", [0.0, 1.0, -0.5])
def test_half_cell_share_follows_its_shift(share):
    low, high = staircase(0.0, 0.004)
    high = [value + share * 0.004 for value in low]
    assert measure.dac_figures(low, high)["half_ratio"] == pytest.approx(share, abs=1e-9)


def test_half_ratio_needs_a_staircase():
    flat = [0.001] * 16
    with pytest.raises(measure.MeasureError, match="no step"):
        measure.dac_figures(flat, flat)


def test_dac_missing_code_fails(tmp_path):
    log = tmp_path / "run.log"
    lines = [f"dac_point {h} {c} 0.001" for h in (0, 1) for c in range(16) if (h, c) != (1, 9)]
    log.write_text("\n".join(lines) + "\n")
    with pytest.raises(measure.MeasureError, match="missing"):
        dac_post.read_points(log)


def test_dac_garbled_line_fails(tmp_path):
    log = tmp_path / "run.log"
    log.write_text("dac_point 0 3 not-a-number\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        dac_post.read_points(log)


# Settling

def test_settle_time_of_an_exponential():
    t = np.linspace(0, 5e-6, 20001)
    after = 1e-6
    tau = 100e-9
    v = np.where(t < after, 0.0, 1 - np.exp(-(t - after) / tau))
    settle = measure.settle_time(t, {"node": v}, {"node": 0.01}, after)
    assert settle == pytest.approx(tau * np.log(100), rel=0.02)


def test_settle_takes_the_slowest_trace():
    t = np.linspace(0, 5e-6, 20001)
    after = 1e-6
    fast = np.where(t < after, 0.0, 1 - np.exp(-(t - after) / 50e-9))
    slow = np.where(t < after, 0.0, 1 - np.exp(-(t - after) / 200e-9))
    for traces in ({"a": fast, "b": slow}, {"a": slow, "b": fast}):
        settle = measure.settle_time(t, traces, {"a": 0.01, "b": 0.01}, after)
        assert settle == pytest.approx(200e-9 * np.log(100), rel=0.02)


def test_unsettled_trace_fails():
    t = np.linspace(0, 5e-6, 2001)
    with pytest.raises(measure.MeasureError, match="not settled"):
        measure.settle_time(t, {"ramp": t * 1e6}, {"ramp": 0.01}, 1e-6)


# Acquisition of the average loop: dark, then light that the loop removes with time constant tau

def acquire_run(path, tau, dark=-3e-3, jump=46e-3, final=0.5e-3):
    t = np.linspace(0, 28.5e-6, 28501)
    light = acquire_post.LIGHT_S
    v = np.where(t < light, dark, final + (jump + dark - final) * np.exp(-(t - light) / tau))
    lines = [" time v(out_diff)"] + [f" {a:.9e} {b:.9e}" for a, b in zip(t, v)]
    path.write_text("\n".join(lines) + "\n")


def test_acquisition_of_a_known_loop(tmp_path):
    tau = 1e-6
    acquire_run(tmp_path / "run.txt", tau)
    settle, dark, final = acquire_post.acquisition(tmp_path / "run.txt")
    assert settle == pytest.approx(tau * np.log((46e-3 - 3e-3 - 0.5e-3) / 2e-3), rel=0.02)
    assert dark == pytest.approx(-3e-3, abs=1e-5)
    assert final == pytest.approx(0.5e-3, abs=3e-5)


@pytest.mark.parametrize("taus", [(0.4e-6, 1e-6), (1e-6, 0.4e-6)])
def test_acquisition_reports_the_slower_run(tmp_path, monkeypatch, capsys, taus):
    acquire_run(tmp_path / "acquire_low.txt", taus[0])
    acquire_run(tmp_path / "acquire_high.txt", taus[1])
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    acquire_post.main()
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["acquire_us"]) == pytest.approx(np.log(42.5 / 2), rel=0.02)


def test_acquisition_of_a_short_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out_diff)\n 0 0\n 1e-6 0\n 2e-6 0\n")
    with pytest.raises(measure.MeasureError, match="does not cover"):
        acquire_post.acquisition(path)


def test_acquisition_of_a_garbled_run_fails(tmp_path):
    path = tmp_path / "run.txt"
    path.write_text(" time v(out_diff) v(done)\n 0 0 0\n 1e-6 0 0\n")
    with pytest.raises(measure.MeasureError, match="expected time"):
        acquire_post.acquisition(path)


# Files

def test_missing_data_file_fails(tmp_path):
    with pytest.raises(measure.MeasureError, match="no such data file"):
        measure.read_wrdata(tmp_path / "absent.txt")


def test_garbled_data_file_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" time v(a)\n 0 1\n 1e-9 x\n")
    with pytest.raises(measure.MeasureError, match="unreadable"):
        measure.read_wrdata(path)


def test_data_without_header_fails(tmp_path):
    path = tmp_path / "out.txt"
    path.write_text(" 0 1\n 1e-9 2\n")
    with pytest.raises(measure.MeasureError, match="header"):
        measure.read_wrdata(path)


def test_garbled_pattern_fails(tmp_path):
    path = tmp_path / "pattern.json"
    path.write_text('{"bits": [0, 1, 2], "start_s": 0, "unit_interval_s": 1e-9, "lead_in_bits": 1}')
    with pytest.raises(measure.MeasureError, match="0 or 1"):
        measure.read_pattern(path)
