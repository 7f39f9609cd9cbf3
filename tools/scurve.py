"""50% point and width of the model's S-curves, against the ENC that sized the noise."""

import argparse
import math
import re
import sys
from pathlib import Path


class BadInput(Exception):
    pass


def read_run(text):
    """Figures printed as 'name = value' ahead of the sections; under '== points', 'threshold code hits pulses'
    lines; under '== threshold scan', 'code offset hits pulses' lines, offset being the charge less the threshold
    in electrons."""
    figures = {}
    points = {}
    scan = []
    section = None
    for line in text.splitlines():
        if line.startswith("== "):
            section = line[3:]
            continue
        if not line.strip():
            continue
        if section not in ("points", "threshold scan"):
            match = re.match(r"^(\w+) = (\S+)$", line)
            if match:
                try:
                    figures[match.group(1)] = float(match.group(2))
                except ValueError:
                    raise BadInput(f"figure line: {line!r}") from None
            continue
        fields = line.split()
        if len(fields) != 4 or not all(re.fullmatch(r"-?\d+", field) for field in fields):
            raise BadInput(f"S-curve line: {line!r}")
        first, second, hits, pulses = (int(field) for field in fields)
        if pulses <= 0 or not 0 <= hits <= pulses:
            raise BadInput(f"S-curve line: {line!r}")
        if section == "points":
            points.setdefault(first, []).append((second, hits, pulses))
        else:
            scan.append((second, hits, pulses))
    for name in ("enc_e", "dac_e_per_code"):
        if name not in figures:
            raise BadInput(f"no {name} figure")
    if not points:
        raise BadInput("no S-curve points")
    return figures, points, scan


def hit_probability(code, centre, width):
    return 0.5 * (1.0 + math.erf((code - centre) / (width * math.sqrt(2.0))))


def fit(points):
    """Maximum-likelihood error function through (code, hits, pulses): centre and width in codes."""
    codes = sorted({code for code, _, _ in points})
    if len(codes) != len(points):
        raise BadInput("a code appears twice")
    fractions = [hits / pulses for _, hits, pulses in points]
    if not min(fractions) < 0.5 < max(fractions):
        raise BadInput("the points do not cross 50%")

    def log_likelihood(centre, width):
        total = 0.0
        for code, hits, pulses in points:
            probability = min(max(hit_probability(code, centre, width), 1e-12), 1.0 - 1e-12)
            total += hits * math.log(probability) + (pulses - hits) * math.log(1.0 - probability)
        return total

    # Coarse grid, then two finer ones around the best point
    best = None
    centre_span = (codes[0], codes[-1])
    width_span = (0.02, float(codes[-1] - codes[0]))
    for _ in range(3):
        centres = [centre_span[0] + (centre_span[1] - centre_span[0]) * index / 80 for index in range(81)]
        widths = [width_span[0] * (width_span[1] / width_span[0]) ** (index / 60) for index in range(61)]
        for centre in centres:
            for width in widths:
                value = log_likelihood(centre, width)
                if best is None or value > best[0]:
                    best = (value, centre, width)
        _, centre, width = best
        step = (centre_span[1] - centre_span[0]) / 80
        centre_span = (centre - 2 * step, centre + 2 * step)
        ratio = (width_span[1] / width_span[0]) ** (2 / 60)
        width_span = (width / ratio, width * ratio)
    return best[1], best[2]


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("file", help="output of the S-curve testbench")
    arguments = parser.parse_args(argv)
    try:
        figures, points, scan = read_run(Path(arguments.file).read_text())
        print("== fits")
        print("threshold_e centre_code centre_e width_codes width_e width_over_enc")
        for threshold in sorted(points):
            centre, width = fit(points[threshold])
            centre_e = figures.get("dac_offset_e", 0.0) + centre * figures["dac_e_per_code"]
            width_e = width * figures["dac_e_per_code"]
            print(f"{threshold} {centre:.3f} {centre_e:.0f} {width:.3f} {width_e:.1f} {width_e / figures['enc_e']:.3f}")
        if scan:
            centre, width = fit(scan)
            print("== threshold scan fit")
            print(f"centre_offset_e = {centre:.1f}")
            print(f"width_e = {width:.1f}")
            print(f"enc_e = {figures['enc_e']:.1f}")
            print(f"width_over_enc = {width / figures['enc_e']:.3f}")
    except (BadInput, OSError) as error:
        print(f"scurve: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
