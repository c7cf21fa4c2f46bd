# Reading signoff runs
import csv
import math
import os
import re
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
    """Figures of one summary line, or None when the line carries a run's fault.

    signoff shortens a long line to its first figures and "and N more"; the rest stay
    in the run's log, and a row that needs one of them finds it missing.
    """
    figures = {}
    text = re.sub(r" and \d+ more$", "", text)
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
