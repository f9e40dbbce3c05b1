#!/usr/bin/env python3
"""Figure table of the datasheet, and each bench's run time, from the sign-off runs' reports."""

import argparse
import fnmatch
import hashlib
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import run_data  # noqa: E402
from run_data import ROOT, RunError  # noqa: E402

SCRIPT = "doc/datasheet_table.py"
RUNS = ("build/signoff/rxfe", "build/signoff/ch_core")
BEGIN, END = "<!-- figures:begin -->", "<!-- figures:end -->"
SOURCES = {"model": "model", "logic": "RTL (Icarus)", "flow": "routed netlist (OpenROAD)"}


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


def run_note(root, report):
    written = run_data.written(Path(root) / "report.json")
    return f"{report['name']} (signoff {report.get('version', '?')}, {report['verdict']}, {written:%Y-%m-%d %H:%M} UTC)"


def render(runs):
    """runs: (root, config, report, values, pending) of each configuration."""
    lines, notes, time_blocks = [], [], []
    for root, config, report, values, pending in runs:
        for row in run_rows(root, config, report, values, pending):
            lines.append([f"`{row['name']}`", row["about"], row["limit"], row["worst"], row["corner"],
                          row["samples"], row["source"], row["status"], row["run"]])
        notes.append(run_note(root, report))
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


def replace_between(text, block):
    if text.count(BEGIN) != 1 or text.count(END) != 1 or text.index(BEGIN) > text.index(END):
        raise RunError(f"the file needs one {BEGIN} followed by one {END}")
    head, _, rest = text.partition(BEGIN)
    _, _, tail = rest.partition(END)
    return f"{head}{BEGIN}\n{block}{END}{tail}"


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
    output.add_argument("--replace", help=f"replace the text between {BEGIN} and {END} in this markdown file")
    arguments = parser.parse_args()

    try:
        block = render([load(run) for run in arguments.runs])
        if arguments.replace:
            path = Path(arguments.replace)
            if not path.is_file():
                raise RunError(f"{path}: no such file")
            path.write_text(replace_between(path.read_text(), block))
        elif arguments.out:
            Path(arguments.out).write_text(block)
        else:
            sys.stdout.write(block)
    except RunError as error:
        print(f"{SCRIPT}: {error}", file=sys.stderr)
        sys.exit(1)


if __name__ == "__main__":
    main()
