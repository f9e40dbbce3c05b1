"""Phase margins and unity-gain frequencies from the loops bench's Tian runs."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402


def complex_column(path):
    names, data = measure.read_wrdata(path)
    if len(names) != 3:
        raise measure.MeasureError(f"{path}: expected frequency and one complex vector, got {names}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def loop(folder, name):
    frequency, v_x = complex_column(folder / f"{name}_v.txt")
    frequency_i, i_probe = complex_column(folder / f"{name}_i.txt")
    if len(frequency) != len(frequency_i) or not np.allclose(frequency, frequency_i):
        raise measure.MeasureError(f"{name}: the two Tian runs have different frequencies")
    return measure.loop_margin(frequency, measure.tian(v_x, i_probe))


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    figures = {}
    for name in ("cmfb", "tia", "tia_dummy", "ch", "dc"):
        margin = loop(folder, name)
        figures[f"{name}_pm_deg"] = margin["pm_deg"]
        figures[f"{name}_dc_gain"] = margin["dc_gain"]
        if margin["ugf_hz"] is not None:
            figures[f"{name}_ugf_mhz"] = margin["ugf_hz"] / 1e6
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
