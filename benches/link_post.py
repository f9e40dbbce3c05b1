"""Bit errors, jitter, eye and trimmed offset of the link bench."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

PATTERN = Path(__file__).resolve().parent.parent / "tests" / "cases" / "prbs7_link.json"
# Trimmed offset: the last clock cycle before done, after half has dropped and the
# output has settled, while the input is still blanked and the average loop held.
OFFSET_WINDOW_S = (-12e-9, -1e-9)


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    names, data = measure.read_wrdata(folder / "link_out.txt")
    if len(names) != 3:
        raise measure.MeasureError(f"link_out.txt: expected time, the differential output and done, got {names}")
    t, v, done = data[:, 0], data[:, 1], data[:, 2]
    bits, start, unit, lead_in = measure.read_pattern(PATTERN)

    rises = measure.crossings(t, done, 0.5)
    if len(rises) != 1 or done[0] > 0.5:
        raise measure.MeasureError(f"done should rise once in the run, crossed 0.5 V {len(rises)} times")
    done_at = float(rises[0])
    window = (t >= done_at + OFFSET_WINDOW_S[0]) & (t <= done_at + OFFSET_WINDOW_S[1])
    if np.count_nonzero(window) < 10:
        raise measure.MeasureError("too few points before the light to take the trimmed offset")
    offset = float(np.trapezoid(v[window], t[window]) / (t[window][-1] - t[window][0]))

    # the CDR slices at zero differential, where the average loop centres the eye
    figures = measure.eye(t, v, bits, start, unit, lead_in, level=0.0, other_levels={"at_zero": 0.0})
    figures["done_us"] = done_at * 1e6
    figures["offset_mv"] = abs(offset) * 1e3
    figures["offset_signed_mv"] = offset * 1e3
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
