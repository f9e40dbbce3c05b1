"""Readers of a sign-off run folder (signoff run or signoff sim), for the datasheet's plots and tables."""

import csv
import datetime
import json
import re
import subprocess
import sys
import tomllib
from pathlib import Path

import numpy as np

ROOT = Path(__file__).resolve().parent.parent
sys.path.insert(0, str(ROOT / "benches"))

import dac_post  # noqa: E402
import measure  # noqa: E402


class RunError(Exception):
    pass


# Run folder: the one that holds spec/, or spec/ itself

def find_root(path):
    path = Path(path)
    if (path / "spec" / "values.csv").is_file():
        return path
    if path.name == "spec" and (path / "values.csv").is_file():
        return path.parent
    raise RunError(f"{path}: not a sign-off run folder (no spec/values.csv)")


def run_folders(root, bench):
    """Every run of a bench, as (corner, sample, folder); sample is None for the nominal run."""
    folder = Path(root) / "spec" / bench
    if not folder.is_dir():
        raise RunError(f"{folder}: the run has no {bench} bench")
    runs = []
    for entry in sorted(folder.iterdir()):
        if not entry.is_dir():
            continue
        corner, marker, sample = entry.name.rpartition("_sample_")
        if marker and sample.isdigit():
            runs.append((corner, int(sample), entry))
        else:
            runs.append((entry.name, None, entry))
    if not runs:
        raise RunError(f"{folder}: no run folders")
    return sorted(runs, key=lambda run: (run[0], run[1] or 0))


def nominal_runs(root, bench):
    return {corner: folder for corner, sample, folder in run_folders(root, bench) if sample is None}


def core_source(root):
    # an extracted cell keeps its plain name in netlists/, a schematic gets .schematic
    netlists = Path(root) / "netlists"
    if (netlists / "ch_core.spice").is_file():
        return "extracted core"
    if (netlists / "ch_core.schematic.spice").is_file():
        return "schematic"
    raise RunError(f"{netlists}: no netlist of ch_core, so the run's source is unknown")


def written(path):
    return datetime.datetime.fromtimestamp(Path(path).stat().st_mtime, datetime.UTC)


def describe(root):
    """The run's kind, configuration and day, for a plot's caption."""
    report = Path(root) / "report.json"
    if report.is_file():
        return f"sign-off run {read_report(report)['name']} of {written(report):%Y-%m-%d}"
    return f"signoff sim of {written(Path(root) / 'spec' / 'values.csv'):%Y-%m-%d}"


# Bench data files

def wrdata(path):
    try:
        return measure.read_wrdata(path)
    except measure.MeasureError as error:
        raise RunError(str(error)) from None


def zt_curve(folder):
    names, data = wrdata(Path(folder) / "zt_curve.txt")
    if names != ["frequency", "ztdb"]:
        raise RunError(f"{folder}/zt_curve.txt: expected frequency and ztdb, got {names}")
    return data[:, 0], data[:, 1]


def noise_density(folder):
    names, data = wrdata(Path(folder) / "noise_density.txt")
    if names != ["frequency", "inoise_dark", "inoise_light"]:
        raise RunError(f"{folder}/noise_density.txt: expected frequency and two densities, got {names}")
    if np.any(data[:, 1:] < 0):
        raise RunError(f"{folder}/noise_density.txt: negative noise density")
    return data[:, 0], data[:, 1], data[:, 2]


def integrated_noise(frequency, density):
    return float(np.sqrt(np.trapezoid(np.asarray(density) ** 2, frequency)))


def noisiest(densities):
    """Corner whose larger integrated noise, dark or lit, is the largest."""
    if not densities:
        raise RunError("no noise runs")
    totals = {corner: max(integrated_noise(f, dark), integrated_noise(f, light))
              for corner, (f, dark, light) in densities.items()}
    return max(totals, key=totals.get)


def dac_staircase(folder):
    try:
        return dac_post.read_points(Path(folder) / "run.log")
    except measure.MeasureError as error:
        raise RunError(str(error)) from None


def link_waveform(folder):
    names, data = wrdata(Path(folder) / "link_out.txt")
    if len(names) != 3:
        raise RunError(f"{folder}/link_out.txt: expected time, the differential output and done, got {names}")
    return data[:, 0], data[:, 1]


# Eye: traces of two unit intervals, centred on the mean crossing phase

def fold_eye(time, voltage, unit, start, stop=None, level=0.0):
    """Cut a waveform into traces two unit intervals long, with the crossings at 0.5 and 1.5 UI.

    Returns the traces as (x in UI, voltage) pairs and the crossings' phase in UI after start.
    """
    time = np.asarray(time, float)
    voltage = np.asarray(voltage, float)
    stop = time[-1] if stop is None else stop
    keep = (time >= start) & (time <= stop)
    t, v = time[keep], voltage[keep]
    if len(t) < 2:
        raise RunError("no waveform between the eye's start and stop")
    edges = measure.crossings(t, v, level)
    if len(edges) < 2:
        raise RunError(f"the waveform crosses {level:g} fewer than twice, so it has no eye")
    phase = ((edges - start) / unit) % 1.0
    edge_phase = (np.angle(np.mean(np.exp(2j * np.pi * phase))) / (2 * np.pi)) % 1.0
    x = (t - start) / unit - edge_phase + 0.5
    cycle = np.floor(x / 2.0)
    traces = []
    for number in np.unique(cycle):
        inside = cycle == number
        if np.count_nonzero(inside) > 1:
            traces.append((x[inside] - 2.0 * number, v[inside]))
    return traces, float(edge_phase)


# Figures that a bench printed as "name = number", from its run.log or command.log

FIGURE_LINE = re.compile(r"^\s*([A-Za-z_][A-Za-z0-9_]*) = ([-+0-9.eE]+|nan|inf)\s*$")


def printed_figures(folder, names):
    folder = Path(folder)
    logs = [folder / "run.log", folder / "command.log"]
    log = next((path for path in logs if path.is_file()), None)
    if log is None:
        raise RunError(f"{folder}: no run.log or command.log")
    figures = {}
    for line in log.read_text(errors="replace").splitlines():
        match = FIGURE_LINE.match(line)
        if match:
            try:
                figures[match[1]] = float(match[2])
            except ValueError:
                raise RunError(f"{log}: unreadable figure {line!r}") from None
    missing = [name for name in names if name not in figures]
    if missing:
        raise RunError(f"{log}: no {missing[0]} printed")
    return {name: figures[name] for name in names}


# The commit that the working tree stands at

def commit(root=ROOT):
    try:
        result = subprocess.run(["git", "rev-parse", "--short=10", "HEAD"], cwd=root,
                                capture_output=True, text=True, check=True)
    except (OSError, subprocess.CalledProcessError) as error:
        raise RunError(f"{root}: no git commit to name the run by ({error})") from None
    return result.stdout.strip()


# Configuration: its own rows and corners and those of the files it includes

def read_config(path, root=ROOT):
    path = Path(root) / path if not Path(path).is_absolute() else Path(path)
    try:
        text = tomllib.loads(path.read_text())
    except FileNotFoundError:
        raise RunError(f"{path}: no such configuration") from None
    except tomllib.TOMLDecodeError as error:
        raise RunError(f"{path}: {error}") from None
    config = {"name": text.get("name", path.stem), "kind": text.get("kind"), "spec": [], "corner": [], "bench": []}
    includes = text.get("include", [])
    for include in [includes] if isinstance(includes, str) else includes:
        other = read_config(include, root)
        config["kind"] = config["kind"] or other["kind"]
        for key in ("spec", "corner", "bench"):
            config[key] += other[key]
    for key in ("spec", "corner", "bench"):
        config[key] += [entry | {"file": str(path)} for entry in text.get(key, [])]
    return config


def read_report(path):
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no report")
    try:
        report = json.loads(path.read_text())
        report["name"], report["verdict"], report["checks"]
    except (json.JSONDecodeError, KeyError, TypeError) as error:
        raise RunError(f"{path}: not a sign-off report ({error})") from None
    return report


def read_values(path):
    """values.csv as (row, corner, detail, value, unit); detail names a sample or a statistic."""
    path = Path(path)
    if not path.is_file():
        raise RunError(f"{path}: no values")
    with path.open(newline="") as stream:
        reader = csv.DictReader(stream)
        if reader.fieldnames is None or not {"row", "where", "value", "unit"} <= set(reader.fieldnames):
            raise RunError(f"{path}: header is not row,where,value,unit,...")
        values = []
        for line, entry in enumerate(reader, start=2):
            try:
                value = float(entry["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}:{line}: unreadable value {entry['value']!r}") from None
            match = re.fullmatch(r"(\S+?)(?:,? (.+))?", entry["where"] or "")
            if not entry["row"] or not match:
                raise RunError(f"{path}:{line}: row or place missing")
            values.append((entry["row"], match[1], match[2] or "", value, entry["unit"]))
    return values


def read_pending(path):
    """Rows of a pending list as (key, reason)."""
    path = Path(path)
    if not path.is_file():
        return []
    rows = []
    for line in path.read_text().splitlines():
        key, _, reason = line.strip().partition(" ")
        if key and not key.startswith("#"):
            rows.append((key, reason.strip()))
    return rows


# Wall time of each run, from ngspice's own lines or else from the times of its command line and its log

TIME_LINE = re.compile(r"Total (elapsed|CPU) time[^=]*=\s*([0-9.eE+-]+)")


def run_seconds(folder):
    """Seconds of one simulation or command and how they were found."""
    folder = Path(folder)
    log = folder / "run.log"
    if not log.is_file():
        # a command bench logs to command.log
        log = folder / "command.log"
    if not log.is_file():
        raise RunError(f"{folder}: no run.log or command.log")
    found = {kind: float(value) for kind, value in TIME_LINE.findall(log.read_text(errors="replace"))}
    if "elapsed" in found:
        return found["elapsed"], "ngspice elapsed time"
    if "CPU" in found:
        return found["CPU"], "ngspice CPU time"
    command = log.with_name(log.name + ".cmd")
    if not command.is_file():
        raise RunError(f"{folder}: no {command.name} to time the run by")
    seconds = log.stat().st_mtime - command.stat().st_mtime
    if seconds < 0:
        raise RunError(f"{folder}: {log.name} is older than its command line, so the folder was copied or touched")
    return seconds, "file times"
