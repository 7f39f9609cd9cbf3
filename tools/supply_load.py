#!/usr/bin/env python3
"""Switching current of the routed sequencer as a seeded PWL current source, sized from the flow's power."""

import argparse
import math
import re
import sys
from pathlib import Path

import numpy as np

FIGURE = re.compile(r"^power_count_uw = (\S+)$")

# CLOCK OF THE BENCHES
PERIOD = 10e-9
FIRST_RISE = 2.05e-9                   # vclk's rising edge, mid-swing
HIGH_TIME = 5.0e-9

# PULSE SHAPE
# Flops and the tree switch on the rising edge; the tree and the flops' master latches again on the
# falling one. The report's split at typical is about two thirds against one third.
RISING_SHARE = 2.0 / 3.0
DELAY, PEAK, WIDTH = 0.05e-9, 0.25e-9, 0.6e-9
SPREAD = 0.5                           # each cycle's charge drawn from 1 +- SPREAD, uniform


class BadInput(Exception):
    pass


def read_power(path):
    """The count-mode power in uW that the flow report printed, exactly once."""
    try:
        text = Path(path).read_text()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None
    values = []
    for number, line in enumerate(text.splitlines(), 1):
        match = FIGURE.match(line.strip())
        if match:
            try:
                values.append(float(match.group(1)))
            except ValueError:
                raise BadInput(f"{path}:{number}: not a number in '{line.strip()}'") from None
    if len(values) != 1:
        raise BadInput(f"{path} gives power_count_uw {len(values)} times, not once")
    power = values[0]
    if not math.isfinite(power) or power <= 0:
        raise BadInput(f"{path}: power_count_uw = {power:g} is not a power")
    return power * 1e-6


def parse_windows(text):
    """'0.5u:3.9u,4.2u:7.6u' as pairs of seconds, each start before its end, in order."""
    scale = {"n": 1e-9, "u": 1e-6}
    windows = []
    for part in text.split(","):
        try:
            start, end = (float(word[:-1]) * scale[word[-1]] if word[-1] in scale else float(word)
                          for word in part.split(":"))
        except (ValueError, KeyError, IndexError):
            raise BadInput(f"window '{part}' is not START:END") from None
        if not 0 <= start < end or (windows and start < windows[-1][1]):
            raise BadInput(f"window '{part}' is empty, negative or out of order")
        windows.append((start, end))
    if not windows:
        raise BadInput("no window")
    return windows


def edges(windows):
    """Clock edges inside the windows, each with the share of its cycle's charge."""
    found = []
    for start, end in windows:
        first = math.ceil((start - FIRST_RISE) / PERIOD)
        last = math.floor((end - FIRST_RISE - HIGH_TIME) / PERIOD)
        for cycle in range(first, last + 1):
            rise = FIRST_RISE + cycle * PERIOD
            found.append((rise, RISING_SHARE))
            found.append((rise + HIGH_TIME, 1.0 - RISING_SHARE))
    return found


def waveform(power, vdd, windows, seed):
    """PWL points (time, current) of triangular pulses whose charges average power / (vdd f)."""
    charge = power / vdd * PERIOD
    found = edges(windows)
    cycles = len(found) // 2
    factors = 1.0 + SPREAD * (2.0 * np.random.default_rng(seed).random(cycles) - 1.0)
    points = [(0.0, 0.0)]
    for index, (edge, share) in enumerate(found):
        height = 2.0 * charge * share * factors[index // 2] / WIDTH
        start = edge + DELAY
        points += [(start, 0.0), (start + PEAK, height), (start + WIDTH, 0.0)]
    return points


def deck_line(points, name="isequencer", plus="vdd_pixel", minus="vss"):
    pairs = [f"{time:.5g} {current:.5g}" for time, current in points]
    lines = [f"{name} {plus} {minus} pwl("]
    for index in range(0, len(pairs), 6):
        lines.append("+ " + " ".join(pairs[index:index + 6]))
    lines.append("+ )")
    return "\n".join(lines) + "\n"


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("report", help="record of the flow with its power_count_uw line")
    parser.add_argument("--windows", required=True, help="START:END[,START:END] while the sequencer clock runs")
    parser.add_argument("--vdd", type=float, default=1.8, help="supply of the power report, V")
    parser.add_argument("--seed", type=int, default=1)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        power = read_power(args.report)
        windows = parse_windows(args.windows)
    except BadInput as error:
        print(f"supply_load: {error}", file=sys.stderr)
        return 1
    points = waveform(power, args.vdd, windows, args.seed)
    header = (f"* Made by tools/supply_load.py from {args.report}: {power * 1e6:.4g} uW at {args.vdd:g} V, "
              f"seed {args.seed}, windows {args.windows}\n")
    Path(args.output).write_text(header + deck_line(points))
    return 0


if __name__ == "__main__":
    sys.exit(main())
