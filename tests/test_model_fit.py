import importlib.util
import math
import subprocess
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "model"))

import measure  # noqa: E402
import fit  # noqa: E402

# the bench script, loaded by path because its folder has the same name
SPEC = importlib.util.spec_from_file_location("model_bench", ROOT / "model" / "model.py")
model_bench = importlib.util.module_from_spec(SPEC)
SPEC.loader.exec_module(model_bench)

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


PARAMETERS = {"zt_ohm": 4763.6, "f0_hz": 1.0166e9, "q": 0.714, "fp_hz": 2.714e9}
NOISE_SWEEP = np.geomspace(1e3, 1e10, 281)


def model_output_density(white, slope, parameters=PARAMETERS):
    white_shape, slope_shape = fit.model_noise_shapes(NOISE_SWEEP, parameters)
    return np.sqrt(white ** 2 * white_shape + slope ** 2 * slope_shape)


def test_noise_shapes_follow_the_prewarped_model():
    # both sections are exact at their own prewarping frequency: the pair gives q at f0,
    # the real pole 1/sqrt(2) at fp, so with fp = f0 the power gain there is (zt q)^2 / 2
    parameters = PARAMETERS | {"fp_hz": 1.0e9, "f0_hz": 1.0e9}
    white_shape, slope_shape = fit.model_noise_shapes([1e3, 1.0e9], parameters)
    assert white_shape[0] == pytest.approx(4763.6 ** 2, rel=1e-6)
    assert white_shape[1] == pytest.approx((4763.6 * 0.714) ** 2 / 2, rel=1e-6)
    # the first difference droops to 2/pi of a true derivative at the Nyquist frequency
    nyquist = 0.5 / fit.STEP_S
    _, slope_at = fit.model_noise_shapes([0.5 * nyquist], PARAMETERS)
    white_at, _ = fit.model_noise_shapes([0.5 * nyquist], PARAMETERS)
    assert slope_at[0] / white_at[0] == pytest.approx((0.5 * nyquist * 2 * math.sqrt(2) / math.pi) ** 2, rel=1e-6)


@pytest.mark.parametrize("white, slope", [(5.3e-12, 1.06e-20), (10.6e-12, 0.53e-20)])
def test_noise_fit_returns_the_parts_it_was_given(white, slope):
    fitted_white, fitted_slope = fit.fit_noise(NOISE_SWEEP, model_output_density(white, slope), PARAMETERS)
    assert fitted_white == pytest.approx(white, rel=0.01)
    assert fitted_slope == pytest.approx(slope, rel=0.01)


def test_noise_fit_matches_the_total_of_a_steeper_density():
    # a later stage's white noise at the output, which no input part can mimic in shape
    stage = 15e-9 / np.sqrt(1 + (NOISE_SWEEP / 2.7e9) ** 2)
    density = np.sqrt(model_output_density(5e-12, 4e-21) ** 2 + stage ** 2)
    white, slope = fit.fit_noise(NOISE_SWEEP, density, PARAMETERS)
    # matched to the whole sweep, as onoise_total is, with the model up to its Nyquist frequency
    total = math.sqrt(np.trapezoid(density ** 2, NOISE_SWEEP))
    assert fit.model_noise_total(NOISE_SWEEP, PARAMETERS, white, slope) == pytest.approx(total, rel=1e-3)


def test_noise_total_of_the_model_doubles_with_its_parts():
    single = fit.model_noise_total(NOISE_SWEEP, PARAMETERS, 5e-12, 1e-20)
    assert fit.model_noise_total(NOISE_SWEEP, PARAMETERS, 10e-12, 2e-20) == pytest.approx(2 * single, rel=1e-9)


def test_noise_fit_refuses_a_non_positive_density():
    with pytest.raises(measure.MeasureError):
        fit.fit_noise(NOISE_SWEEP, np.zeros_like(NOISE_SWEEP), PARAMETERS)


def test_noise_fit_needs_the_sweep_past_the_bandwidth():
    short = NOISE_SWEEP <= 2e8
    with pytest.raises(measure.MeasureError):
        fit.fit_noise(NOISE_SWEEP[short], model_output_density(5e-12, 1e-20)[short], PARAMETERS)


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


def write_record(path, tone_lines, noise_lines=("noise 1.5336e-03 100000",)):
    lines = ["step 1e-06 2e-09"]
    lines += [f"{t:.6e} {0.0 if t < 2e-9 else 1e-3:.6e}" for t in np.arange(0, 6e-9, 50e-12)]
    lines += tone_lines
    lines += noise_lines
    path.write_text("\n".join(lines) + "\n")


def tone_lines(frequency, amplitude):
    t = np.arange(0, 20e-9, 50e-12)
    return [f"tone {frequency:.6e}"] + [f"{x:.6e} {amplitude * math.sin(2 * math.pi * frequency * x):.9e}" for x in t]


def test_record_and_swept_response(tmp_path):
    path = tmp_path / "model_run.txt"
    write_record(path, tone_lines(1e9, 4e-3) + tone_lines(5e8, 2e-3) + tone_lines(2e9, 1e-3))
    (amplitude, start, points), tones, noise_v = fit.read_record(path)
    assert (amplitude, start) == (1e-6, 2e-9)
    assert len(points) == 120
    assert noise_v == 1.5336e-3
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


@pytest.mark.parametrize("noise_lines", [(), ("noise 1.5e-3 100000", "noise 1.5e-3 100000"), ("noise 1.5e-3 500",),
                                         ("noise 0 100000",), ("noise nan 100000",), ("noise 1.5e-3",)])
def test_record_needs_one_noise_line(tmp_path, noise_lines):
    path = tmp_path / "model_run.txt"
    write_record(path, tone_lines(1e9, 4e-3) + tone_lines(5e8, 2e-3) + tone_lines(2e9, 1e-3), noise_lines)
    with pytest.raises(measure.MeasureError):
        fit.read_record(path)


def test_missing_record_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.read_record(tmp_path / "model_run.txt")


# readings of the decks' files

def test_response_is_read_by_column_name(tmp_path):
    path = tmp_path / "ac.txt"
    path.write_text(" frequency zt_re zt_im\n 1e6 4000 -30\n 1e7 3900 -300\n")
    frequency, response = fit.read_response(path)
    assert list(frequency) == [1e6, 1e7]
    assert list(response) == [4000 - 30j, 3900 - 300j]


@pytest.mark.parametrize("header", ["frequency zt_re", "frequency zt_im zt_re", "frequency zt_re zt_imag",
                                    "frequency zt_re zt_im zt_db"])
def test_response_needs_its_columns_by_name(tmp_path, header):
    columns = len(header.split())
    path = tmp_path / "ac.txt"
    path.write_text(f" {header}\n" + "".join(f" {f:g}" + " 4000" * (columns - 1) + "\n" for f in (1e6, 1e7)))
    with pytest.raises(measure.MeasureError):
        fit.read_response(path)


def test_noise_is_read_by_column_name(tmp_path):
    path = tmp_path / "noise.txt"
    path.write_text(" frequency inoise_spectrum onoise_spectrum\n 1e6 5e-12 2.4e-8\n 1e9 1e-11 3.1e-8\n")
    frequency, input_density, output_density = fit.read_noise(path)
    assert list(input_density) == [5e-12, 1e-11]
    assert list(output_density) == [2.4e-8, 3.1e-8]
    path.write_text(" frequency onoise_spectrum inoise_spectrum\n 1e6 2.4e-8 5e-12\n 1e9 3.1e-8 1e-11\n")
    with pytest.raises(measure.MeasureError):
        fit.read_noise(path)


AC_LOG = """\
bw_hz               =  9.629760e+08
spice_zt_dbohm = 73.5587
spice_bw_hz = 9.62976E+08
spice_peaking_db = -4E-05
"""
AC_NAMES = ("spice_zt_dbohm", "spice_bw_hz", "spice_peaking_db")


def test_printed_figures(tmp_path):
    path = tmp_path / "model_ac.log"
    path.write_text(AC_LOG)
    assert fit.read_printed(path, AC_NAMES) == {"spice_zt_dbohm": 73.5587, "spice_bw_hz": 9.62976e8,
                                                "spice_peaking_db": -4e-5}


@pytest.mark.parametrize(
    "change",
    [
        ("spice_bw_hz = 9.62976E+08\n", ""),
        ("spice_bw_hz = 9.62976E+08\n", "spice_bw_hz = \n"),
        ("spice_bw_hz = 9.62976E+08\n", "spice_bw_hz = none\n"),
        ("spice_bw_hz = 9.62976E+08\n", "spice_bw_hz = nan\n"),
        ("spice_bw_hz = 9.62976E+08\n", "spice_bw_hz = 9.62976E+08\nspice_bw_hz = 9.62976E+08\n"),
    ],
)
def test_a_missing_or_garbled_printed_figure_fails(tmp_path, change):
    path = tmp_path / "model_ac.log"
    path.write_text(AC_LOG.replace(*change))
    with pytest.raises(measure.MeasureError):
        fit.read_printed(path, AC_NAMES)


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        fit.read_printed(tmp_path / "model_ac.log", AC_NAMES)
    with pytest.raises(measure.MeasureError):
        fit.read_tagged(tmp_path / "model_sink.log", "sink_point")


def test_tagged_points_are_sorted(tmp_path):
    path = tmp_path / "model_sink.log"
    path.write_text("sink_point 0 -0.0058\nsink_point 3e-4 0.285\nNote: gmin\nsink_point 0.00015 0.2356\n")
    current, output = fit.read_tagged(path, "sink_point")
    assert list(current) == [0, 1.5e-4, 3e-4]
    assert list(output) == [-0.0058, 0.2356, 0.285]


@pytest.mark.parametrize("text", ["sink_point 0 -0.0058\nsink_point 3e-4 0.285\n",
                                  "sink_point 0 -0.0058\nsink_point 3e-4\nsink_point 1e-4 0.1\n",
                                  "sink_point 0 -0.0058\nsink_point 3e-4 0.285\nsink_point 1e-4 x\n"])
def test_too_few_or_garbled_points_fail(tmp_path, text):
    path = tmp_path / "model_sink.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        fit.read_tagged(path, "sink_point")


# the average loop's sink range

def held_output(current, sink_max, zt_ohm=4763.6, dark=-3.8e-3):
    """Output of a loop that holds zero up to its sink's range, as the model does."""
    current = np.asarray(current, float)
    return np.where(current <= sink_max, 0.0, zt_ohm * (current - sink_max)) + np.where(current > sink_max, dark, 0.0)


@pytest.mark.parametrize("sink_max", [50e-6, 82.5e-6])
def test_sink_range_of_a_held_loop(sink_max):
    current = np.arange(0, 300e-6, 2e-6)
    assert fit.sink_range(current, held_output(current, sink_max), 4763.6, -3.8e-3) == pytest.approx(sink_max, rel=1e-6)


def test_sink_range_is_taken_from_the_bisection_points():
    current = np.array([0, 75e-6, 84.4e-6, 87.4e-6, 87.6e-6, 89.1e-6, 93.8e-6, 150e-6, 300e-6])
    output = held_output(current, 82.5e-6)
    assert fit.sink_range(current, output, 4763.6, -3.8e-3) == pytest.approx(82.5e-6, rel=1e-6)


@pytest.mark.parametrize(
    "current, output",
    [
        ([0, 1e-4, 3e-4], [-5e-3, -4e-3, 0.01]),
        ([0, 1e-4, 3e-4], [0.03, 0.1, 0.2]),
        ([0, 3e-4, 1e-4], [-5e-3, 0.2, 0.1]),
    ],
)
def test_sink_range_fails_without_a_rise(current, output):
    with pytest.raises(measure.MeasureError):
        fit.sink_range(current, output, 4763.6, -3.8e-3)


# parameter files

def write_params(path, **changes):
    parameters = {"zt_ohm": 4763.6, "f0_hz": 1.0166e9, "sink_max_a": 8.25e-5, "offset_v": -5.9e-5,
                  "latch_offset_v": 9.3e-6} | changes
    dac = [[0.0366 - 0.005 * code for code in range(16)], [0.039 - 0.005 * code for code in range(16)]]
    fit.write_parameters(path, parameters, dac)
    return path


def test_parameters_are_read_as_written(tmp_path):
    path = write_params(tmp_path / "params.txt")
    path.write_text("# generated by make model-params\n" + path.read_text())
    parameters = fit.read_parameters(path)
    assert parameters["sink_max_a"] == 8.25e-5
    assert parameters[("dac_v", 1, 15)] == pytest.approx(0.039 - 0.075)
    assert len(parameters) == 5 + 32


def test_equal_fits_have_no_difference(tmp_path):
    committed = fit.read_parameters(write_params(tmp_path / "committed.txt"))
    fresh = fit.read_parameters(write_params(tmp_path / "fresh.txt", offset_v=-5.2e-5, f0_hz=1.0169e9))
    assert fit.parameter_differences(committed, fresh) == []


@pytest.mark.parametrize("change", [{"sink_max_a": 5e-5}, {"f0_hz": 1.02e9}, {"latch_offset_v": 8.2e-4},
                                    {"noise_white": 5.3e-12}])
def test_a_changed_or_added_parameter_differs_in_both_orders(tmp_path, change):
    committed = fit.read_parameters(write_params(tmp_path / "committed.txt"))
    fresh = fit.read_parameters(write_params(tmp_path / "fresh.txt", **change))
    assert len(fit.parameter_differences(committed, fresh)) == 1
    assert len(fit.parameter_differences(fresh, committed)) == 1


def test_a_changed_dac_step_differs(tmp_path):
    committed = fit.read_parameters(write_params(tmp_path / "committed.txt"))
    fresh = dict(committed)
    fresh[("dac_v", 0, 3)] += 1e-4
    assert fit.parameter_differences(committed, fresh) == ["dac_v 0 3 is 0.0216 committed and 0.0217 fresh"]


@pytest.mark.parametrize("text", ["", "zt_ohm\n", "zt_ohm 4763.6\nzt_ohm 4763.6\n", "dac_v 0 3\n",
                                  "zt_ohm 4763.6 ohm\n"])
def test_a_garbled_parameter_file_fails(tmp_path, text):
    path = tmp_path / "params.txt"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        fit.read_parameters(path)


def test_the_check_fails_on_a_missing_fresh_fit(tmp_path):
    committed = write_params(tmp_path / "committed.txt")
    result = subprocess.run([sys.executable, str(ROOT / "model" / "params_check.py"), str(committed),
                             str(tmp_path / "missing.txt")], capture_output=True, text=True)
    assert result.returncode != 0
    assert "no parameter file" in result.stderr


def test_the_check_passes_equal_fits_and_fails_different_ones(tmp_path):
    committed = write_params(tmp_path / "committed.txt")
    command = [sys.executable, str(ROOT / "model" / "params_check.py"), str(committed)]
    assert subprocess.run(command + [str(write_params(tmp_path / "same.txt"))], capture_output=True).returncode == 0
    result = subprocess.run(command + [str(write_params(tmp_path / "other.txt", sink_max_a=5e-5))],
                            capture_output=True, text=True)
    assert result.returncode != 0
    assert "sink_max_a" in result.stderr


# the latch's trip point from the bisection

def test_latch_trip_is_the_middle_of_the_last_bracket(tmp_path):
    path = tmp_path / "model_latch.log"
    path.write_text("out = 1e-3\nlatch_below_v = 0.000250627\nlatch_above_v = 0.000269885\n")
    assert model_bench.latch_trip(path) == pytest.approx(2.60256e-4, rel=1e-6)


@pytest.mark.parametrize("text", ["latch_below_v = 0.000269885\nlatch_above_v = 0.000250627\n",
                                  "latch_below_v = none\nlatch_above_v = 0.000250627\n",
                                  "latch_below_v = -0.004\nlatch_above_v = 0.004\n"])
def test_latch_trip_fails_without_a_narrow_bracket(tmp_path, text):
    path = tmp_path / "model_latch.log"
    path.write_text(text)
    with pytest.raises(measure.MeasureError):
        model_bench.latch_trip(path)
