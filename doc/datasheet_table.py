#!/usr/bin/env python3
"""Tables of the datasheet (every row, the offset before trim, the model, the trim logic) and each
bench's run time, from the sign-off runs' reports and the figures their benches printed."""

import argparse
import fnmatch
import hashlib
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_data  # noqa: E402
from run_data import ROOT, RunError  # noqa: E402

SCRIPT = "doc/datasheet_table.py"
RUNS = ("build/signoff/rxfe", "build/signoff/ch_core")
BLOCKS = ("figures", "offset", "model", "logic")
SOURCES = {"model": "model", "logic": "RTL (Icarus)", "flow": "routed netlist (OpenROAD)"}
FLOW_CORNERS = {"slow": "slow corner (ss, 1.60 V, 100 C)", "fast": "fast corner (ff, 1.95 V, -40 C)"}

# Trim logic and its flow: (what, bench, figures, format)
LOGIC_LINES = [
    ("Failed checks of the testbench", "logic", ("failures", "cases"), "{:.0f} of {:.0f} cases"),
    ("Unknown outputs after reset", "logic", ("unknown_outputs",), "{:.0f}"),
    ("Wrong reset values or restarts", "logic", ("reset_failures", "resets"), "{:.0f} of {:.0f} resets"),
    ("Routing and DRC violations (router, KLayout deck)", "flow", ("drc_violations", "klayout_drc_violations"),
     "{:.0f} and {:.0f}"),
    ("Antenna violations, unrouted nets", "flow", ("antenna_violations", "unrouted_nets"), "{:.0f} and {:.0f}"),
    ("Slew, capacitance and fanout violators", "flow",
     ("slew_violations", "capacitance_violations", "fanout_violations"), "{:.0f}, {:.0f} and {:.0f}"),
    ("Setup slack, slow and fast", "flow", ("setup_slack_slow_ns", "setup_slack_fast_ns"), "{:.3f} ns and {:.3f} ns"),
    ("Hold slack, slow and fast", "flow", ("hold_slack_slow_ns", "hold_slack_fast_ns"), "{:.3f} ns and {:.3f} ns"),
    ("Port slack with the budgets moved by the tree's latency, setup and hold", "flow",
     ("tree_setup_slack_ns", "tree_hold_slack_ns"), "{:.3f} ns and {:.3f} ns"),
    ("Cells without taps and fillers", "flow", ("cells", "cell_area_um2", "core_area_um2"),
     "{:.0f}, {:.0f} um^2 of cells in a {:.0f} um^2 core"),
]

# The model at each corner: (header, figure or figures, scale, format)
MODEL_COLUMNS = [
    ("Zt, model and transistors (dBOhm)", ("zt_dbohm", "spice_zt_dbohm"), 1, "{:.2f} / {:.2f}"),
    ("Bandwidth, model and transistors (MHz)", ("bw_mhz", "spice_bw_mhz"), 1, "{:.1f} / {:.1f}"),
    ("Bandwidth error (%)", "bw_error_pct", 1, "{:.2f}"),
    ("f0 (GHz)", "fit_f0_hz", 1e-9, "{:.3f}"),
    ("Q", "fit_q", 1, "{:.3f}"),
    ("Real pole (GHz)", "fit_fp_hz", 1e-9, "{:.2f}"),
    ("Low cutoff (kHz)", "fit_f_low_hz", 1e-3, "{:.1f}"),
    ("Output noise to 10 GHz, model and transistors (mV)", ("noise_mv", "spice_noise_mv"), 1, "{:.3f} / {:.3f}"),
    ("Sink range (uA)", "fit_sink_max_a", 1e6, "{:.1f}"),
    ("Latch offset (mV)", "fit_latch_offset_v", 1e3, "{:+.3f}"),
]


# Worst value of a row: nearest its limit, or largest in magnitude where it has none

def worst(values, low=None, high=None):
    if not values:
        raise RunError("no values to take the worst of")

    def margin(entry):
        value = entry[0]
        if low is not None and high is not None:
            return min(value - low, high - value)
        if low is not None:
            return value - low
        if high is not None:
            return high - value
        return -abs(value)

    return min(values, key=margin)


def limit_text(row):
    unit = f" {row['unit']}" if row.get("unit") else ""
    low, high = row.get("min"), row.get("max")
    if low is not None and high is not None:
        return f"{low:g} to {high:g}{unit}"
    if low is not None:
        return f"at least {low:g}{unit}"
    if high is not None:
        return f"at most {high:g}{unit}"
    return "none (reported)"


def pending_reason(pending, config_name, row_name):
    for key, reason in pending:
        parts = key.split(":")
        if len(parts) < 2 or not fnmatch.fnmatchcase(config_name, parts[0]) or parts[1] != "spec":
            continue
        if len(parts) == 2 or fnmatch.fnmatchcase(row_name, parts[2]):
            return reason
    return None


def place_of_timing(row, root):
    """Where a row of a bench without corners found its worst: the flow's own corners, or none."""
    bench, _, figure = row["figure"].partition(".")
    if bench == "logic":
        return "Icarus, no analog corner"
    if bench != "flow":
        return None
    if figure in ("setup_slack_ns", "hold_slack_ns"):
        kind = figure.removesuffix("_ns")
        folder = run_data.nominal_runs(root, "flow").get("tt")
        if folder is None:
            raise RunError(f"{root}: the flow bench has no run to read its corners from")
        figures = run_data.printed_figures(folder, [f"{kind}_{corner}_ns" for corner in FLOW_CORNERS])
        corner = min(FLOW_CORNERS, key=lambda name: figures[f"{kind}_{name}_ns"])
        return FLOW_CORNERS[corner]
    return "slow and fast corners"


def source_of(row, config, root):
    bench = row["figure"].partition(".")[0]
    if bench in SOURCES:
        return SOURCES[bench]
    if config["kind"] == "analog":
        return "extracted"
    return run_data.core_source(root)


# Rows of one configuration's run

def run_rows(root, config, report, values, pending):
    spec = report["checks"].get("spec")
    if not spec or "items" not in spec:
        raise RunError(f"{root}: the run of {report['name']} judged no rows (its spec check did not run)")
    items = {item.get("name"): item for item in spec["items"]}
    rows = []
    for row in config["spec"]:
        name = row["name"]
        found = [(value, corner, detail) for row_name, corner, detail, value, _ in values if row_name == name]
        line = {"name": name, "about": row.get("about", ""), "limit": limit_text(row),
                "source": source_of(row, config, root), "run": report["name"],
                "worst": "no figure", "corner": "", "samples": ""}
        if found:
            value, corner, detail = worst(found, row.get("min"), row.get("max"))
            line["worst"] = f"{value:.4g} {row.get('unit', '')}".strip()
            line["corner"] = corner if not detail.startswith("sample") else f"{corner}, {detail}"
            line["corner"] = place_of_timing(row, root) or line["corner"]
        if row.get("samples"):
            statistic = row.get("statistic")
            line["samples"] = f"{statistic} of {row['samples']}" if statistic else f"worst of {row['samples']}"

        item = items.get(name)
        reason = pending_reason(pending, report["name"], name)
        if row.get("stretch"):
            line["status"] = "reported"
        elif item is None:
            line["status"] = "not judged"
        elif item.get("status") == "pass":
            line["status"] = "met"
        elif reason:
            line["status"] = f"pending ({reason})"
        else:
            line["status"] = "unmet"
        if not found and item is not None and item.get("text"):
            line["worst"] = f"no figure ({item['text']})"
        rows.append(line)
    return rows


def stale_inputs(report, root=ROOT):
    changed = []
    for path, digest in report.get("inputs", {}).items():
        file = Path(root) / path
        if not file.is_file() or hashlib.sha256(file.read_bytes()).hexdigest() != digest:
            changed.append(path)
    return changed


# Offset before trim: mean and 3 sigma of the samples at each corner, from the dac bench's logs

def offset_lines(root, config):
    by_corner = {}
    for corner, sample, folder in run_data.run_folders(root, "dac"):
        if sample is not None:
            low, high = run_data.dac_staircase(folder)
            by_corner.setdefault(corner, []).append(0.5 * (low[7] + high[8]) * 1e3)
    lines = []
    for corner in [entry["name"] for entry in config["corner"]]:
        offsets = by_corner.get(corner)
        if not offsets:
            continue
        if len(offsets) < 2:
            raise RunError(f"{root}: one dac sample at {corner} gives no sigma")
        mean, sigma = float(np.mean(offsets)), float(np.std(offsets, ddof=1))
        lines.append([corner, len(offsets), f"{mean:+.1f}", f"{mean - 3 * sigma:+.1f}", f"{mean + 3 * sigma:+.1f}",
                      f"{min(offsets):+.1f} to {max(offsets):+.1f}"])
    if not lines:
        raise RunError(f"{root}: the dac bench has no mismatch samples")
    return lines


def offset_block(root, config):
    return table(["Corner", "Samples", "Mean (mV)", "Mean - 3 sigma (mV)", "Mean + 3 sigma (mV)",
                  "Samples from, to (mV)"], offset_lines(root, config)) + "\n"


# The model at each corner

def model_block(root, config):
    runs = run_data.nominal_runs(root, "model")
    names = [name for _, figure, _, _ in MODEL_COLUMNS for name in ([figure] if isinstance(figure, str) else figure)]
    lines = []
    for corner in [entry["name"] for entry in config["corner"]]:
        if corner not in runs:
            raise RunError(f"{root}: the model bench has no run at {corner}")
        figures = run_data.printed_figures(runs[corner], names)
        cells = [corner]
        for _, figure, scale, form in MODEL_COLUMNS:
            values = [figures[figure]] if isinstance(figure, str) else [figures[name] for name in figure]
            cells.append(form.format(*(value * scale for value in values)))
        lines.append(cells)
    return table(["Corner"] + [header for header, _, _, _ in MODEL_COLUMNS], lines) + "\n"


# The trim logic's testbench and flow

def logic_block(root):
    lines = []
    for what, bench, names, form in LOGIC_LINES:
        folder = run_data.nominal_runs(root, bench).get("tt")
        if folder is None:
            raise RunError(f"{root}: the {bench} bench has no run")
        figures = run_data.printed_figures(folder, names)
        lines.append([what, form.format(*(figures[name] for name in names))])
    return table(["Figure", "Value"], lines) + "\n"


# Run times of each bench

def bench_times(root, config):
    times, methods = [], set()
    for bench in config["bench"]:
        try:
            runs = run_data.run_folders(root, bench["name"])
        except RunError:
            continue
        seconds = []
        for corner, sample, folder in runs:
            value, method = run_data.run_seconds(folder)
            methods.add(method)
            seconds.append((value, corner if sample is None else f"{corner}, sample {sample}"))
        longest = max(seconds)
        times.append({"bench": bench["name"], "runs": len(seconds), "total": sum(s for s, _ in seconds),
                      "longest": longest[0], "where": longest[1]})
    return times, methods


# Markdown

def escape(text):
    return str(text).replace("|", "\\|")


def table(header, lines):
    out = ["| " + " | ".join(header) + " |", "|" + "---|" * len(header)]
    out += ["| " + " | ".join(escape(cell) for cell in line) + " |" for line in lines]
    return "\n".join(out)


def run_note(root, report, commit):
    written = run_data.written(Path(root) / "report.json")
    return (f"{report['name']} at commit {commit} (signoff {report.get('version', '?')}, {report['verdict']}, "
            f"{written:%Y-%m-%d %H:%M} UTC)")


def render(runs, commit):
    """runs: (root, config, report, values, pending) of each configuration."""
    lines, notes, time_blocks = [], [], []
    for root, config, report, values, pending in runs:
        for row in run_rows(root, config, report, values, pending):
            lines.append([f"`{row['name']}`", row["about"], row["limit"], row["worst"], row["corner"],
                          row["samples"], row["source"], row["status"], row["run"]])
        notes.append(run_note(root, report, commit))
        times, methods = bench_times(root, config)
        if times:
            how = " and ".join(sorted(methods))
            if how == "file times":
                how = "the file times of each run's command line and log, as ngspice printed no time of its own"
            block = [f"Wall time of the benches in the run of {report['name']}, from {how}."]
            spec = report["checks"].get("spec", {})
            if "seconds" in spec:
                block[0] += f" The whole spec check took {spec['seconds']:.0f} s, with runs in parallel."
            block.append(table(["Bench", "Runs", "Total (s)", "Longest (s)", "Longest at"],
                               [[t["bench"], t["runs"], f"{t['total']:.1f}", f"{t['longest']:.1f}", t["where"]]
                                for t in times]))
            time_blocks.append("\n\n".join(block))
    header = ["Row", "What it is", "Limit", "Worst", "Where", "Samples", "Source", "Status", "Run"]
    text = [table(header, lines),
            f"Written by `{SCRIPT}` from the sign-off runs of {' and '.join(notes)}."]
    return "\n\n".join(text + time_blocks) + "\n"


def markers(name):
    return f"<!-- {name}:begin -->", f"<!-- {name}:end -->"


def replace_between(text, block, name="figures"):
    begin, end = markers(name)
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise RunError(f"the file needs one {begin} followed by one {end}")
    head, _, rest = text.partition(begin)
    _, _, tail = rest.partition(end)
    return f"{head}{begin}\n{block}{end}{tail}"


def render_blocks(runs, commit, wanted):
    """The text of each wanted block; the channel's tables come from the run that has the dac bench."""
    blocks = {"figures": render(runs, commit)}
    others = [name for name in wanted if name != "figures"]
    if others:
        channel = [run for run in runs if any(bench["name"] == "dac" for bench in run[1]["bench"])]
        if len(channel) != 1:
            raise RunError("the offset, model and logic tables need exactly one run of the channel")
        root, config = channel[0][0], channel[0][1]
        makers = {"offset": lambda: offset_block(root, config), "model": lambda: model_block(root, config),
                  "logic": lambda: logic_block(root)}
        for name in others:
            blocks[name] = makers[name]()
    return blocks


def replace_blocks(text, blocks):
    for name, block in blocks.items():
        text = replace_between(text, block, name)
    return text


def load(run):
    root = run_data.find_root(run)
    report = run_data.read_report(root / "report.json")
    config = run_data.read_config(f"signoff/{report['name']}.toml")
    values = run_data.read_values(root / "spec" / "values.csv")
    changed = stale_inputs(report)
    if changed:
        print(f"{SCRIPT}: note: {len(changed)} inputs of the run of {report['name']} differ from the working tree, "
              f"first {changed[0]}", file=sys.stderr)
    return root, config, report, values, run_data.read_pending(ROOT / "signoff" / "pending")


def main():
    parser = argparse.ArgumentParser(description="Datasheet figure table from sign-off runs.")
    parser.add_argument("runs", nargs="*", default=list(RUNS), help="run folders, one for each configuration")
    output = parser.add_mutually_exclusive_group()
    output.add_argument("--out", help="write the table to this file")
    output.add_argument("--replace", help="replace the text between each pair of markers <!-- NAME:begin --> and "
                        f"<!-- NAME:end --> in this markdown file, for NAME in {', '.join(BLOCKS)}")
    arguments = parser.parse_args()

    try:
        runs = [load(run) for run in arguments.runs]
        if arguments.replace:
            path = Path(arguments.replace)
            if not path.is_file():
                raise RunError(f"{path}: no such file")
            text = path.read_text()
            wanted = [name for name in BLOCKS if markers(name)[0] in text]
            path.write_text(replace_blocks(text, render_blocks(runs, run_data.commit(), wanted)))
        else:
            block = render(runs, run_data.commit())
            if arguments.out:
                Path(arguments.out).write_text(block)
            else:
                sys.stdout.write(block)
    except RunError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
