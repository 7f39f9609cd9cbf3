#!/usr/bin/env python3
"""Split chosen resistor instances of a netlist into equal series pieces, to vary how finely R2 is segmented."""

import argparse
import re
import sys


class BadNetlist(Exception):
    pass


def joined_lines(text):
    """Netlist lines with their + continuations folded in."""
    lines = []
    for line in text.splitlines():
        if line.startswith("+") and lines:
            lines[-1] += " " + line[1:].strip()
        else:
            lines.append(line)
    return lines


def split_instance(line, pieces):
    """One kit resistor line (X name plus minus body model L=... ...) as `pieces` lines in series."""
    words = line.split()
    if len(words) < 6 or not words[0].upper().startswith("X"):
        raise BadNetlist(f"not a three-terminal resistor instance: {line}")
    name, plus, minus, body, model = words[:5]
    rest = words[5:]
    lengths = [n for n, word in enumerate(rest) if word.upper().startswith("L=")]
    if len(lengths) != 1:
        raise BadNetlist(f"{name} needs exactly one L=")
    try:
        length = float(rest[lengths[0]][2:])
    except ValueError:
        raise BadNetlist(f"{name}: L is not a plain number") from None
    nodes = [plus] + [f"{name}_piece{n}" for n in range(1, pieces)] + [minus]
    result = []
    for n in range(pieces):
        values = list(rest)
        values[lengths[0]] = f"L={length / pieces:.6g}"
        result.append(" ".join([f"{name}_{n}", nodes[n], nodes[n + 1], body, model, *values]))
    return result


def split(text, pattern, pieces):
    if pieces < 1:
        raise BadNetlist("pieces must be 1 or more")
    chosen = re.compile(pattern, re.I)
    lines, found = [], 0
    for line in joined_lines(text):
        first = line.split()[0] if line.split() else ""
        if chosen.fullmatch(first):
            lines += split_instance(line, pieces)
            found += 1
        else:
            lines.append(line)
    if not found:
        raise BadNetlist(f"no instance matches {pattern}")
    return "\n".join(lines) + "\n", found


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("netlist")
    parser.add_argument("--pattern", required=True, help="instance names to split, as a regular expression")
    parser.add_argument("--pieces", type=int, default=2)
    parser.add_argument("--output", required=True)
    args = parser.parse_args(argv)
    try:
        with open(args.netlist) as stream:
            text, found = split(stream.read(), args.pattern, args.pieces)
    except (OSError, BadNetlist) as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    with open(args.output, "w") as stream:
        stream.write(f"* Made by tools/split_resistors.py from {args.netlist}: {found} instances in {args.pieces} pieces each\n")
        stream.write(text)
    return 0


if __name__ == "__main__":
    sys.exit(main())
