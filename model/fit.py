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
# the model's step, 1/32 UI, as in rxfe_model.sv
STEP_S = 1 / (622.08e6 * 32)


def read_columns(path, names):
    """Columns of a wrdata file by name; the header must be the sweep and exactly these names."""
    header, data = measure.read_wrdata(path)
    if header[1:] != list(names):
        raise measure.MeasureError(f"{path}: expected columns {header[0]} {' '.join(names)}, got {' '.join(header)}")
    return data[:, 0], [data[:, index] for index in range(1, len(header))]


def read_response(path):
    frequency, (real, imaginary) = read_columns(path, ("zt_re", "zt_im"))
    return frequency, real + 1j * imaginary


def read_printed(path, names):
    """Numbers that a deck prints as 'name = value', each exactly once."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    found = {}
    for line in path.read_text().splitlines():
        fields = line.split()
        if len(fields) < 2 or fields[0] not in names or fields[1] != "=":
            continue
        if fields[0] in found:
            raise measure.MeasureError(f"{path}: {fields[0]} printed twice")
        try:
            if len(fields) != 3:
                raise ValueError
            found[fields[0]] = float(fields[2])
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}") from None
        if not math.isfinite(found[fields[0]]):
            raise measure.MeasureError(f"{path}: {fields[0]} is not finite")
    missing = [name for name in names if name not in found]
    if missing:
        raise measure.MeasureError(f"{path}: no {', '.join(missing)}; a measurement of the deck failed")
    return found


def read_tagged(path, tag):
    """Lines 'tag x y' that a deck echoes, as (x, y) sorted by x."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no such log")
    points = []
    for line in path.read_text().splitlines():
        fields = line.split()
        if not fields or fields[0] != tag:
            continue
        try:
            if len(fields) != 3:
                raise ValueError
            points.append((float(fields[1]), float(fields[2])))
        except ValueError:
            raise measure.MeasureError(f"{path}: unreadable line {line!r}") from None
    if len(points) < 3:
        raise measure.MeasureError(f"{path}: {len(points)} {tag} lines, needs three or more")
    points = np.array(sorted(points))
    if not np.all(np.isfinite(points)):
        raise measure.MeasureError(f"{path}: a {tag} is not finite")
    return points[:, 0], points[:, 1]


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


def model_noise_shapes(frequency, parameters, step_s=STEP_S):
    """Output densities squared of the model's two noise parts, per unit of each.

    They follow the model as it runs: each section is a bilinear transform prewarped at
    its own pole, and the rising part is a first difference of white noise, so both
    fall below their continuous forms near the step's Nyquist frequency.
    """
    f = np.asarray(frequency, float)
    warp = np.tan(np.pi * f * step_s)
    w0, wp = 2 * np.pi * parameters["f0_hz"], 2 * np.pi * parameters["fp_hz"]
    s_pair = 1j * w0 / math.tan(w0 * step_s / 2) * warp
    s_pole = 1j * wp / math.tan(wp * step_s / 2) * warp
    pair = w0 * w0 / (s_pair * s_pair + s_pair * w0 / parameters["q"] + w0 * w0)
    gain = np.abs(parameters["zt_ohm"] * pair * wp / (s_pole + wp)) ** 2
    return gain, gain * (f * np.sinc(f * step_s)) ** 2


def fit_noise(frequency, output_density, parameters, step_s=STEP_S, low_hz=1e6, split_hz=1e8):
    """White density and slope of the model's input noise, from the output noise of .noise.

    The input-referred density of the transistors rises far faster above the bandwidth
    than white^2 + (slope f)^2 can, because the later stages add noise of their own, so
    the fit is made at the output. The white part matches the output noise power from
    low_hz to split_hz, and the two parts together, up to the model's Nyquist frequency,
    match it over the whole sweep.
    """
    f, density = np.asarray(frequency, float), np.asarray(output_density, float)
    if np.any(~np.isfinite(density)) or np.any(density <= 0):
        raise measure.MeasureError("output noise density is not positive")
    band = (f >= low_hz) & (f <= split_hz)
    if np.count_nonzero(band) < 4 or f[-1] < 4 * split_hz:
        raise measure.MeasureError("the noise sweep does not cover the band to fit")
    modelled = f <= 0.5 / step_s
    white_shape, slope_shape = model_noise_shapes(f, parameters, step_s)

    def power(values, keep):
        return float(np.trapezoid(values[keep], f[keep]))

    # powers in nV^2, the white part in pA/sqrt(Hz) and the slope in pA/sqrt(Hz) per GHz,
    # so the two columns are of one size
    shapes = [white_shape * 1e18 * 1e-24, slope_shape * 1e18 * 1e-42]
    matrix = [[power(shape, band) for shape in shapes], [power(shape, modelled) for shape in shapes]]
    target = [power(density ** 2 * 1e18, band), power(density ** 2 * 1e18, np.ones_like(f, bool))]
    white_power, slope_power = np.linalg.solve(matrix, target)
    if white_power <= 0 or slope_power < 0:
        raise measure.MeasureError("the output noise has no fit with a white part and a rising part")
    return math.sqrt(white_power) * 1e-12, math.sqrt(slope_power) * 1e-21


def model_noise_total(frequency, parameters, white, slope, step_s=STEP_S):
    """Output rms of the model's noise up to its Nyquist frequency."""
    f = np.asarray(frequency, float)
    keep = f <= 0.5 / step_s
    white_shape, slope_shape = model_noise_shapes(f, parameters, step_s)
    return float(np.sqrt(np.trapezoid((white ** 2 * white_shape + slope ** 2 * slope_shape)[keep], f[keep])))


def noise_total(frequency, density, low_hz=1e3, high_hz=5e8):
    keep = (frequency >= low_hz) & (frequency <= high_hz)
    return float(np.sqrt(np.trapezoid(density[keep] ** 2, frequency[keep])))


def read_noise(path):
    """Input and output noise densities of the noise deck."""
    frequency, (input_density, output_density) = read_columns(path, ("inoise_spectrum", "onoise_spectrum"))
    return frequency, input_density, output_density


def sink_range(current, output, zt_ohm, dark_output, level=0.02):
    """Largest sink of the average loop, from outputs at steady photocurrents, loop closed.

    While the loop holds, the output stays near zero, and once the sink is at its limit
    the output rises with the light. The model's output there is zt (iph - sink_max) plus
    the dark output, so its crossing of level is put where the transistors' is.
    """
    current, output = np.asarray(current, float), np.asarray(output, float)
    if len(current) < 3 or not np.all(np.diff(current) > 0):
        raise measure.MeasureError("the sink sweep needs rising photocurrents")
    if output[0] >= level:
        raise measure.MeasureError("the output is above the sink's level with no light")
    rising = np.nonzero((output[:-1] < level) & (output[1:] >= level))[0]
    if len(rising) == 0:
        raise measure.MeasureError(f"the loop holds the output below {level * 1e3:g} mV over the whole sweep")
    k = rising[-1]
    crossing = current[k] + (level - output[k]) / (output[k + 1] - output[k]) * (current[k + 1] - current[k])
    return float(crossing - (level - dark_output) / zt_ohm)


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


def read_parameters(path):
    """A parameter file as rxfe_model.sv reads it, dac_v keyed by (half, code); '#' lines are comments."""
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no parameter file")
    parameters = {}
    for number, line in enumerate(path.read_text().splitlines(), start=1):
        fields = line.split()
        if not fields or fields[0].startswith("#"):
            continue
        try:
            if fields[0] == "dac_v" and len(fields) == 4:
                key, value = ("dac_v", int(fields[1]), int(fields[2])), float(fields[3])
            elif fields[0] != "dac_v" and len(fields) == 2:
                key, value = fields[0], float(fields[1])
            else:
                raise ValueError
        except ValueError:
            raise measure.MeasureError(f"{path}:{number}: unreadable line {line!r}") from None
        if key in parameters or not math.isfinite(value):
            raise measure.MeasureError(f"{path}:{number}: {line!r} repeats a parameter or is not finite")
        parameters[key] = value
    if not parameters:
        raise measure.MeasureError(f"{path}: no parameters")
    return parameters


def parameter_differences(committed, fresh, relative=1e-3, volts=1e-5):
    """Parameters that differ between two fits, beyond a share of their size or, for the
    output offsets and DAC steps, beyond a few microvolts."""
    differences = []
    for key in sorted(set(committed) | set(fresh), key=str):
        name = " ".join(map(str, key)) if isinstance(key, tuple) else key
        if key not in committed or key not in fresh:
            differences.append(f"{name} only in the {'fresh' if key in fresh else 'committed'} fit")
            continue
        floor = volts if name.startswith("dac_v") or name.endswith("_v") else 0.0
        if abs(committed[key] - fresh[key]) > relative * max(abs(committed[key]), abs(fresh[key])) + floor:
            differences.append(f"{name} is {committed[key]:.6g} committed and {fresh[key]:.6g} fresh")
    return differences


# Model runs in Icarus: a "step AMPLITUDE START" block, then "tone FREQUENCY" blocks, of "time value"
# lines, and one "noise RMS SAMPLES" line

NOISE_SAMPLES_MIN = 10000


def read_record(path):
    path = Path(path)
    if not path.is_file():
        raise measure.MeasureError(f"{path}: no record of the model run")
    blocks, noise, current = [], [], None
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
            elif fields[0] == "noise" and len(fields) == 3:
                noise.append((float(fields[1]), int(fields[2])))
                current = None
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
    if len(noise) != 1:
        raise measure.MeasureError(f"{path}: needs one noise line, has {len(noise)}")
    noise_v, samples = noise[0]
    if samples < NOISE_SAMPLES_MIN or not math.isfinite(noise_v) or noise_v <= 0:
        raise measure.MeasureError(f"{path}: noise of {noise_v:g} V over {samples} samples")
    amplitude, start = steps[0][1]
    return (amplitude, start, np.array(steps[0][2])), tones, noise_v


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
