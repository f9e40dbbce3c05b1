"""Acquisition time of the average-photocurrent loop, from the acquire bench's two runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

LIGHT_S = 20.5e-6
BAND_V = 2e-3


def acquisition(path):
    names, data = measure.read_wrdata(path)
    if len(names) != 2:
        raise measure.MeasureError(f"{path}: expected time and the differential output, got {names}")
    t, v = data[:, 0], data[:, 1]
    before = (t > LIGHT_S - 1e-6) & (t < LIGHT_S)
    if t[-1] < LIGHT_S + 6e-6 or np.count_nonzero(before) < 2:
        raise measure.MeasureError(f"{path}: the run does not cover the dark before the light and 6 us after")
    dark = float(v[before].mean())
    after = t >= LIGHT_S
    settle = measure.settle_time(t[after], {"out": v[after]}, {"out": BAND_V}, LIGHT_S)
    final = float(v[t >= t[-1] - 0.2e-6].mean())
    return settle, dark, final


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    for name in ("low", "high"):
        settle, dark, final = acquisition(folder / f"acquire_{name}.txt")
        figures[f"acquire_{name}_us"] = settle * 1e6
        figures[f"dark_{name}_mv"] = dark * 1e3
        figures[f"final_{name}_mv"] = final * 1e3
    figures["acquire_us"] = max(figures["acquire_low_us"], figures["acquire_high_us"])
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
