#!/usr/bin/env python3
# Sequencer flow figures
import argparse
import json
import re
import sys

ROUTE_KEYS = (
    "detailedroute__route__drc_errors",
    "detailedroute__antenna__violating__nets",
    "detailedroute__antenna__violating__pins",
)
TIMING_KEYS = ("setup_slack_ns", "hold_slack_ns", "max_slew_violations", "max_capacitance_violations")
POWER_KEYS = ("sleep_power_w",)
COUNT_KEYS = ("max_slew_violations", "max_capacitance_violations")


class FigureError(Exception):
    pass


def read_route(path):
    """Router DRC errors and antenna violations from the flow's route metrics."""
    try:
        with open(path) as handle:
            metrics = json.load(handle)
    except (OSError, ValueError) as error:
        raise FigureError(f"{path}: {error}")
    counts = {}
    for key in ROUTE_KEYS:
        value = metrics.get(key)
        if not isinstance(value, int) or isinstance(value, bool) or value < 0:
            raise FigureError(f"{path}: {key} missing or not a count")
        counts[key] = value
    return counts


def read_report(path, keys):
    """Library name and the given figures of one report written by flow/report.tcl."""
    try:
        with open(path) as handle:
            lines = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise FigureError(f"{path}: {error}")
    if not lines or len(lines[0]) != 2 or lines[0][0] != "library":
        raise FigureError(f"{path}: no library line")
    values = {}
    for words in lines[1:]:
        if len(words) != 2 or words[0] not in keys:
            raise FigureError(f"{path}: unexpected line {' '.join(words)!r}")
        if words[0] in values:
            raise FigureError(f"{path}: {words[0]} given twice")
        try:
            values[words[0]] = float(words[1])
        except ValueError:
            raise FigureError(f"{path}: {words[0]} is not a number")
    missing = [key for key in keys if key not in values]
    if missing:
        raise FigureError(f"{path}: missing {', '.join(missing)}")
    for key in COUNT_KEYS:
        if key in values and (values[key] < 0 or values[key] != int(values[key])):
            raise FigureError(f"{path}: {key} is not a count")
    return lines[0][1], values


def library_volts(name):
    """Supply of a library named like sky130_fd_sc_hd__ff_100C_1v95."""
    match = re.search(r"_(\d+)v(\d+)$", name)
    if not match:
        raise FigureError(f"no supply in the library name {name}")
    return float(f"{match.group(1)}.{match.group(2)}")


def flow_figures(route_path, timing_paths, power_paths):
    if not timing_paths or not power_paths:
        raise FigureError("timing and power reports are both needed")
    route = read_route(route_path)
    violations = sum(route.values())
    setup, hold, sleep = [], [], []
    notes = []

    # take the worst slack over the timing corners
    for path in timing_paths:
        name, values = read_report(path, TIMING_KEYS)
        setup.append(values["setup_slack_ns"])
        hold.append(values["hold_slack_ns"])
        violations += int(values["max_slew_violations"] + values["max_capacitance_violations"])
        notes.append(f"{name}: setup slack {values['setup_slack_ns']:.3f} ns, "
                     f"hold slack {values['hold_slack_ns']:.3f} ns")

    # take the largest current asleep over the power corners
    for path in power_paths:
        name, values = read_report(path, POWER_KEYS)
        if values["sleep_power_w"] <= 0:
            raise FigureError(f"{path}: power asleep is not positive")
        current = values["sleep_power_w"] / library_volts(name) * 1e6
        sleep.append(current)
        notes.append(f"{name}: {values['sleep_power_w'] * 1e6:.3f} uW asleep, {current:.3f} uA")

    figures = {
        "violations": violations,
        "setup_slack_ns": min(setup),
        "hold_slack_ns": min(hold),
        "sleep_ua": max(sleep),
    }
    return figures, notes


def main(argv):
    parser = argparse.ArgumentParser(description="Figures of the sequencer's flow")
    parser.add_argument("--route", required=True, help="route metrics of the flow (JSON)")
    parser.add_argument("--timing", nargs="+", required=True, help="timing reports, one per corner")
    parser.add_argument("--power", nargs="+", required=True, help="power reports, one per corner")
    args = parser.parse_args(argv[1:])
    try:
        figures, notes = flow_figures(args.route, args.timing, args.power)
    except FigureError as error:
        print(f"flow figures: {error}", file=sys.stderr)
        return 1
    for note in notes:
        print(f"flow: {note}")
    print(f"violations = {figures['violations']}")
    print(f"setup_slack_ns = {figures['setup_slack_ns']:.4f}")
    print(f"hold_slack_ns = {figures['hold_slack_ns']:.4f}")
    print(f"sleep_ua = {figures['sleep_ua']:.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv))
