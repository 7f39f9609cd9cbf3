#!/usr/bin/env python3
"""Figures of the routed sequencer from the flow's reports and the final timing sessions."""

import argparse
import math
import re
import sys

FIGURE = re.compile(r"^([a-z][a-z0-9_]*) = (\S+)$")
ROUTE_COUNT = re.compile(r"\[INFO DRT-0199\]\s+Number of violations = (\d+)\.")
UNCONSTRAINED_NS = 1e6  # OpenSTA reports 1e30 where no path is timed
TIMING_CORNERS = ("slow", "fast")


class BadInput(Exception):
    pass


def read_text(path):
    try:
        with open(path) as stream:
            return stream.read()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None


# SESSION FIGURES

def read_figures(path):
    """Every 'name = number' line of a session log, each name once."""
    figures = {}
    for number, line in enumerate(read_text(path).splitlines(), 1):
        match = FIGURE.match(line.strip())
        if not match:
            continue
        name, word = match.groups()
        try:
            value = float(word)
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not math.isfinite(value):
            raise BadInput(f"{path}:{number}: {name} is not finite")
        if name in figures:
            raise BadInput(f"{path}:{number}: {name} printed twice")
        figures[name] = value
    return figures


def source_line(path):
    """The line in which a session names the design, parasitics and Liberty that it read."""
    for line in read_text(path).splitlines():
        if line.startswith("read "):
            return line
    raise BadInput(f"{path} does not say what it read")


def take(figures, name, path):
    if name not in figures:
        raise BadInput(f"{path} has no {name}")
    return figures[name]


def slack(figures, name, path):
    value = take(figures, name, path)
    if abs(value) >= UNCONSTRAINED_NS:
        raise BadInput(f"{path}: {name} = {value:g}, so no path was timed")
    return value


def count(figures, name, path):
    value = take(figures, name, path)
    if value < 0 or value != int(value):
        raise BadInput(f"{path}: {name} = {value:g} is not a count")
    return int(value)


def worst(values):
    """The corner with the least slack, and that slack; the first listed wins a tie."""
    if not values:
        raise BadInput("no corner to compare")
    corner = min(values, key=lambda name: values[name])
    return corner, values[corner]


# ROUTING DRC

def count_drc_report(path):
    """Violations in the detailed router's report, three lines each."""
    violations = 0
    for number, line in enumerate(read_text(path).splitlines(), 1):
        text = line.strip()
        if not text:
            continue
        if text.startswith("violation type:"):
            violations += 1
        elif not (text.startswith("srcs:") or text.startswith("bbox =")) or not violations:
            raise BadInput(f"{path}:{number}: unexpected line '{text}'")
    return violations


def last_route_count(path):
    """The router's own count after its last pass."""
    counts = ROUTE_COUNT.findall(read_text(path))
    if not counts:
        raise BadInput(f"{path} has no violation count from the detailed router")
    return int(counts[-1])


# MAIN

def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--drc", required=True, help="the detailed router's DRC report")
    parser.add_argument("--route-log", required=True, help="the detailed routing step's log")
    parser.add_argument("--slow", required=True, help="final session at the slow corner")
    parser.add_argument("--fast", required=True, help="final session at the fast corner")
    parser.add_argument("--typical", required=True, help="final session for antennas and power")
    args = parser.parse_args(argv)

    try:
        route_violations = count_drc_report(args.drc)
        logged = last_route_count(args.route_log)
        if logged != route_violations:
            raise BadInput(f"{args.drc} lists {route_violations} violations, {args.route_log} counts {logged}")

        setup, hold, sources = {}, {}, []
        for corner in TIMING_CORNERS:
            path = getattr(args, corner)
            sources.append(source_line(path))
            figures = read_figures(path)
            setup[corner] = slack(figures, "setup_slack_ns", path)
            hold[corner] = slack(figures, "hold_slack_ns", path)

        sources.append(source_line(args.typical))
        typical = read_figures(args.typical)
        antennas = count(typical, "antenna_violations", args.typical)
        idle_power = take(typical, "power_idle_nw", args.typical)
        if idle_power <= 0:
            raise BadInput(f"{args.typical}: power_idle_nw = {idle_power:g} is not a power")
        count_power = take(typical, "power_count_uw", args.typical)
        if count_power <= 0:
            raise BadInput(f"{args.typical}: power_count_uw = {count_power:g} is not a power")
    except BadInput as error:
        print(f"flow_report: {error}", file=sys.stderr)
        return 1

    setup_corner, setup_worst = worst(setup)
    hold_corner, hold_worst = worst(hold)

    print(f"routing DRC from {args.drc}")
    for line in sources:
        print(line)
    print(f"worst setup at the {setup_corner} corner, worst hold at the {hold_corner} corner")
    for corner in TIMING_CORNERS:
        print(f"setup_slack_{corner}_ns = {setup[corner]:.4f}")
        print(f"hold_slack_{corner}_ns = {hold[corner]:.4f}")
    print(f"route_drc_violations = {route_violations}")
    print(f"antenna_violations = {antennas}")
    print(f"power_idle_nw = {idle_power:.4g}")
    print(f"power_count_uw = {count_power:.4g}")
    print(f"setup_slack_ns = {setup_worst:.4f}")
    print(f"hold_slack_ns = {hold_worst:.4f}")
    print(f"violations = {route_violations + antennas}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
