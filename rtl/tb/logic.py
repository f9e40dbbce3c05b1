"""Trim logic in Icarus: the search around the real-number model, and the reset test."""

import os
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parents[2] / "benches"))
import measure  # noqa: E402

ROOT = Path(__file__).resolve().parents[2]
PARAMETERS = ROOT / "tests" / "cases" / "model_params_tt.txt"
SEARCH_FIGURES = ("failures", "cases", "cycles", "clamped", "off_nearest", "noise_off_search")
RESET_FIGURES = ("unknown_outputs", "reset_failures", "resets", "resets_mid_search", "resets_at_done",
                 "resets_at_edge")
# figures that every FAIL line of a testbench adds to
FAILURE_FIGURES = ("failures", "reset_failures")
FIGURE_LINE = re.compile(r"^(\w+) = (\S+)$")
SHOWN_FAILURES = 20


def read_figures(path, names):
    """Integer figures printed as 'name = N' by a testbench; each name must appear exactly once."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        match = FIGURE_LINE.match(line.strip())
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if name in found:
            raise measure.MeasureError(f"{path}: {name} printed twice")
        try:
            found[name] = int(value)
        except ValueError:
            raise measure.MeasureError(f"{path}: {name} is not a count: {value!r}") from None
        if found[name] < 0:
            raise measure.MeasureError(f"{path}: {name} is negative")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}; the testbench did not finish")
    return {name: found[name] for name in names}


def failed_checks(path):
    return [line for line in Path(path).read_text().splitlines() if line.startswith("FAIL")]


def read_log(path, names):
    """Figures of a testbench's log and its FAIL lines, which must agree."""
    figures = read_figures(path, names)
    failed = failed_checks(path)
    if failed and sum(figures[name] for name in names if name in FAILURE_FIGURES) == 0:
        raise measure.MeasureError(f"{path}: {len(failed)} FAIL lines, but the testbench counted no failure")
    return figures, failed


def bench(folder, name, sources, plusargs, names):
    sources = [str(ROOT / source) for source in sources]
    measure.run_logged(["iverilog", "-g2012", "-o", f"{name}.vvp", *sources], folder, f"{name}_iverilog.log")
    log = measure.run_logged(["vvp", "-n", f"{name}.vvp", *plusargs], folder, f"{name}.log")
    for line in failed_checks(log)[:SHOWN_FAILURES]:
        print(line, file=sys.stderr)
    figures, _ = read_log(log, names)
    return figures


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic")).resolve()
    folder.mkdir(parents=True, exist_ok=True)
    if not PARAMETERS.is_file():
        raise measure.MeasureError(f"{PARAMETERS}: the model's parameters are missing; run make model-params")
    figures = bench(folder, "logic_tb", ["rtl/trim_sar.sv", "model/rxfe_model.sv", "rtl/tb/logic_tb.sv"],
                    [f"+rxfe_params={PARAMETERS}", "+rxfe_noise=0"], SEARCH_FIGURES)
    figures |= bench(folder, "reset_tb", ["rtl/trim_sar.sv", "rtl/tb/reset_tb.sv"], [], RESET_FIGURES)
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
