import os
import shutil
import sys
from pathlib import Path

import numpy as np
import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "doc"))

import run_data  # noqa: E402
from run_data import RunError  # noqa: E402

RUN = ROOT / "tests" / "cases" / "signoff_run"
UNIT = 1 / 622.08e6


@pytest.fixture
def run(tmp_path):
    copy = tmp_path / "rxfe"
    shutil.copytree(RUN, copy)
    return copy


# Run folder

def test_root_is_the_folder_or_its_spec():
    assert run_data.find_root(RUN) == RUN
    assert run_data.find_root(RUN / "spec") == RUN


def test_folder_without_values_is_no_run(tmp_path):
    with pytest.raises(RunError):
        run_data.find_root(tmp_path)


def test_run_folders_split_corner_and_sample(run):
    for name in ("ss_hot_rlow_sample_12", "ss_hot_rlow", "tt_sample_10"):
        (run / "spec" / "dac" / name).mkdir()
    runs = [(corner, sample) for corner, sample, _ in run_data.run_folders(run, "dac")]
    assert runs == [("ss_hot_rlow", None), ("ss_hot_rlow", 12), ("tt", 1), ("tt", 2), ("tt", 3), ("tt", 10)]
    assert list(run_data.nominal_runs(run, "dac")) == ["ss_hot_rlow"]


def test_missing_bench_fails():
    with pytest.raises(RunError):
        run_data.run_folders(RUN, "link")


def test_core_source_from_the_netlists(run):
    with pytest.raises(RunError):
        run_data.core_source(run)
    (run / "netlists").mkdir()
    (run / "netlists" / "ch_core.schematic.spice").write_text("")
    assert run_data.core_source(run) == "schematic"
    (run / "netlists" / "ch_core.spice").write_text("")
    assert run_data.core_source(run) == "extracted core"


def test_describe_names_a_full_run(run):
    os.utime(run / "report.json", (86400.0 * 365, 86400.0 * 365))
    assert run_data.describe(run) == "sign-off run rxfe of 1971-01-01"
    (run / "report.json").unlink()
    assert run_data.describe(run).startswith("signoff sim of ")


# Transimpedance and noise data

def test_zt_curve_known_answer():
    frequency, zt = run_data.zt_curve(RUN / "spec" / "ac" / "tt")
    assert frequency.tolist() == [1e5, 1e6, 1e7, 1e9]
    assert zt.tolist() == [73.0, 73.5, 73.4, 70.0]


def test_zt_curve_of_another_vector_fails(run):
    path = run / "spec" / "ac" / "tt" / "zt_curve.txt"
    path.write_text(path.read_text().replace("ztdb", "ztdb_low"))
    with pytest.raises(RunError):
        run_data.zt_curve(path.parent)


def test_garbled_zt_curve_fails(run):
    path = run / "spec" / "ac" / "tt" / "zt_curve.txt"
    path.write_text(path.read_text().replace("7.3500000000e+01", "7.35OOe+01"))
    with pytest.raises(RunError):
        run_data.zt_curve(path.parent)


def test_noise_density_integrates_to_its_total():
    frequency, dark, light = run_data.noise_density(RUN / "spec" / "noise" / "tt")
    # flat 2 and 4 pA/sqrt(Hz) over exactly 1 MHz
    assert run_data.integrated_noise(frequency, dark) == pytest.approx(2e-9, rel=1e-9)
    assert run_data.integrated_noise(frequency, light) == pytest.approx(4e-9, rel=1e-9)


@pytest.mark.parametrize("order", [("tt", "ss_hot"), ("ss_hot", "tt")])
def test_noisiest_corner_in_either_order(order):
    frequency = np.array([1e3, 1e6])
    spectra = {"tt": (frequency, np.full(2, 2e-12), np.full(2, 3e-12)),
               "ss_hot": (frequency, np.full(2, 3.5e-12), np.full(2, 2.5e-12))}
    assert run_data.noisiest({corner: spectra[corner] for corner in order}) == "ss_hot"


def test_negative_noise_density_fails(run):
    path = run / "spec" / "noise" / "tt" / "noise_density.txt"
    path.write_text(path.read_text().replace("4.0000000000e-12", "-4.0000000000e-12", 1))
    with pytest.raises(RunError):
        run_data.noise_density(path.parent)


def test_noise_density_without_light_fails(run):
    path = run / "spec" / "noise" / "tt" / "noise_density.txt"
    lines = [" ".join(line.split()[:2]) for line in path.read_text().splitlines()]
    path.write_text("\n".join(lines) + "\n")
    with pytest.raises(RunError):
        run_data.noise_density(path.parent)


# Offset DAC

def test_dac_staircase_known_answer():
    low, high = run_data.dac_staircase(RUN / "spec" / "dac" / "tt_sample_1")
    assert low[0] == pytest.approx(0.040)
    assert low[15] == pytest.approx(-0.035)
    assert high[8] == pytest.approx(-0.0025)


def test_dac_staircase_with_a_code_missing_fails(run):
    log = run / "spec" / "dac" / "tt_sample_1" / "run.log"
    log.write_text(log.read_text().replace("dac_point 1 7 ", "dac_pint 1 7 "))
    with pytest.raises(RunError):
        run_data.dac_staircase(log.parent)


# Eye folding

def square_wave(delay_ui, bits=40, step=UNIT / 50):
    pattern = np.array([0, 1, 1, 0, 1, 0, 0, 1] * (bits // 8))
    t = np.arange(0.0, bits * UNIT, step)
    index = np.floor(t / UNIT - delay_ui).astype(int).clip(0, bits - 1)
    return t, np.where(pattern[index] == 1, 0.05, -0.05)


@pytest.mark.parametrize("delay_ui", [0.3, 0.8])
def test_eye_puts_the_crossings_at_half_a_unit(delay_ui):
    t, v = square_wave(delay_ui)
    traces, phase = run_data.fold_eye(t, v, UNIT, start=0.0)
    assert phase == pytest.approx(delay_ui, abs=0.03)
    for x, trace in traces:
        assert x.min() >= 0.0 and x.max() < 2.0
        flips = np.nonzero(np.diff(np.sign(trace)))[0]
        for flip in flips:
            assert min(abs(x[flip] - 0.5), abs(x[flip] - 1.5)) < 0.05


def test_eye_of_a_flat_waveform_fails():
    t = np.linspace(0.0, 20 * UNIT, 500)
    with pytest.raises(RunError):
        run_data.fold_eye(t, np.full_like(t, 0.01), UNIT, start=0.0)


# Run times

def test_run_time_from_ngspice_lines(tmp_path):
    (tmp_path / "run.log").write_text("Total CPU time (seconds) = 3.2\nTotal elapsed time (seconds) = 12.5 \n")
    assert run_data.run_seconds(tmp_path) == (12.5, "ngspice elapsed time")


def test_run_time_from_file_times(tmp_path):
    (tmp_path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (tmp_path / "run.log").write_text("dac_point 0 0 0.01\n")
    os.utime(tmp_path / "run.log.cmd", (1000.0, 1000.0))
    os.utime(tmp_path / "run.log", (1007.0, 1007.0))
    assert run_data.run_seconds(tmp_path) == (pytest.approx(7.0), "file times")


def test_run_time_of_a_touched_folder_fails(tmp_path):
    (tmp_path / "run.log.cmd").write_text("ngspice -b run.sp\n")
    (tmp_path / "run.log").write_text("dac_point 0 0 0.01\n")
    os.utime(tmp_path / "run.log.cmd", (1007.0, 1007.0))
    os.utime(tmp_path / "run.log", (1000.0, 1000.0))
    with pytest.raises(RunError):
        run_data.run_seconds(tmp_path)


def test_run_time_with_no_start_fails(tmp_path):
    (tmp_path / "run.log").write_text("dac_point 0 0 0.01\n")
    with pytest.raises(RunError):
        run_data.run_seconds(tmp_path)


def test_run_time_of_a_command_bench(tmp_path):
    (tmp_path / "command.log.cmd").write_text("python3 model/model.py\n")
    (tmp_path / "command.log").write_text("bw_error_pct = 0.78\n")
    os.utime(tmp_path / "command.log.cmd", (1000.0, 1000.0))
    os.utime(tmp_path / "command.log", (1009.0, 1009.0))
    assert run_data.run_seconds(tmp_path) == (pytest.approx(9.0), "file times")


def test_run_time_with_no_log_fails(tmp_path):
    with pytest.raises(RunError):
        run_data.run_seconds(tmp_path)
