"""Fits of the channel model's parameters to block simulations, and readings of the model's runs."""

import math
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402

REFERENCE_HZ = 1e6
MID_BAND_HZ = 1e7


def read_response(path):
    names, data = measure.read_wrdata(path)
    if len(names) != 3 or names[0] != "frequency":
        raise measure.MeasureError(f"{path}: expected frequency, real and imaginary parts, got {names}")
    return data[:, 0], data[:, 1] + 1j * data[:, 2]


def level_at(frequency, value, at):
    if not frequency[0] <= at <= frequency[-1]:
        raise measure.MeasureError(f"{at:.3g} Hz lies outside the sweep")
    return float(np.interp(math.log10(at), np.log10(frequency), value))


def bandwidth(frequency, response):
    """Transimpedance at 1 MHz in dBOhm, the -3 dB frequency above it and the peaking."""
    magnitude = 20 * np.log10(np.abs(response))
    reference = level_at(frequency, magnitude, REFERENCE_HZ)
    above = frequency >= REFERENCE_HZ
    f_above, m_above = frequency[above], magnitude[above] - reference + 3
    below = np.nonzero(m_above < 0)[0]
    if len(below) == 0 or below[0] == 0:
        raise measure.MeasureError("the response never falls 3 dB below its 1 MHz level")
    k = below[0]
    # crossing on a logarithmic frequency axis
    fraction = m_above[k - 1] / (m_above[k - 1] - m_above[k])
    log_f = math.log10(f_above[k - 1]) + fraction * (math.log10(f_above[k]) - math.log10(f_above[k - 1]))
    peaking = float(np.max(magnitude[above]) - reference)
    return reference, 10 ** log_f, peaking


def low_cutoff(frequency, response):
    """Low -3 dB corner below the mid band, where the average loop takes the light away."""
    magnitude = 20 * np.log10(np.abs(response))
    mid = level_at(frequency, magnitude, MID_BAND_HZ)
    below = frequency <= MID_BAND_HZ
    f_below, m_below = frequency[below], magnitude[below] - mid + 3
    rising = np.nonzero((m_below[:-1] < 0) & (m_below[1:] >= 0))[0]
    if len(rising) == 0:
        raise measure.MeasureError("the response has no low cutoff below the mid band")
    k = rising[0]
    fraction = -m_below[k] / (m_below[k + 1] - m_below[k])
    return 10 ** (math.log10(f_below[k]) + fraction * (math.log10(f_below[k + 1]) - math.log10(f_below[k])))


def model_response(frequency, zt_ohm, f0_hz, q, fp_hz):
    s = 2j * np.pi * np.asarray(frequency)
    w0, wp = 2 * np.pi * f0_hz, 2 * np.pi * fp_hz
    return zt_ohm * w0 * w0 / (s * s + s * w0 / q + w0 * w0) * wp / (s + wp)


def nelder_mead(cost, start, scale, iterations=600):
    """Plain downhill simplex; enough for three parameters."""
    points = [np.asarray(start, float)]
    for index in range(len(start)):
        point = np.array(start, float)
        point[index] += scale[index]
        points.append(point)
    values = [cost(p) for p in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[i] for i in order]
        values = [values[i] for i in order]
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        value = cost(reflected)
        if value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < value else (reflected, value)
        elif value < values[-2]:
            points[-1], values[-1] = reflected, value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (p - points[0]) for p in points]
                values = [cost(p) for p in points]
    best = int(np.argmin(values))
    return points[best], values[best]


def fit_poles(frequency, response):
    """Complex pair and real pole fitted to the magnitude from 1 MHz to twice the bandwidth.

    The fit weighs the magnitude, which sets the bandwidth, and takes the phase lightly, so
    the channel's excess phase from its many stages does not pull the poles apart.
    """
    zt_db, bw_hz, _ = bandwidth(frequency, response)
    zt_ohm = 10 ** (zt_db / 20)
    keep = (frequency >= REFERENCE_HZ) & (frequency <= 2 * bw_hz)
    f, target = frequency[keep], response[keep]
    target_db = 20 * np.log10(np.abs(target))
    target_phase = np.unwrap(np.angle(target))
    target_phase -= target_phase[0]

    def cost(log_parameters):
        f0_hz, q, fp_hz = np.exp(log_parameters)
        trial = model_response(f, zt_ohm, f0_hz, q, fp_hz)
        magnitude_error = 20 * np.log10(np.abs(trial)) - target_db
        phase_error = np.unwrap(np.angle(trial)) - target_phase
        return float(np.mean(magnitude_error ** 2) + 0.1 * np.mean(phase_error ** 2))

    start = np.log([bw_hz, 0.7, 3 * bw_hz])
    best, _ = nelder_mead(cost, start, [0.3, 0.3, 0.5])
    f0_hz, q, fp_hz = (float(v) for v in np.exp(best))
    return {"zt_ohm": zt_ohm, "f0_hz": f0_hz, "q": q, "fp_hz": fp_hz}


def fit_noise(frequency, density, low_hz=1e6, high_hz=5e8):
    """White density and slope of a density whose square is white^2 + (slope f)^2.

    Least squares on the squared density with each point weighed by its own level, so the
    fit holds in relative terms across the band.
    """
    keep = (frequency >= low_hz) & (frequency <= high_hz)
    if np.count_nonzero(keep) < 4:
        raise measure.MeasureError("too few noise points to fit")
    # frequency in GHz and density in pA/sqrt(Hz), so the two columns are of one size
    f, density = frequency[keep] / 1e9, density[keep] * 1e12
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("noise density is not positive")
    power = density ** 2
    basis = np.stack([np.ones_like(f), f * f], axis=1) / power[:, None]
    (white_power, slope_power), *_ = np.linalg.lstsq(basis, np.ones_like(f), rcond=None)
    return math.sqrt(max(white_power, 0.0)) * 1e-12, math.sqrt(max(slope_power, 0.0)) * 1e-21


def noise_total(frequency, density, low_hz=1e3, high_hz=5e8):
    keep = (frequency >= low_hz) & (frequency <= high_hz)
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


def read_noise(path):
    names, data = measure.read_wrdata(path)
    if len(names) != 2 or names[0] != "frequency":
        raise measure.MeasureError(f"{path}: expected frequency and the input noise density, got {names}")
    return data[:, 0], data[:, 1]


def dac_table(output_half0, output_half1):
    """Untrimmed offset and the output shift at each half state and code around it."""
    offset = measure.dac_figures(output_half0, output_half1)["offset_untrimmed_mv"] * 1e-3
    return offset, [[v - offset for v in output_half0], [v - offset for v in output_half1]]


def write_parameters(path, parameters, dac):
    lines = [f"{name} {value:.9g}" for name, value in parameters.items()]
    for half in (0, 1):
        for code in range(16):
            lines.append(f"dac_v {half} {code} {dac[half][code]:.9g}")
    Path(path).write_text("\n".join(lines) + "\n")


# Model runs in Icarus: a "step AMPLITUDE START" block, then "tone FREQUENCY" blocks, of "time value" lines

def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no record of the model run")
    blocks, current = [], None
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields:
            continue
        try:
            if fields[0] == "step" and len(fields) == 3:
                current = ("step", (float(fields[1]), float(fields[2])), [])
                blocks.append(current)
            elif fields[0] == "tone" and len(fields) == 2:
                current = ("tone", float(fields[1]), [])
                blocks.append(current)
            elif current is not None and len(fields) == 2:
                current[2].append((float(fields[0]), float(fields[1])))
            else:
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
    steps = [b for b in blocks if b[0] == "step"]
    tones = {b[1]: np.array(b[2]) for b in blocks if b[0] == "tone"}
    if len(steps) != 1 or len(tones) < 3 or any(len(b[2]) < 8 for b in blocks):
        raise measure.MeasureError(f"{path}: needs one step and three tones, each with eight points")
    amplitude, start = steps[0][1]
    return (amplitude, start, np.array(steps[0][2])), tones


def step_figures(amplitude, points, start_s):
    """Settled transimpedance and 10 to 90% rise time of a step at start_s."""
    t, v = points[:, 0], points[:, 1]
    before, after = v[t < start_s], t >= start_s
    if len(before) < 2 or np.count_nonzero(after) < 8:
        raise measure.MeasureError("the step record does not reach both sides of the step")
    base = float(before.mean())
    final = float(v[t >= t[-1] - 0.25 * (t[-1] - start_s)].mean())
    swing = final - base
    if swing == 0:
        raise measure.MeasureError("the step does not move the output")
    rise = (v - base) / swing
    t10 = measure.crossings(t[after], rise[after], 0.1)
    t90 = measure.crossings(t[after], rise[after], 0.9)
    if len(t10) == 0 or len(t90) == 0:
        raise measure.MeasureError("the step response never reaches 90%")
    return swing / amplitude, float(t90[0] - t10[0])


def tone_amplitude(t, v, frequency):
    """Amplitude of the tone at frequency in v, by least squares with an offset."""
    phase = 2 * np.pi * frequency * t
    basis = np.stack([np.sin(phase), np.cos(phase), np.ones_like(t)], axis=1)
    (a, b, _), *_ = np.linalg.lstsq(basis, v, rcond=None)
    return math.hypot(a, b)


def swept_response(tones, amplitude_a):
    """Gain in ohms at each tone."""
    frequency = np.array(sorted(tones))
    gain = np.array([tone_amplitude(tones[f][:, 0], tones[f][:, 1], f) / amplitude_a for f in frequency])
    return frequency, gain
