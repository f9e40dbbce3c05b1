"""Start-up figures: settling after the supply ramp, its end against the operating point, and every tail current."""

import argparse
import os
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

RAMP_END_S = 1e-6
# the differential output must hold to well inside a DAC step; the rest to 5 mV
BAND_V = {"out_diff": 1e-3}
DEFAULT_BAND_V = 5e-3

# wrdata columns of tails.txt, in order, with the typical current (startup bench, tt)
# where the bias cell sets it; the inverter TIAs bias themselves.
TAILS = [
    ("gm_tail", 405.8e-6),
    ("tia_stage_tail", 820.6e-6),
    ("ch_load", 410.5e-6),
    ("buffer_tail", 992.1e-6),
    ("ota_tail", 18.15e-6),
    ("bias_core", 10.04e-6),
    ("dac_sink", 9.13e-6),
    ("tia_main", None),
    ("tia_dummy", None),
    ("loop_bias", 9.17e-6),
]


def settle(folder):
    names, data = measure.read_wrdata(folder / "startup_nodes.txt")
    if len(names) < 2:
        raise measure.MeasureError(f"startup_nodes.txt: unexpected columns {names}")
    traces = {name: data[:, i] for i, name in enumerate(names) if i}
    bands = {name: BAND_V.get(name, DEFAULT_BAND_V) for name in traces}
    return measure.settle_time(data[:, 0], traces, bands, RAMP_END_S)


def op_gap(folder):
    """Largest difference between a node's value at the end of the run and the operating point."""
    log = folder / "run.log"
    if not log.is_file():
        raise measure.MeasureError(f"{log}: no bench log")
    levels = {}
    for line in log.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] != "op_point":
            continue
        try:
            levels[fields[1]] = float(fields[2])
        except (IndexError, ValueError):
            raise measure.MeasureError(f"{log}: unreadable line {line!r}") from None
    if not levels:
        raise measure.MeasureError(f"{log}: no operating point printed")
    names, data = measure.read_wrdata(folder / "startup_nodes.txt")
    final = dict(zip(names, data[-1]))
    missing = sorted(set(levels) - set(final))
    if missing:
        raise measure.MeasureError(f"startup_nodes.txt: no trace of {missing[0]}")
    return max(abs(final[name] - level) for name, level in levels.items())


def tails(folder):
    names, data = measure.read_wrdata(folder / "tails.txt")
    if len(names) != len(TAILS) + 1:
        raise measure.MeasureError(f"tails.txt: {len(names) - 1} currents, expected {len(TAILS)}")
    figures = {}
    shares = []
    for (name, typical), current in zip(TAILS, data[-1, 1:]):
        figures[f"{name}_ua"] = float(current) * 1e6
        if typical is not None:
            shares.append(100.0 * float(current) / typical)
    figures["tail_min_pct"] = min(shares)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("--tails-only", action="store_true", help="no settling figure (slow ramp)")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = tails(folder)
    if not args.tails_only:
        figures = {"settle_ns": settle(folder) * 1e9, "op_gap_mv": op_gap(folder) * 1e3} | figures
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
