import subprocess
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))
sys.path.insert(0, str(ROOT / "rtl" / "tb"))

import logic  # noqa: E402
import measure  # noqa: E402

SEARCH_LOG = """\
FAIL case 12 (offset -49.000 mV, latch +0.0 mV): code 15, the search on the DAC table gives 0
failures = 2
cases = 749
cycles = 110
clamped = 230
off_nearest = 209
noise_off_search = 6
rtl/tb/logic_tb.sv:238: $finish called at 1155863231000 (1fs)
"""


def test_search_figures_are_read(tmp_path):
    (tmp_path / "logic_tb.log").write_text(SEARCH_LOG)
    figures = logic.read_figures(tmp_path / "logic_tb.log", logic.SEARCH_FIGURES)
    assert figures == {"failures": 2, "cases": 749, "cycles": 110, "clamped": 230, "off_nearest": 209, "noise_off_search": 6}
    assert len(logic.failed_checks(tmp_path / "logic_tb.log")) == 1


def test_reset_figures_are_read(tmp_path):
    lines = [f"{name} = {index}" for index, name in enumerate(logic.RESET_FIGURES)]
    (tmp_path / "reset_tb.log").write_text("\n".join(lines) + "\n")
    figures = logic.read_figures(tmp_path / "reset_tb.log", logic.RESET_FIGURES)
    assert list(figures.values()) == list(range(len(logic.RESET_FIGURES)))


@pytest.mark.parametrize(
    "change",
    [
        ("failures = 2\n", ""),
        ("cycles = 110\n", "cycles = 1.1e2\n"),
        ("cases = 749\n", "cases = -749\n"),
        ("cases = 749\n", "cases = 749\ncases = 749\n"),
    ],
)
def test_a_missing_or_garbled_figure_fails(tmp_path, change):
    (tmp_path / "logic_tb.log").write_text(SEARCH_LOG.replace(*change))
    with pytest.raises(measure.MeasureError):
        logic.read_figures(tmp_path / "logic_tb.log", logic.SEARCH_FIGURES)


def test_fail_lines_agree_with_the_count(tmp_path):
    (tmp_path / "logic_tb.log").write_text(SEARCH_LOG)
    figures, failed = logic.read_log(tmp_path / "logic_tb.log", logic.SEARCH_FIGURES)
    assert figures["failures"] == 2
    assert failed == [SEARCH_LOG.splitlines()[0]]


@pytest.mark.parametrize(
    "log, names",
    [
        (SEARCH_LOG.replace("failures = 2", "failures = 0"), logic.SEARCH_FIGURES),
        ("FAIL at 1.000 ns: done 1 at rising edge 3 after release\n"
         + "".join(f"{name} = 0\n" for name in logic.RESET_FIGURES), logic.RESET_FIGURES),
    ],
)
def test_fail_lines_with_no_failure_counted_fail(tmp_path, log, names):
    (tmp_path / "bench.log").write_text(log)
    with pytest.raises(measure.MeasureError):
        logic.read_log(tmp_path / "bench.log", names)


def test_a_clean_log_has_no_fail_lines(tmp_path):
    clean = SEARCH_LOG.replace("failures = 2", "failures = 0").split("\n", 1)[1]
    (tmp_path / "logic_tb.log").write_text(clean)
    figures, failed = logic.read_log(tmp_path / "logic_tb.log", logic.SEARCH_FIGURES)
    assert figures["failures"] == 0 and failed == []


def test_a_missing_log_fails(tmp_path):
    with pytest.raises(measure.MeasureError):
        logic.read_figures(tmp_path / "reset_tb.log", logic.RESET_FIGURES)


def test_the_script_fails_without_icarus(tmp_path):
    result = subprocess.run(
        [sys.executable, str(ROOT / "rtl" / "tb" / "logic.py")],
        env={"SIGNOFF_DIR": str(tmp_path), "PATH": str(tmp_path)},
        capture_output=True,
        text=True,
    )
    assert result.returncode != 0
    assert "iverilog" in result.stderr
    assert " = " not in result.stdout
