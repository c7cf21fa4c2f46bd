#!/usr/bin/env python3
# Corner crossing tables
import argparse
import csv
import math
import os
import re
import sys
import tomllib

STATUSES = ("not measured", "measured", "missed", "met")
STATISTIC_WORDS = {
    "3sigma": "3 sigma about the mean",
    "sigma": "sigma",
    "mean": "mean",
    "sigma/mean": "sigma over mean",
}
NUMBER = r"[-+]?(?:\d+\.?\d*|\.\d+)(?:[eE][-+]?\d+)?"

ROW_LINE = re.compile(r"row (?P<row>\S+), (?P<status>" + "|".join(STATUSES) + r")(?P<view> on the schematic)?: (?P<text>.*)")
BENCH_LINE = re.compile(r"(?P<bench>[\w.-]+) (?P<point>[\w.-]+)(?P<params>(?: [\w.]+=[^\s:]+)*)(?P<mismatch> mismatch)?: (?P<text>.*)")
FIGURE = re.compile(r"(?P<name>[\w.]+)=(?P<value>" + NUMBER + r"|none)")
SPREAD = re.compile(r"(?P<name>[\w.]+)=(?P<low>" + NUMBER + r")\.\.(?P<high>" + NUMBER + r")\(sigma (?P<sigma>" + NUMBER + r")\)")
FINAL_LINE = re.compile(r"Not a sign-off\. (?P<view>.*); runs in \S+")


class RunError(Exception):
    pass


# configuration

def load_config(path, root="."):
    """Return the rows, corners and library cells of a configuration and its includes."""
    rows, corners, cells = {}, {}, []
    seen = set()

    def visit(name):
        full = os.path.normpath(os.path.join(root, name))
        if full in seen:
            return
        seen.add(full)
        if not os.path.isfile(full):
            raise RunError(f"no configuration {full}")
        with open(full, "rb") as handle:
            data = tomllib.load(handle)
        for included in [data["include"]] if isinstance(data.get("include"), str) else data.get("include", []):
            visit(included)
        for row in data.get("spec", []):
            rows[row["name"]] = row
        for corner in data.get("corner", []):
            corners[corner["name"]] = corner
        cells.extend(data.get("library", {}).get("cells", []))

    visit(path)
    return rows, corners, cells


def rows_of(rows, bench, figure):
    """Rows on a figure, without the unlimited means that only the mismatch table reads."""
    return [row for row in rows.values() if row.get("figure") == f"{bench}.{figure}" and row.get("statistic") != "mean"]


def limit_text(row):
    words = []
    if "min" in row:
        words.append(f"at least {row['min']:g}")
    if "max" in row:
        words.append(f"at most {row['max']:g}")
    return ", ".join(words) or "no limit"


# signoff sim output

def read_status(path):
    """Exit status of a run, as the Makefile wrote it."""
    if not os.path.isfile(path):
        raise RunError(f"no exit status {path}")
    text = open(path).read().strip()
    if not re.fullmatch(r"\d+", text):
        raise RunError(f"{path} holds no exit status: {text!r}")
    status = int(text)
    if status == 124:
        raise RunError(f"{path}: the run timed out")
    if status not in (0, 1):
        raise RunError(f"{path}: signoff exited with {status}")
    return status


def parse_figures(text):
    """Figures of one summary line, or None when the line carries a run's fault."""
    figures = {}
    for word in text.split(", "):
        single, spread = FIGURE.fullmatch(word), SPREAD.fullmatch(word)
        if single:
            value = single["value"]
            figures[single["name"]] = None if value == "none" else float(value)
        elif spread:
            figures[spread["name"]] = (float(spread["low"]), float(spread["high"]), float(spread["sigma"]))
        else:
            return None
    return figures


def parse_sim(text, corner, benches):
    """Split the output of one signoff sim run at one corner into figures, faults and rows."""
    result = {"figures": {}, "faults": {}, "rows": {}, "variants": {}, "view": None}
    for number, line in enumerate(text.splitlines(), 1):
        line = line.rstrip()
        if not line:
            continue
        if result["view"] is not None:
            raise RunError(f"line {number} follows the final line: {line!r}")
        row, bench, final = ROW_LINE.fullmatch(line), BENCH_LINE.fullmatch(line), FINAL_LINE.fullmatch(line)
        if row:
            if row["row"] in result["rows"]:
                raise RunError(f"row {row['row']} is printed twice")
            result["rows"][row["row"]] = {"status": row["status"], "text": row["text"], "schematic": bool(row["view"])}
        elif final:
            result["view"] = final["view"]
        elif bench:
            name = bench["bench"]
            if name not in benches:
                raise RunError(f"line {number} names bench {name}, which was not asked for")
            if bench["point"] != corner:
                raise RunError(f"line {number} is at {bench['point']}, not at {corner}")
            # a row's own parameter settings run the bench again, as a variant
            params = tuple(sorted(setting.split("=", 1)[0] for setting in bench["params"].split()))
            key = f"{name}{bench['params']}"
            if key in result["figures"] or key in result["faults"] or key in result["variants"]:
                raise RunError(f"bench {key} is printed twice")
            figures = parse_figures(bench["text"])
            if figures is None:
                result["faults"][key] = bench["text"]
            elif not figures:
                raise RunError(f"bench {key} printed no figure")
            elif params:
                result["variants"][key] = {"bench": name, "params": params, "figures": figures}
            else:
                result["figures"][name] = figures
        else:
            raise RunError(f"unreadable line {number}: {line!r}")
    if result["view"] is None:
        raise RunError("the output stops before its final line")
    missing = [name for name in benches if name not in result["figures"] and name not in result["faults"]]
    if missing:
        raise RunError(f"no line for bench {', '.join(missing)}")
    return result


def check_status(result, status, rows):
    """Hold the exit status to what the output says, so a silent failure cannot pass."""
    failing = bool(result["faults"]) or any(
        entry["status"] in ("missed", "not measured") and not rows.get(name, {}).get("stretch")
        for name, entry in result["rows"].items())
    if failing != bool(status):
        raise RunError(f"signoff exited with {status}, but the output shows {'a failure' if failing else 'none'}")


def load_run(folder, label, corner, benches, rows):
    log = os.path.join(folder, f"{label}.log")
    if not os.path.isfile(log):
        raise RunError(f"no run output {log}")
    try:
        result = parse_sim(open(log).read(), corner, benches)
        check_status(result, read_status(os.path.join(folder, f"{label}.rc")), rows)
    except RunError as error:
        raise RunError(f"{log}: {error}")
    command = os.path.join(folder, f"{label}.cmd")
    result["command"] = open(command).read().strip() if os.path.isfile(command) else None
    if not result["command"]:
        raise RunError(f"{log}: no command line beside it")
    return result


def read_values(path):
    """{row: [value, where]} from the values.csv of a signoff sim run."""
    if not os.path.isfile(path):
        raise RunError(f"no table of values {path}")
    values = {}
    with open(path, newline="") as handle:
        reader = csv.DictReader(handle)
        if reader.fieldnames is None or not {"row", "where", "value"} <= set(reader.fieldnames):
            raise RunError(f"{path} lacks the columns row, where and value")
        for line in reader:
            try:
                value = float(line["value"])
            except (TypeError, ValueError):
                raise RunError(f"{path}: unreadable value {line['value']!r} of row {line['row']}")
            if not math.isfinite(value):
                raise RunError(f"{path}: value of row {line['row']} is not finite")
            values.setdefault(line["row"], []).append((value, line["where"]))
    return values


def mismatch_figures(values, row, samples, corner):
    """Statistic and mean of one mismatch row from signoff's values, checked for its sample count."""
    found = values.get(row["name"])
    mean_values = values.get(row["name"] + "_mean")
    if not found or not mean_values:
        raise RunError(f"no value of row {row['name']} or of its mean at {corner}")
    expected = f"{corner}, {row['statistic']} of {samples} samples"
    for _, where in found + mean_values:
        if where not in (expected, f"{corner}, mean of {samples} samples"):
            raise RunError(f"row {row['name']} was taken at {where!r}, not over {samples} samples at {corner}")
    if len(mean_values) != 1:
        raise RunError(f"row {row['name']}_mean has {len(mean_values)} values")
    return [value for value, _ in found], mean_values[0][0]


# document

def listing(names):
    return " and ".join([", ".join(names[:-1]), names[-1]] if len(names) > 1 else names)


def number(value):
    return f"{value:.5g}"


def variant_value(run, bench, figure, row, corner):
    """The figure of a row that sets parameters, from the runs with those parameters.

    Several settings give a list, which the row's verdict covers as a whole.
    """
    keys = tuple(sorted(row["at"]))
    found = [variant["figures"].get(figure) for variant in run["variants"].values()
             if variant["bench"] == bench and variant["params"] == keys]
    if not found:
        raise RunError(f"row {row['name']} has no run with {', '.join(keys)} set at {corner}")
    if any(value is None for value in found):
        return None
    return found[0] if len(found) == 1 else found


def crossing_cell(value, row, entry):
    if value is None:
        return "not printed"
    text = ", ".join(number(one) for one in value) if isinstance(value, list) else number(value)
    if entry and entry["status"] == "missed":
        return f"**{text}** (missed)" if binding(row) else f"{text} (outside)"
    return text


def binding(row):
    return row is not None and not row.get("stretch") and not row.get("corners") and not row.get("samples")


def row_note(row):
    if row is None:
        return ""
    if row.get("samples"):
        return f"{limit_text(row)}, judged on the {STATISTIC_WORDS[row['statistic']]} over mismatch"
    if row.get("stretch"):
        return f"{limit_text(row)}, stretch"
    if row.get("corners"):
        return f"{limit_text(row)}, at {', '.join(row['corners'])} only"
    return limit_text(row)


def corner_text(corner):
    passives = f"res {corner['res']}, cap {corner['cap']}" if "res" in corner else "typical"
    return f"| {corner['name']} | {corner['process']} | {corner['vdd']:g} | {corner['temp']:g} | {passives} |"


def describe_view(views, cells):
    texts = set(views)
    if len(texts) != 1:
        return "mixed: " + "; ".join(sorted(texts))
    text = texts.pop()
    if text.startswith("Schematic of "):
        drawn = [cell for cell in cells if cell not in text[len("Schematic of "):].split(", ")]
        return "schematic" + (f", with the extracted layout of {', '.join(drawn)}" if drawn else "")
    return "extracted layout"


def write_document(config, crossings, mismatch, make_command, analysis, root=".", analysis_name="corners/analysis.md"):
    rows, corners, cells = load_config(config, root)
    lines = []
    failures = []
    misses = []
    outside = []

    # describe the crossings
    signed = [name for name in corners if name not in crossings["corners"]]
    mismatch_where = listing(mismatch["corners"])
    lines += [
        "# Corner crossings",
        "",
        "<!-- Generated by scripts/corner_table.py from the runs of `" + make_command + "` and " + analysis_name + ". Do not edit by hand. -->",
        "",
        f"The rows of the specification are signed off at {listing(signed)}. "
        "This page holds each block's shortest bench at the crossings that the specification's ranges also allow "
        "(slow and cold, fast and hot at low supply, passives against transistors, and the skewed processes), "
        f"and the mismatch rows at {mismatch_where}. "
        f"You remake it with `{make_command}`, which is not part of CI.",
        "",
        "## Crossings",
        "",
        "| Crossing | Process | VDD (V) | Temperature (C) | Passives |",
        "|---|---|---|---|---|",
    ]
    for name in crossings["corners"]:
        if name not in corners:
            raise RunError(f"crossing {name} is not a corner of {config}")
        lines.append(corner_text(corners[name]))

    # read every run
    runs = {}
    for name in crossings["corners"]:
        runs[name] = load_run(crossings["folder"], f"crossing_{name}", name, crossings["benches"], rows)
    mismatch_runs = {}
    for name in mismatch["corners"]:
        run = load_run(mismatch["folder"], f"mismatch_{name}", name, mismatch["benches"], rows)
        run["values"] = read_values(os.path.join(mismatch["folder"], f"mismatch_{name}", "spec", "values.csv"))
        mismatch_runs[name] = run

    # tabulate each bench over the crossings
    bench_lines = []
    for bench in crossings["benches"]:
        bench_lines += [f"### {bench}", ""]
        names = []
        for run in runs.values():
            for figure in run["figures"].get(bench, {}):
                if figure not in names:
                    names.append(figure)
        header = "| Figure | Row | Limit | " + " | ".join(crossings["corners"]) + " |"
        bench_lines += [header, "|---" * (3 + len(crossings["corners"])) + "|"]
        for figure in names:
            for row in rows_of(rows, bench, figure) or [None]:
                cells_text = []
                for name, run in runs.items():
                    if bench in run["faults"]:
                        cells_text.append("run failed")
                        continue
                    value = run["figures"][bench].get(figure)
                    if row is not None and row.get("at"):
                        value = variant_value(run, bench, figure, row, name)
                    if isinstance(value, tuple):
                        raise RunError(f"{bench}.{figure} at {name} is a spread of several runs, not one figure")
                    entry = run["rows"].get(row["name"]) if row else None
                    if row is not None and not row.get("samples") and entry is None:
                        raise RunError(f"row {row['name']} has no verdict at {name}")
                    cells_text.append(crossing_cell(value, row, entry))
                    if value is None:
                        failures.append(f"{bench} at {name}: {figure} was not printed")
                    elif entry and entry["status"] == "missed":
                        record = f"{row['name']} ({bench}.{figure}) at {name}: {number(value)} {row.get('unit', '')}".rstrip() + f" ({limit_text(row)})"
                        (misses if binding(row) else outside).append(record + ("" if binding(row) else f", {row_note(row)}"))
                row_name = row["name"] if row else ""
                bench_lines.append(f"| {figure} | {row_name} | {row_note(row)} | " + " | ".join(cells_text) + " |")
        for name, run in runs.items():
            if bench in run["faults"]:
                failures.append(f"{bench} at {name}: the run failed ({run['faults'][bench]})")
        bench_lines.append("")

    # tabulate the mismatch rows
    mismatch_lines = [
        "| Row | Figure | Corner | Samples | Mean | Statistic | Value | Limit | Status |",
        "|---" * 9 + "|",
    ]
    for name, run in mismatch_runs.items():
        for bench, fault in run["faults"].items():
            failures.append(f"{bench} over mismatch at {name}: the run failed ({fault})")
    for row in rows.values():
        bench = row.get("figure", "").rpartition(".")[0]
        if not row.get("samples") or row.get("stretch") or bench not in mismatch["benches"]:
            continue
        for name, run in mismatch_runs.items():
            if bench in run["faults"]:
                mismatch_lines.append(f"| {row['name']} | {row['figure']} | {name} | | | | run failed | {limit_text(row)} | failed |")
                continue
            entry = run["rows"].get(row["name"])
            if entry is None:
                raise RunError(f"row {row['name']} has no verdict over mismatch at {name}")
            found, mean = mismatch_figures(run["values"], row, mismatch["samples"], name)
            value = " to ".join(number(one) for one in sorted(found))
            status = entry["status"]
            if status == "missed":
                misses.append(f"{row['name']} over mismatch at {name}: {value} {row.get('unit', '')} ({limit_text(row)})")
            mismatch_lines.append(
                f"| {row['name']} | {row['figure']} | {name} | {mismatch['samples']} | {number(mean)} | "
                f"{STATISTIC_WORDS[row['statistic']]} | {'**' + value + '**' if status == 'missed' else value} | "
                f"{limit_text(row)} {row.get('unit', '')} | {status} |")

    # list the misses ahead of the tables
    lines += ["", "## Headline", ""]
    if misses:
        lines.append("These binding rows are missed:")
        lines.append("")
        lines += [f"- {miss}" for miss in misses]
    else:
        lines.append(f"Every binding row is met at every crossing and over mismatch at {mismatch_where}.")
    if outside:
        lines += ["", "These figures are outside a limit that does not bind at the crossing (a stretch row, or a row that the specification sets at tt only):", ""]
        lines += [f"- {one}" for one in outside]
    if failures:
        lines += ["", "These runs gave no figure:", ""]
        lines += [f"- {failure}" for failure in failures]
    lines += [
        "", "### Analysis", "",
        "The analysis is written by hand from the figures on this page, so a rerun that moves them needs it revised.",
        "", analysis.strip(), ""]

    views = [run["view"] for run in runs.values()] + [run["view"] for run in mismatch_runs.values()]
    lines += [
        "## Figures at the crossings",
        "",
        f"Each bench ran once at each crossing, without mismatch. View: {describe_view(views, cells)}. "
        "A bold figure misses its binding row. "
        "A figure marked outside is past a limit that does not bind at that crossing. "
        "The figures of cm_mc and comp_os are nominal, and their rows are judged over mismatch below.",
        "",
    ]
    lines += bench_lines
    lines += [
        "## Mismatch away from typical",
        "",
        f"cm_mc and comp_os ran {mismatch['samples']} fixed-seed mismatch samples at each corner. "
        "Value is the row's statistic as signoff takes it: the mean minus and plus 3 sigma, or sigma.",
        "",
    ]
    lines += mismatch_lines
    lines += ["", "## Commands", "", f"`{make_command}` ran these, in this order:", "", "```"]
    lines += [run["command"] for run in runs.values()] + [run["command"] for run in mismatch_runs.values()]
    lines += ["```", ""]
    return "\n".join(lines), misses, failures


def main():
    parser = argparse.ArgumentParser(description="Write the corner crossing page from signoff sim runs.")
    parser.add_argument("--config", required=True)
    parser.add_argument("--runs", required=True, help="folder with the logs, exit statuses and command lines")
    parser.add_argument("--crossings", required=True, help="crossing corners, with commas between them")
    parser.add_argument("--benches", required=True, help="benches at each crossing, with commas between them")
    parser.add_argument("--mismatch", required=True, help="mismatch corners, with commas between them")
    parser.add_argument("--mismatch-benches", required=True)
    parser.add_argument("--samples", type=int, required=True)
    parser.add_argument("--analysis", required=True, help="hand-written analysis of the misses")
    parser.add_argument("--command", required=True, help="the command that makes the page")
    parser.add_argument("--out", required=True)
    args = parser.parse_args()

    def split(text):
        return [word for word in text.split(",") if word]

    crossings = {"folder": args.runs, "corners": split(args.crossings), "benches": split(args.benches)}
    mismatch = {"folder": args.runs, "corners": split(args.mismatch), "benches": split(args.mismatch_benches), "samples": args.samples}
    try:
        if not os.path.isfile(args.analysis):
            raise RunError(f"no analysis {args.analysis}")
        print(f"reading {len(crossings['corners'])} crossings and {len(mismatch['corners'])} mismatch runs in {args.runs}")
        page, misses, failures = write_document(args.config, crossings, mismatch, args.command, open(args.analysis).read(), analysis_name=args.analysis)
    except RunError as error:
        print(f"corner_table: {error}", file=sys.stderr)
        return 2
    with open(args.out, "w") as handle:
        handle.write(page)
    print(f"wrote {args.out}: {len(misses)} binding rows missed, {len(failures)} runs without figures")
    for line in misses + failures:
        print(f"  {line}")
    return 1 if failures else 0


if __name__ == "__main__":
    sys.exit(main())
