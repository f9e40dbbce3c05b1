#!/usr/bin/env python3
"""Plots of the datasheet, from the channel's sign-off run folder, into doc/img."""

import argparse
import io
import sys
from pathlib import Path

import matplotlib

matplotlib.use("Agg")
import matplotlib.pyplot as plt  # noqa: E402
import numpy as np  # noqa: E402
from matplotlib.collections import LineCollection  # noqa: E402
from PIL import Image, PngImagePlugin  # noqa: E402

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_data  # noqa: E402
from run_data import RunError, measure  # noqa: E402

CONFIG = "signoff/rxfe.toml"
PATTERN = run_data.ROOT / "tests" / "cases" / "prbs7_link.json"
SCRIPT = "doc/plots.py"
PLOTS = ("zt", "noise", "dac", "eye")

SIZE = (6.4, 3.6)
DPI = 100
COLOURS = {"tt": "black", "ss_cold": "tab:blue", "ss_hot": "tab:purple", "ff_cold": "tab:cyan",
           "ff_hot": "tab:red", "ss_hot_rlow": "tab:purple"}
HALF_COLOURS = ("tab:blue", "tab:orange")


def new_figure():
    figure, axes = plt.subplots(figsize=SIZE, dpi=DPI, layout="constrained")
    axes.grid(True, which="major", alpha=0.4)
    return figure, axes


def save(figure, axes, title, source, path):
    axes.set_title(f"{title}\n{source}", fontsize=10)
    buffer = io.BytesIO()
    figure.savefig(buffer, dpi=DPI, format="png")
    plt.close(figure)
    # a palette of 128 colours keeps each PNG a third of its size
    image = Image.open(buffer).convert("RGB").quantize(128)
    text = PngImagePlugin.PngInfo()
    text.add_text("Software", SCRIPT)
    text.add_text("Source", source)
    path.parent.mkdir(parents=True, exist_ok=True)
    image.save(path, optimize=True, pnginfo=text)
    print(f"{SCRIPT} made {path}")


# Transimpedance at each corner

def zt_plot(root, config, source, path):
    runs = run_data.nominal_runs(root, "ac")
    own_file = str(run_data.ROOT / CONFIG)
    figure, axes = new_figure()
    drawn = []
    for corner in config["corner"]:
        name = corner["name"]
        if name not in runs:
            print(f"{SCRIPT}: no ac run at {name}", file=sys.stderr)
            continue
        frequency, zt = run_data.zt_curve(runs[name])
        # the project's own corners are dashed, the specification's solid
        style = "--" if corner["file"] == own_file else "-"
        axes.semilogx(frequency, zt, style, color=COLOURS.get(name), linewidth=1.2, label=name)
        drawn.append(name)
    if "tt" not in drawn:
        raise RunError(f"{root}: no ac run at tt")
    limit = next(row["min"] for row in config["spec"] if row["name"] == "transimpedance")
    axes.axhline(limit, color="grey", linestyle=":", linewidth=1.2, label=f"limit {limit:g} dBOhm")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Transimpedance (dBOhm)")
    axes.set_ylim(limit - 16, None)
    axes.legend(fontsize=8, ncol=2, loc="lower left")
    save(figure, axes, "Dark transimpedance at the corner's supply", source, path)


# Input-referred noise density, dark and at 10 uA

def noise_plot(root, source, path):
    runs = run_data.nominal_runs(root, "noise")
    if "tt" not in runs:
        raise RunError(f"{root}: no noise run at tt")
    densities = {corner: run_data.noise_density(folder) for corner, folder in runs.items()}
    worst = run_data.noisiest(densities)
    figure, axes = new_figure()
    for corner in dict.fromkeys(["tt", worst]):
        frequency, dark, light = densities[corner]
        colour = COLOURS.get(corner, "tab:red")
        axes.loglog(frequency, dark * 1e12, "-", color=colour, linewidth=1.2, label=f"{corner}, dark")
        axes.loglog(frequency, light * 1e12, "--", color=colour, linewidth=1.2, label=f"{corner}, 10 uA")
    axes.set_xlabel("Frequency (Hz)")
    axes.set_ylabel("Input noise (pA/√Hz)")
    axes.legend(fontsize=8)
    title = "Input-referred noise current density" + (f" at tt and {worst}, the noisiest" if worst != "tt" else " at tt")
    save(figure, axes, title, source, path)


# Offset DAC staircase, both half states

def dac_plot(root, source, path):
    runs = [(sample, folder) for corner, sample, folder in run_data.run_folders(root, "dac") if corner == "tt"]
    if not runs:
        raise RunError(f"{root}: no dac run at tt")
    codes = np.arange(16)
    figure, axes = new_figure()
    for sample, folder in runs:
        nominal = sample is None
        for half, output in enumerate(run_data.dac_staircase(folder)):
            label = f"half = {half}" if (sample, folder) == runs[0] else None
            axes.plot(codes, np.asarray(output) * 1e3, "o-" if nominal else ".-", color=HALF_COLOURS[half],
                      linewidth=1.6 if nominal else 0.7, markersize=3, alpha=1.0 if nominal else 0.5, label=label,
                      zorder=3 if nominal else 2)
    axes.axhline(0.0, color="grey", linewidth=0.8)
    axes.set_xticks(codes)
    axes.set_xlabel("Code")
    axes.set_ylabel("Differential output (mV)")
    axes.legend(fontsize=8)
    samples = sum(sample is not None for sample, _ in runs)
    drawn = " and ".join(filter(None, ["nominal" if samples < len(runs) else "",
                                       f"{samples} mismatch samples" if samples else ""]))
    save(figure, axes, f"Offset DAC output against code at tt, {drawn}", source, path)


# Eye of the link bench

def plot_eye(axes, time, voltage, unit, start, stop=None, level=0.0, colour="tab:blue"):
    """Draw a waveform's eye over two unit intervals, in mV, with the slicing level marked."""
    traces, _ = run_data.fold_eye(time, voltage, unit, start, stop, level)
    lines = LineCollection([np.column_stack([x, v * 1e3]) for x, v in traces], colors=colour,
                           linewidths=0.6, alpha=0.35)
    axes.add_collection(lines)
    axes.autoscale_view()
    axes.set_xlim(0.0, 2.0)
    axes.axhline(level * 1e3, color="grey", linestyle=":", linewidth=1.0)
    axes.set_xlabel("Time (UI)")
    axes.set_ylabel("Differential output (mV)")
    return traces


def eye_plot(root, source, path):
    runs = run_data.nominal_runs(root, "link")
    if "tt" not in runs:
        raise RunError(f"{root}: no link run at tt")
    time, voltage = run_data.link_waveform(runs["tt"])
    bits, start, unit, lead_in = measure.read_pattern(PATTERN)
    try:
        latency = measure.eye(time, voltage, bits, start, unit, lead_in, level=0.0)["latency_ui"]
    except measure.MeasureError as error:
        raise RunError(f"{runs['tt']}: {error}") from None
    # exactly the judged bits, moved by the channel's latency
    first = start + (lead_in + latency) * unit
    last = start + (len(bits) + latency) * unit
    figure, axes = new_figure()
    plot_eye(axes, time, voltage, unit, first, last)
    judged = len(bits) - lead_in
    save(figure, axes, f"Link eye at tt, {judged} bits at 622.08 Mb/s, zero differential dotted", source, path)


def main():
    parser = argparse.ArgumentParser(description="Datasheet plots from a sign-off run of the channel.")
    parser.add_argument("run", nargs="?", default="build/signoff/rxfe", help="run folder, or its spec folder")
    parser.add_argument("--out", default="doc/img", help="folder for the PNGs")
    parser.add_argument("--only", default=",".join(PLOTS), help=f"some of {','.join(PLOTS)}")
    arguments = parser.parse_args()
    chosen = arguments.only.split(",")
    unknown = set(chosen) - set(PLOTS)
    if unknown:
        parser.error(f"no plot named {', '.join(sorted(unknown))}")

    try:
        root = run_data.find_root(arguments.run)
        source = f"{run_data.describe(root)}, {run_data.core_source(root)}"
        config = run_data.read_config(CONFIG)
        out = Path(arguments.out)
        if "zt" in chosen:
            zt_plot(root, config, source, out / "zt_corners.png")
        if "noise" in chosen:
            noise_plot(root, source, out / "noise_density.png")
        if "dac" in chosen:
            dac_plot(root, source, out / "dac_staircase.png")
        if "eye" in chosen:
            eye_plot(root, source, out / "link_eye.png")
    except (RunError, measure.MeasureError) as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
