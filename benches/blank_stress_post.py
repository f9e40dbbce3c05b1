"""Largest thin-oxide voltage of the input switch at each edge of blank, and its release in the dark."""

import argparse
import os
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

CELL = "in_blank"
# the kit's 1.8 V devices, rated for 1.95 V across any two terminals
THIN_OXIDE = re.compile(r"^sky130_fd_pr__[np]fet_01v8(_lvt|_hvt)?$")
COPIES = ("main", "dummy")
RUNS = {"dark": "stress_0", "light": "stress_50u"}
RELEASE_BAND_V = 2e-3
# the output 60 to 70 ns after blank falls is the level that the release is judged against
RELEASE_FINAL_S = (60e-9, 70e-9)


def thin_oxide_devices(netlist, cell=CELL):
    """Name, drain, gate, source and body of every 1.8 V MOS of the cell's subcircuit."""
    path = Path(netlist)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such netlist")
    lines = []
    for line in path.read_text().splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:]
        else:
            lines.append(line)
    devices, inside, found = [], False, False
    for line in lines:
        fields = line.split()
        if not fields:
            continue
        keyword = fields[0].lower()
        if keyword == ".subckt":
            inside = len(fields) > 1 and fields[1] == cell
            found = found or inside
        elif keyword == ".ends":
            inside = False
        elif inside and keyword[0] in "xm" and len(fields) > 5 and THIN_OXIDE.match(fields[5]):
            devices.append((fields[0], *fields[1:5]))
    if not found:
        raise measure.MeasureError(f"{path}: no subcircuit {cell}")
    if not devices:
        raise measure.MeasureError(f"{path}: {cell} has no 1.8 V MOS")
    return devices


def edges(t, blank, vdd):
    """Times at which blank crosses half the supply, rising once and then falling once."""
    half = 0.5 * float(np.median(vdd))
    times = measure.crossings(t, blank, half)
    if len(times) != 2 or blank[0] > half:
        raise measure.MeasureError(f"blank should rise once and fall once, crossed half the supply {len(times)} times")
    return float(times[0]), float(times[1])


def oxide_stress(t, columns, devices, start, stop):
    """Largest gate-to-drain, gate-to-source or gate-to-body voltage in [start, stop), and where."""
    window = (t >= start) & (t < stop)
    if np.count_nonzero(window) < 2:
        raise measure.MeasureError("too few points in an edge's window")
    worst = None
    for copy in COPIES:
        for name, drain, gate, source, body in devices:
            for terminal, net in (("drain", drain), ("source", source), ("body", body)):
                for needed in (gate, net):
                    if f"{copy}_{needed}" not in columns:
                        raise measure.MeasureError(f"no trace of {copy} net {needed}")
                across = np.abs(columns[f"{copy}_{gate}"][window] - columns[f"{copy}_{net}"][window])
                peak = float(across.max())
                if worst is None or peak > worst[0]:
                    worst = (peak, f"{copy} {name} gate to {terminal}")
    return worst


def release_time(t, out, fall):
    """Last time after blank falls at which the output is off its settled level by more than the band."""
    final = (t >= fall + RELEASE_FINAL_S[0]) & (t <= fall + RELEASE_FINAL_S[1])
    if t[-1] < fall + RELEASE_FINAL_S[1] or np.count_nonzero(final) < 2:
        raise measure.MeasureError("the run ends before the release's settled level")
    level = float(out[final].mean())
    after = t >= fall
    outside = np.nonzero(after & (np.abs(out - level) > RELEASE_BAND_V))[0]
    if len(outside) and t[outside[-1]] >= fall + RELEASE_FINAL_S[0]:
        raise measure.MeasureError("the output has not settled after blank falls")
    return float(t[outside[-1]]) - fall if len(outside) else 0.0


def run_figures(path, devices, release=False):
    names, data = measure.read_wrdata(path)
    columns = {name: data[:, index] for index, name in enumerate(names)}
    for needed in ("out_diff", "main_blank", "main_vdd"):
        if needed not in columns:
            raise measure.MeasureError(f"{path}: no column {needed}")
    t = columns["time"]
    rise, fall = edges(t, columns["main_blank"], columns["main_vdd"])
    middle = 0.5 * (rise + fall)
    figures = {
        "rise": oxide_stress(t, columns, devices, t[0], middle),
        "fall": oxide_stress(t, columns, devices, middle, t[-1] + 1.0),
    }
    if release:
        figures["release_s"] = release_time(t, columns["out_diff"], fall)
    return figures


def main():
    parser = argparse.ArgumentParser()
    parser.add_argument("netlist", help="simulation netlist of in_blank")
    args = parser.parse_args()
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    devices = thin_oxide_devices(args.netlist)
    figures, worst = {}, None
    for light, file in RUNS.items():
        # Under light the sink decays while blank is high and the loop then reacquires
        # over microseconds, so the release is judged in the dark alone.
        run = run_figures(folder / file, devices, release=light == "dark")
        for edge in ("rise", "fall"):
            peak, where = run[edge]
            figures[f"oxide_{edge}_{light}_v"] = peak
            if worst is None or peak > worst[0]:
                worst = (peak, f"{where}, {edge} of blank, {light}")
        if "release_s" in run:
            figures["release_dark_ns"] = run["release_s"] * 1e9
    figures["oxide_max_v"] = worst[0]
    print(f"largest: {worst[1]}")
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
