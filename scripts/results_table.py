#!/usr/bin/env python3
# Results table of the datasheet
import argparse
import os
import re
import sys
import tomllib

sys.path.insert(0, os.path.dirname(os.path.abspath(__file__)))
import signoff_runs  # noqa: E402

CORNERS = ("tt", "ss_cold", "ss_hot", "ff_hot")
BEGIN = "<!-- results table: begin -->"
END = "<!-- results table: end -->"
RANGE_BEGIN = "<!-- range 1 table: begin -->"
RANGE_END = "<!-- range 1 table: end -->"

# What each bench simulates
VIEWS = {
    "ota_ac": "extracted",
    "dm_loop": "extracted",
    "cm_loop": "extracted",
    "wake": "whole circuit",
    "wake_range1": "whole circuit",
    "modes": "whole circuit",
    "sleep": "whole circuit",
    "selftest": "whole circuit",
    "cm_mc": "extracted",
    "comp_os": "extracted",
    "switch_leak": "extracted",
    "noise": "extracted",
    "supply": "extracted",
    "model": "model against extracted",
    "model_range1": "model against extracted",
    "logic": "RTL in Icarus",
    "flow": "routed sequencer",
    "sleep_logic": "routed sequencer, extracted cells",
}


class TableError(Exception):
    pass


def load_rows(config):
    """Return the rows of a configuration and of the files it includes, in order."""
    try:
        rows = list(signoff_runs.load_config(config)[0].values())
    except signoff_runs.RunError as error:
        raise TableError(str(error))
    if not rows:
        raise TableError(f"{config} holds no rows")
    return rows


def load_values(path):
    """Return {(row, corner): [values]} from a values.csv of signoff."""
    try:
        rows = signoff_runs.read_values(path)
    except signoff_runs.RunError as error:
        raise TableError(str(error))
    values = {}
    for row, found in rows.items():
        for value, where in found:
            corner = re.split(r"[,\s]", where.strip(), maxsplit=1)[0]
            values.setdefault((row, corner), []).append(value)
    return values


def sensor_range(row):
    """The range that a row's runs or its bench set, 0 where neither sets one."""
    if row.get("figure", "").split(".")[0].endswith("_range1"):
        return 1
    value = row.get("at", {}).get("range", 0)
    if value not in (0, 1):
        raise TableError(f"row {row['name']} sets range {value!r}, not 0 or 1")
    return int(value)


def limit_text(row):
    text = signoff_runs.limit_text(row)
    return text + " (stretch)" if row.get("stretch") else text


def value_text(values):
    if not values:
        return ""
    if min(values) == max(values):
        return f"{values[0]:.4g}"
    return f"{min(values):.4g} to {max(values):.4g}"


def statistic_text(row):
    if "samples" not in row:
        return ""
    return f" ({row.get('statistic', 'every sample')}, {row['samples']} samples)"


def table(rows, values):
    """Markdown table: one line per row, one column per corner."""
    lines = [
        "| Row | Limit | Unit | " + " | ".join(CORNERS) + " | View |",
        "|---|---|---|" + "---|" * len(CORNERS) + "---|",
    ]
    for row in rows:
        bench = row["figure"].split(".")[0]
        if bench not in VIEWS:
            raise TableError(f"row {row['name']} comes from bench {bench}, which has no view")
        cells = [value_text(values.get((row["name"], corner), [])) for corner in CORNERS]
        if not any(cells):
            cells = ["not measured"] + [""] * (len(CORNERS) - 1)
        about = re.sub(r"\s*\((transistors|schematic|extracted|model|Icarus)[^)]*\)\s*$", "", row.get("about", row["name"]))
        lines.append(
            f"| {about}{statistic_text(row)} | {limit_text(row)} | {row.get('unit', '')} | "
            + " | ".join(cells)
            + f" | {VIEWS[bench]} |"
        )
    return "\n".join(lines)


def replace_between_markers(text, block, begin=BEGIN, end=END):
    if text.count(begin) != 1 or text.count(end) != 1 or text.index(begin) > text.index(end):
        raise TableError(f"the document must hold {begin} and {end} once each, in order")
    head, rest = text.split(begin)
    _, tail = rest.split(end)
    return f"{head}{begin}\n{block}\n{end}{tail}"


def main():
    parser = argparse.ArgumentParser(description="Write the results table of a signoff run into the datasheet.")
    parser.add_argument("--config", default="signoff/harcap.toml")
    parser.add_argument("--values", default="build/signoff/harcap/spec/values.csv")
    parser.add_argument("--document", default="doc/datasheet.md")
    args = parser.parse_args()

    try:
        print(f"reading {args.config} and {args.values}")
        rows, values = load_rows(args.config), load_values(args.values)
        with open(args.document) as handle:
            text = handle.read()
        for wanted, begin, end in ((0, BEGIN, END), (1, RANGE_BEGIN, RANGE_END)):
            block = table([row for row in rows if sensor_range(row) == wanted], values)
            text = replace_between_markers(text, block, begin, end)
    except (TableError, OSError, tomllib.TOMLDecodeError) as error:
        sys.exit(f"results_table: {error}")
    with open(args.document, "w") as handle:
        handle.write(text)
    print(f"wrote the results tables of both ranges into {args.document}")


if __name__ == "__main__":
    main()
