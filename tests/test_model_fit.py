import math
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import fit  # noqa: E402

SWEEP = np.geomspace(1e5, 2e10, 400)


def one_pole(frequency, zt_ohm, pole_hz):
    return zt_ohm / (1 + 1j * frequency / pole_hz)


# bandwidth and low cutoff

@pytest.mark.parametrize("pole_hz", [5e8, 1e9])
def test_bandwidth_of_one_pole(pole_hz):
    zt_db, bw_hz, peaking = fit.bandwidth(SWEEP, one_pole(SWEEP, 1000, pole_hz))
    assert zt_db == pytest.approx(60, abs=0.01)
    assert bw_hz == pytest.approx(pole_hz, rel=0.01)
    assert peaking == pytest.approx(0, abs=0.01)


def test_bandwidth_and_peaking_of_a_complex_pair():
    response = fit.model_response(SWEEP, 2000, 1e9, 1.0, 1e12)
    zt_db, bw_hz, peaking = fit.bandwidth(SWEEP, response)
    # second order with q = 1: 1.25 dB of peaking and a -3 dB point at 1.272 f0
    assert peaking == pytest.approx(1.25, abs=0.02)
    assert bw_hz == pytest.approx(1.272e9, rel=0.01)


def test_bandwidth_needs_a_fall():
    flat = np.full(len(SWEEP), 1000.0 + 0j)
    with pytest.raises(measure.MeasureError):
        fit.bandwidth(SWEEP, flat)


def test_low_cutoff_of_a_high_pass():
    frequency = np.geomspace(1e3, 1e8, 300)
    response = 1000 * (1j * frequency / 150e3) / (1 + 1j * frequency / 150e3)
    assert fit.low_cutoff(frequency, response) == pytest.approx(150e3, rel=0.01)


# fits

def test_pole_fit_returns_the_poles_it_was_given():
    response = fit.model_response(SWEEP, 4700, 1.0e9, 0.72, 2.7e9)
    fitted = fit.fit_poles(SWEEP, response)
    assert fitted["zt_ohm"] == pytest.approx(4700, rel=1e-3)
    assert fitted["f0_hz"] == pytest.approx(1.0e9, rel=0.02)
    assert fitted["q"] == pytest.approx(0.72, rel=0.02)
    assert fitted["fp_hz"] == pytest.approx(2.7e9, rel=0.05)


def test_pole_fit_keeps_the_bandwidth_of_a_four_pole_channel():
    response = 3000 / (1 + 1j * SWEEP / 2e9) ** 4
    _, bw_hz, _ = fit.bandwidth(SWEEP, response)
    fitted = fit.fit_poles(SWEEP, response)
    _, fitted_bw, _ = fit.bandwidth(SWEEP, fit.model_response(SWEEP, **fitted))
    assert fitted_bw == pytest.approx(bw_hz, rel=0.03)


def test_noise_fit():
    frequency = np.geomspace(1e3, 5e8, 200)
    density = np.sqrt((5e-12) ** 2 + (4e-21 * frequency) ** 2)
    white, slope = fit.fit_noise(frequency, density)
    assert white == pytest.approx(5e-12, rel=0.01)
    assert slope == pytest.approx(4e-21, rel=0.01)


def test_noise_fit_refuses_a_non_positive_density():
    frequency = np.geomspace(1e6, 5e8, 20)
    with pytest.raises(measure.MeasureError):
        fit.fit_noise(frequency, np.zeros_like(frequency))


def test_noise_total_of_a_white_density():
    frequency = np.linspace(1e3, 5e8, 1000)
    total = fit.noise_total(frequency, np.full_like(frequency, 6e-12))
    assert total == pytest.approx(6e-12 * math.sqrt(5e8 - 1e3), rel=1e-3)


def test_dac_table_is_taken_about_the_untrimmed_offset():
    low = [0.030 - 0.004 * code for code in range(16)]
    high = [v + 0.002 for v in low]
    offset, table = fit.dac_table(low, high)
    assert offset == pytest.approx(0.5 * (low[7] + high[8]))
    assert table[0][3] == pytest.approx(low[3] - offset)
    assert table[1][12] == pytest.approx(high[12] - offset)


def test_parameter_file(tmp_path):
    path = tmp_path / "params.txt"
    fit.write_parameters(path, {"zt_ohm": 4763.6, "q": 0.7}, [[0.0] * 16, [0.002] * 16])
    lines = path.read_text().splitlines()
    assert lines[0] == "zt_ohm 4763.6"
    assert lines[-1] == "dac_v 1 15 0.002"
    assert len(lines) == 2 + 32


# readings of the model's run

def test_tone_amplitude_with_an_offset():
    t = np.arange(0, 20e-9, 50e-12)
    v = 0.3 + 2.5e-3 * np.sin(2 * np.pi * 1e9 * t + 0.4)
    assert fit.tone_amplitude(t, v, 1e9) == pytest.approx(2.5e-3, rel=1e-3)


def test_step_of_a_first_order_response():
    tau = 100e-12
    t = np.arange(0, 5e-9, 5e-12)
    v = np.where(t < 1e-9, 0.1, 0.1 + 4.7e-3 * (1 - np.exp(-(t - 1e-9) / tau)))
    zt, rise = fit.step_figures(1e-6, np.stack([t, v], axis=1), 1e-9)
    assert zt == pytest.approx(4700, rel=0.01)
    assert rise == pytest.approx(2.197 * tau, rel=0.03)


def write_record(path, tone_lines):
    lines = ["step 1e-06 2e-09"]
    lines += [f"{t:.6e} {0.0 if t < 2e-9 else 1e-3:.6e}" for t in np.arange(0, 6e-9, 50e-12)]
    lines += tone_lines
    path.write_text("\n".join(lines) + "\n")


def tone_lines(frequency, amplitude):
    t = np.arange(0, 20e-9, 50e-12)
    return [f"tone {frequency:.6e}"] + [f"{x:.6e} {amplitude * math.sin(2 * math.pi * frequency * x):.9e}" for x in t]


def test_record_and_swept_response(tmp_path):
    path = tmp_path / "model_run.txt"
    write_record(path, tone_lines(1e9, 4e-3) + tone_lines(5e8, 2e-3) + tone_lines(2e9, 1e-3))
    (amplitude, start, points), tones = fit.read_record(path)
    assert (amplitude, start) == (1e-6, 2e-9)
    assert len(points) == 120
    frequency, gain = fit.swept_response(tones, 1e-6)
    assert list(frequency) == [5e8, 1e9, 2e9]
    assert gain == pytest.approx([2000, 4000, 1000], rel=1e-3)


def test_garbled_record_fails(tmp_path):
    path = tmp_path / "model_run.txt"
    write_record(path, tone_lines(1e9, 4e-3) + ["tone 5e8", "1e-9 oops"])
    with pytest.raises(measure.MeasureError):
        fit.read_record(path)


def test_record_without_tones_fails(tmp_path):
    path = tmp_path / "model_run.txt"
    write_record(path, [])
    with pytest.raises(measure.MeasureError):
        fit.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.read_record(tmp_path / "model_run.txt")


def test_response_needs_real_and_imaginary_parts(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency zt_re\n 1e6 4000\n 1e7 4000\n")
    with pytest.raises(measure.MeasureError):
        fit.read_response(path)
