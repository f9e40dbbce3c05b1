"""Model bench: block simulations at the corner, the model's fit, and the model against them in Icarus."""

import os
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "benches"))
sys.path.insert(0, str(Path(__file__).resolve().parent))
import measure  # noqa: E402
import fit  # noqa: E402
from dac_post import read_points  # noqa: E402

ROOT = Path(__file__).resolve().parent.parent
DECKS = ("ac", "noise", "dac", "sink", "latch")
TONE_A = 1e-6
NOISE_STEPS = 100000
# the bisection's last interval is about 20 uV at the output
TRIP_SPREAD_MAX_V = 1e-4


def standard_cells():
    """The kit's logic cells, for the inverters that drive the channel's codes."""
    kit = Path(os.environ.get("PDK_ROOT", "")) / os.environ.get("PDK", "sky130A")
    cells = kit / "libs.ref" / "sky130_fd_sc_hd" / "spice" / "sky130_fd_sc_hd.spice"
    if not cells.is_file():
        raise measure.MeasureError("the kit's sky130_fd_sc_hd SPICE netlist is missing; set PDK_ROOT")
    return cells


def simulate(folder):
    header, netlist = os.environ.get("SIGNOFF_HEADER"), os.environ.get("SIGNOFF_NETLIST")
    if not header or not netlist:
        raise measure.MeasureError("SIGNOFF_HEADER and SIGNOFF_NETLIST must name the corner's header and cells")
    for name in DECKS:
        text = (ROOT / "model" / "decks" / f"{name}.sp").read_text()
        text = text.replace("@HEADER@", header).replace("@NETLIST@", netlist).replace("@ROOT@", str(ROOT))
        text = text.replace("@CELLS@", str(standard_cells()))
        (folder / f"model_{name}.sp").write_text(text)
        measure.run_logged(["ngspice", "-b", f"model_{name}.sp"], folder, f"model_{name}.log")


def latch_trip(path):
    printed = fit.read_printed(path, ("latch_below_v", "latch_above_v"))
    below, above = printed["latch_below_v"], printed["latch_above_v"]
    if not 0 < above - below < TRIP_SPREAD_MAX_V:
        raise measure.MeasureError(f"{path}: the latch read {below:.4g} V as 0 and {above:.4g} V as 1")
    return (below + above) / 2


def fit_channel(folder):
    f_dark, zt_dark = fit.read_response(folder / "model_ac_dark.txt")
    f_light, zt_light = fit.read_response(folder / "model_ac_light.txt")
    f_noise, input_density, output_density = fit.read_noise(folder / "model_noise.txt")
    output_half0, output_half1 = read_points(folder / "model_dac.log")
    offset, dac = fit.dac_table(output_half0, output_half1)
    current, output = fit.read_tagged(folder / "model_sink.log", "sink_point")

    parameters = fit.fit_poles(f_dark, zt_dark)
    white, slope = fit.fit_noise(f_noise, output_density, parameters)
    parameters |= {
        "f_low_hz": fit.low_cutoff(f_light, zt_light),
        # the DAC's table is at code 8 with the half step off, as in the sink's sweep
        "sink_max_a": fit.sink_range(current, output, parameters["zt_ohm"], output_half0[8]),
        "noise_white": white,
        "noise_slope": slope,
        "offset_v": offset,
        "latch_offset_v": latch_trip(folder / "model_latch.log"),
    }
    fit.write_parameters(folder / "model_params.txt", parameters, dac)

    fitted_input = np.sqrt(white ** 2 + (slope * f_noise) ** 2)
    return parameters, {
        "spice_irn_ua": fit.noise_total(f_noise, input_density) * 1e6,
        "fit_irn_ua": fit.noise_total(f_noise, fitted_input) * 1e6,
        "fit_noise_mv": fit.model_noise_total(f_noise, parameters, white, slope) * 1e3,
    }


def reference(folder):
    """The transistors' figures as ngspice measures them, apart from the fit."""
    ac = fit.read_printed(folder / "model_ac.log", ("spice_zt_dbohm", "spice_bw_hz", "spice_peaking_db"))
    noise = fit.read_printed(folder / "model_noise.log", ("spice_onoise_v",))
    return {
        "spice_zt_dbohm": ac["spice_zt_dbohm"],
        "spice_bw_mhz": ac["spice_bw_hz"] / 1e6,
        "spice_peaking_db": ac["spice_peaking_db"],
        "spice_noise_mv": noise["spice_onoise_v"] * 1e3,
    }


def run_model(folder, bw_hz):
    tones = [1e6] + list(np.geomspace(0.2 * bw_hz, 3 * bw_hz, 48))
    (folder / "model_tones.txt").write_text("".join(f"{f:.6e}\n" for f in tones))
    measure.run_logged(["iverilog", "-g2012", "-o", "model_tb.vvp", str(ROOT / "model" / "rxfe_model.sv"),
         str(ROOT / "model" / "model_tb.sv")], folder, "model_iverilog.log")
    measure.run_logged(["vvp", "-n", "model_tb.vvp", "+rxfe_params=model_params.txt", "+rxfe_noise=0", "+tones=model_tones.txt",
         f"+noise_steps={NOISE_STEPS}", "+out=model_run.txt"], folder, "model_vvp.log")
    (amplitude, start, points), record, noise_v = fit.read_record(folder / "model_run.txt")
    step_zt, rise_s = fit.step_figures(amplitude, points, start)
    frequency, gain = fit.swept_response(record, TONE_A)
    zt_db, model_bw_hz, peaking = fit.bandwidth(frequency, gain.astype(complex))
    return {
        "zt_dbohm": zt_db,
        "bw_mhz": model_bw_hz / 1e6,
        "peaking_db": peaking,
        "step_zt_dbohm": 20 * np.log10(step_zt),
        "rise_ps": rise_s * 1e12,
        "noise_mv": noise_v * 1e3,
    }


def main():
    folder = Path(os.environ.get("SIGNOFF_DIR", "."))
    simulate(folder)
    parameters, fitted = fit_channel(folder)
    spice = reference(folder)
    model = run_model(folder, spice["spice_bw_mhz"] * 1e6)
    figures = model | spice | fitted
    figures["bw_error_pct"] = abs(model["bw_mhz"] - spice["spice_bw_mhz"]) / spice["spice_bw_mhz"] * 100
    figures["zt_error_db"] = model["zt_dbohm"] - spice["spice_zt_dbohm"]
    figures["noise_error_pct"] = (model["noise_mv"] - spice["spice_noise_mv"]) / spice["spice_noise_mv"] * 100
    figures |= {f"fit_{name}": float(value) for name, value in parameters.items()}
    measure.report(figures)


if __name__ == "__main__":
    measure.main_guard(main)
