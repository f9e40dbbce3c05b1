#!/usr/bin/env python3
"""Long eye of the channel model at one corner, from the work folder of make eye, into doc/img."""

import argparse
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
import eye  # noqa: E402
import measure  # noqa: E402
import plots  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("folder", nargs="?", default="build/eye", help="work folder of make eye")
    parser.add_argument("--corner", default="tt")
    parser.add_argument("--order", type=int, default=15, choices=eye.ORDERS)
    parser.add_argument("--out", default="doc/img/model_eye.png")
    arguments = parser.parse_args()

    try:
        folder = Path(arguments.folder) / arguments.corner
        figures = eye.judge(folder, arguments.order)
        bits, start, unit, lead_in = eye.read_pattern(folder / f"prbs{arguments.order}_pattern.txt")
        time, voltage = eye.read_wave(folder / f"prbs{arguments.order}_wave.txt")
    except measure.MeasureError as error:
        print(f"plot_model_eye: {error}", file=sys.stderr)
        sys.exit(1)

    first = start + (lead_in + figures["latency_ui"]) * unit
    last = start + (len(bits) + figures["latency_ui"]) * unit
    figure, axes = plots.new_figure()
    plots.plot_eye(axes, time, voltage, unit, first, last)
    title = (f"Model eye at {arguments.corner}, PRBS{arguments.order}, {len(bits) - lead_in} bits, "
             f"{figures['bit_errors']} errors, {figures['eye_mv']:.1f} mV open")
    plots.SCRIPT = "doc/plot_model_eye.py"
    plots.save(figure, axes, title, "real-number model, make eye, noise on (seed 1)", Path(arguments.out))


if __name__ == "__main__":
    main()
