"""Measurements of the receive front end's benches, from ngspice wrdata files."""

import json
import math
import subprocess
import sys
from pathlib import Path

import numpy as np


class MeasureError(Exception):
    pass


# ngspice wrdata with wr_singlescale and wr_vecnames

def read_wrdata(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such data file")
    lines = path.read_text().splitlines()
    if not lines:
        raise MeasureError(f"{path}: empty data file")
    names = lines[0].split()
    if not names or names[0] not in ("time", "frequency", "v-sweep", "i-sweep", "temp-sweep"):
        raise MeasureError(f"{path}: first line is not a wrdata header: {lines[0]!r}")
    rows = []
    for number, line in enumerate(lines[1:], start=2):
        fields = line.split()
        if not fields:
            continue
        try:
            values = [float(field) for field in fields]
        except ValueError:
            raise MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        if len(values) != len(names):
            raise MeasureError(f"{path}:{number}: {len(values)} values, header has {len(names)}")
        rows.append(values)
    if len(rows) < 2:
        raise MeasureError(f"{path}: fewer than two data rows")
    data = np.array(rows)
    if not np.all(np.isfinite(data)):
        raise MeasureError(f"{path}: data holds nan or inf")
    return names, data


# Bit pattern description written by the PRBS generator

def read_pattern(path):
    path = Path(path)
    if not path.is_file():
        raise MeasureError(f"{path}: no such pattern file")
    try:
        pattern = json.loads(path.read_text())
        bits = [int(b) for b in pattern["bits"]]
        start = float(pattern["start_s"])
        unit = float(pattern["unit_interval_s"])
        lead_in = int(pattern["lead_in_bits"])
    except (ValueError, KeyError, TypeError) as error:
        raise MeasureError(f"{path}: not a pattern description ({error})") from None
    if set(bits) - {0, 1} or len(bits) <= lead_in:
        raise MeasureError(f"{path}: bits must be 0 or 1 and outnumber those of the preamble")
    return bits, start, unit, lead_in


# Eye: bit errors, deterministic jitter and eye opening at a slicing level

def crossings(t, v, level):
    above = v > level
    index = np.nonzero(above[1:] != above[:-1])[0]
    v0, v1 = v[index] - level, v[index + 1] - level
    return t[index] + (t[index + 1] - t[index]) * v0 / (v0 - v1)


def eye(t, v, bits, start, unit, lead_in, level=None, max_latency_ui=4, other_levels=None):
    """Judge the bits after the preamble, as a CDR would after locking.

    The channel delay is found from the crossings: its fraction of a UI from their
    mean phase, its whole UIs from the alignment with the fewest errors. other_levels
    names further slicing levels, judged at the same instants.
    """
    judged = np.asarray(bits[lead_in:])
    first = start + lead_in * unit
    last = start + len(bits) * unit
    window = (t >= first) & (t <= last + max_latency_ui * unit)
    if t[0] > first or t[-1] < last + max_latency_ui * unit:
        raise MeasureError("waveform does not cover the judged bits and the latency allowance")
    if level is None:
        # mean over exactly the judged bits' length, half a UI late for the channel delay
        lo = first + 0.5 * unit
        hi = lo + len(judged) * unit
        keep = (t >= lo) & (t <= hi)
        level = float(np.trapezoid(v[keep], t[keep]) / (t[keep][-1] - t[keep][0]))

    edges = crossings(t[window], v[window], level)
    transitions = int(np.count_nonzero(judged[1:] != judged[:-1]))
    if len(edges) < max(2, transitions // 2):
        raise MeasureError(f"only {len(edges)} crossings of {level:.4g} V for {transitions} transitions")

    phase = ((edges - start) / unit) % 1.0
    angle = np.angle(np.mean(np.exp(2j * np.pi * phase)))
    delay_fraction = (angle / (2 * np.pi)) % 1.0
    deviation = (phase - delay_fraction + 0.5) % 1.0 - 0.5
    dj_ui = float(deviation.max() - deviation.min())

    best = None
    for whole in range(max_latency_ui):
        centres = first + (np.arange(len(judged)) + 0.5 + delay_fraction + whole) * unit
        sampled = np.interp(centres, t, v)
        errors = int(np.count_nonzero((sampled > level).astype(int) != judged))
        if best is None or errors < best[0]:
            best = (errors, sampled, whole)
    errors, sampled, whole = best
    ones, zeros = sampled[judged == 1], sampled[judged == 0]
    eye_v = float(ones.min() - zeros.max()) if len(ones) and len(zeros) else float("nan")
    figures = {}
    for name, other in (other_levels or {}).items():
        figures[f"bit_errors_{name}"] = int(np.count_nonzero((sampled > other).astype(int) != judged))
    return figures | {
        "bit_errors": errors,
        "dj_ui": dj_ui,
        "eye_mv": 1e3 * eye_v,
        "level_mv": 1e3 * level,
        "latency_ui": whole + delay_fraction,
        "crossings": len(edges),
    }


# Loop gain: phase margin and unity-gain frequency

def tian(v_x, i_probe):
    """Return ratio of a loop broken by one probe, from two unit injections.

    The probe is a voltage source from the returning side y to the forward input x
    (V(y) - V(x) = vs) and a current source into x. v_x is V(x) with vs = 1 and
    i_probe the probe current from y to x with the current source at 1. The two
    runs combine as in Middlebrook's double injection, which holds for a bilateral
    break as well.
    """
    v_x = np.asarray(v_x, complex)
    i_probe = np.asarray(i_probe, complex)
    t_voltage = -(v_x + 1.0) / v_x
    # (Tv Ti - 1) / (Tv + Ti + 2) with Ti = -i / (1 + i), cleared of its fraction
    # so that an ideal source on the returning side (i = -1) gives T = Tv
    return -(t_voltage * i_probe + 1.0 + i_probe) / (t_voltage * (1.0 + i_probe) + i_probe + 2.0)


def loop_margin(frequency, gain):
    """Worst phase margin over every unity crossing of the return ratio, and where it is.

    The phase is unwrapped from the lowest frequency, where a negative loop has 0 deg.
    A loop that is positive at DC has its phase start at 180 deg and so no margin,
    even where its gain at DC is below one and rises over it further up. A loop whose
    gain stays below one everywhere holds nothing (a latched OTA, say), so it has no
    margin either: 0 deg, with no unity-gain frequency.
    """
    frequency = np.asarray(frequency, float)
    gain = np.asarray(gain, complex)
    if len(frequency) < 3 or len(frequency) != len(gain):
        raise MeasureError("loop gain needs three or more matched points")
    if not np.all(np.diff(frequency) > 0):
        raise MeasureError("loop gain frequencies must rise")
    if not np.all(np.isfinite(gain)):
        raise MeasureError("loop gain holds nan or inf")
    magnitude = np.abs(gain)
    if magnitude.max() <= 1.0:
        return {"pm_deg": 0.0, "ugf_hz": None, "dc_gain": float(magnitude[0])}
    phase = np.degrees(np.unwrap(np.angle(gain)))
    phase -= 360.0 * np.round(phase[0] / 360.0)
    log_mag = np.log10(magnitude)
    falls = (log_mag[:-1] > 0) != (log_mag[1:] > 0)
    index = np.nonzero(falls)[0]
    if len(index) == 0:
        raise MeasureError("loop gain never falls to 1 in the sweep")
    worst = None
    for i in index:
        share = log_mag[i] / (log_mag[i] - log_mag[i + 1])
        f_unity = 10 ** (math.log10(frequency[i]) + share * math.log10(frequency[i + 1] / frequency[i]))
        phase_unity = phase[i] + share * (phase[i + 1] - phase[i])
        margin = 180.0 - abs(phase_unity)
        if abs(phase[0]) > 90.0:
            # positive feedback at DC: latch-up, not a margin
            margin = -abs(phase[0])
        if worst is None or margin < worst[0]:
            worst = (margin, f_unity)
    return {"pm_deg": float(worst[0]), "ugf_hz": float(worst[1]), "dc_gain": float(magnitude[0])}


# Offset DAC: steps and the untrimmed offset

def dac_figures(output_half0, output_half1):
    """Steps between adjacent codes (at each half state), the half cell's share of a step,
    and the offset with the DAC at zero.

    Each argument lists the differential output in volts at codes 0 to 15. The DAC's
    currents cancel between code 7 with half = 0 and code 8 with half = 1.
    """
    low = np.asarray(output_half0, float)
    high = np.asarray(output_half1, float)
    if low.shape != (16,) or high.shape != (16,):
        raise MeasureError("the DAC needs 16 outputs in each half state")
    if not (np.all(np.isfinite(low)) and np.all(np.isfinite(high))):
        raise MeasureError("a DAC output is missing")
    steps = np.concatenate([low[:-1] - low[1:], high[:-1] - high[1:]])

    # half-step cell: its mean shift over the median step, which a carry error leaves alone
    step = float(np.median(steps))
    if abs(step) < 1e-9:
        raise MeasureError("the DAC's staircase has no step to compare the half cell with")
    half_ratio = float(np.mean(high - low)) / step
    return {
        "step_max_mv": 1e3 * float(steps.max()),
        "step_min_mv": 1e3 * float(steps.min()),
        "steps_mv": [1e3 * float(s) for s in steps],
        "offset_untrimmed_mv": 1e3 * 0.5 * float(low[7] + high[8]),
        "half_ratio": half_ratio,
    }


# Settling: the first time after which every trace stays within its band of its final value

def settle_time(t, traces, bands, after):
    t = np.asarray(t, float)
    latest = after
    for name, values in traces.items():
        values = np.asarray(values, float)
        tail = t >= t[-1] - 0.02 * (t[-1] - after)
        final = float(values[tail].mean())
        outside = np.nonzero(np.abs(values - final) > bands[name])[0]
        if len(outside) and t[outside[-1]] >= t[-1] - 0.05 * (t[-1] - after):
            raise MeasureError(f"{name} has not settled by the end of the run")
        if len(outside):
            latest = max(latest, float(t[min(outside[-1] + 1, len(t) - 1)]))
    return latest - after


# Tool runs with their output in a log beside the results

def run_logged(command, folder, log):
    folder = Path(folder)
    with open(folder / log, "w") as out:
        try:
            result = subprocess.run(command, cwd=folder, stdout=out, stderr=subprocess.STDOUT)
        except FileNotFoundError:
            raise MeasureError(f"{command[0]} is not installed") from None
    if result.returncode != 0:
        raise MeasureError(f"{' '.join(map(str, command))} failed, see {folder / log}")
    return folder / log


def report(figures):
    for name, value in figures.items():
        if isinstance(value, (int, np.integer)):
            print(f"{name} = {value}")
        elif isinstance(value, float):
            print(f"{name} = {value:.6g}")


def main_guard(function):
    try:
        function()
    except MeasureError as error:
        print(f"measure: {error}", file=sys.stderr)
        sys.exit(1)
