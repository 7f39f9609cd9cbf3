#!/usr/bin/env python3
"""Measurements of the readout channel that ngspice's own measures cannot make."""

import argparse
import math
import sys

ELECTRON = 1.602176634e-19


class BadInput(Exception):
    pass


# READING

def read_columns(path, columns):
    """Rows of `columns` floats from a whitespace-separated file. Anything else is an error."""
    rows = []
    try:
        with open(path) as stream:
            lines = stream.read().splitlines()
    except OSError as error:
        raise BadInput(f"cannot read {path}: {error.strerror}") from None
    for number, line in enumerate(lines, 1):
        words = line.split()
        if not words:
            continue
        if len(words) != columns:
            raise BadInput(f"{path}:{number}: expected {columns} numbers, found {len(words)}")
        try:
            values = [float(word) for word in words]
        except ValueError:
            raise BadInput(f"{path}:{number}: not a number in '{line.strip()}'") from None
        if not all(map(math.isfinite, values)):
            raise BadInput(f"{path}:{number}: value is not finite")
        rows.append(values)
    if not rows:
        raise BadInput(f"{path} holds no data")
    return rows


# FITS

def line_fit(xs, ys):
    """Least-squares slope and intercept."""
    if len(xs) != len(ys) or len(xs) < 2:
        raise BadInput("a line fit needs two or more points")
    count = len(xs)
    mean_x = sum(xs) / count
    mean_y = sum(ys) / count
    spread = sum((x - mean_x) ** 2 for x in xs)
    if spread == 0:
        raise BadInput("a line fit needs two different abscissae")
    slope = sum((x - mean_x) * (y - mean_y) for x, y in zip(xs, ys)) / spread
    return slope, mean_y - slope * mean_x


def worst_deviation(xs, ys):
    """The largest deviation from the fitted line, with its sign, and the fit."""
    slope, intercept = line_fit(xs, ys)
    deviations = [y - (slope * x + intercept) for x, y in zip(xs, ys)]
    worst = max(deviations, key=abs)
    return worst, slope, intercept


def nonlinearity_pct(xs, ys):
    """Largest deviation from the fitted line over the fitted value at the largest abscissa, in percent."""
    worst, slope, intercept = worst_deviation(xs, ys)
    top = slope * max(xs) + intercept
    if top == 0:
        raise BadInput("the fitted line is zero at full scale")
    return 100 * abs(worst) / abs(top)


def smallest_step(ys):
    """The smallest difference between neighbours, with its sign (a fall is negative)."""
    if len(ys) < 2:
        raise BadInput("a step needs two points")
    return min(b - a for a, b in zip(ys, ys[1:]))


# PULSES

def peak(times, values, baseline=0.0):
    """Height above the baseline and time of the largest sample, refined by a parabola through its neighbours."""
    if len(times) != len(values) or len(times) < 3:
        raise BadInput("a peak needs three or more samples")
    index = max(range(len(values)), key=lambda n: values[n])
    if index in (0, len(values) - 1):
        raise BadInput("the largest sample is at the edge of the record, so the pulse was cut off")
    (t0, t1, t2), (v0, v1, v2) = times[index - 1:index + 2], values[index - 1:index + 2]
    # Parabola on unequal steps
    denominator = (t0 - t1) * (t0 - t2) * (t1 - t2)
    a = (t2 * (v1 - v0) + t1 * (v0 - v2) + t0 * (v2 - v1)) / denominator
    b = (t2 * t2 * (v0 - v1) + t1 * t1 * (v2 - v0) + t0 * t0 * (v1 - v2)) / denominator
    if a >= 0:
        return v1 - baseline, t1
    top_time = -b / (2 * a)
    top_time = min(max(top_time, t0), t2)
    c = v1 - a * t1 * t1 - b * t1
    return a * top_time * top_time + b * top_time + c - baseline, top_time


def last_excursion(times, errors, band):
    """The last time at which any error lies outside +/- band, or None when none does."""
    outside = [time for time, error in zip(times, errors) if abs(error) > band]
    return outside[-1] if outside else None


def settle_time(times, traces, references, band, start, tail=0.1):
    """Time from start until every trace stays within band of its reference. The record must end settled
    for its last share `tail`, or the settling is not shown."""
    if not times or any(len(trace) != len(times) for trace in traces + references):
        raise BadInput("traces and times differ in length")
    last = None
    for trace, reference in zip(traces, references):
        errors = [value - base for value, base in zip(trace, reference)]
        found = last_excursion(times, errors, band)
        if found is not None:
            last = found if last is None else max(last, found)
    if last is not None and last > times[-1] - tail * (times[-1] - start):
        raise BadInput(f"still outside {band * 1e3:g} mV at {last:.4g} s, near the end of the record")
    return max(0.0, (last if last is not None else start) - start)


def overshoot_pct(times, values, step_time):
    """Overshoot of a step response: peak beyond the final value over the step, in percent. The final value
    is the mean of the last tenth, the initial value the mean of the tenth before the step."""
    before = [value for time, value in zip(times, values) if step_time - 0.1 * (times[-1] - step_time) <= time < step_time]
    after = [value for time, value in zip(times, values) if time >= step_time]
    final = [value for time, value in zip(times, values) if time >= times[-1] - 0.1 * (times[-1] - step_time)]
    if not before or not after or not final:
        raise BadInput("the record does not reach both sides of the step")
    initial, settled = sum(before) / len(before), sum(final) / len(final)
    step = settled - initial
    if step == 0:
        raise BadInput("the response did not move")
    extreme = max(after) if step > 0 else min(after)
    return 100 * (extreme - settled) / step, initial, settled


# NOISE

def integrated_rms(frequencies, densities):
    """RMS from a one-sided spectral density in V/sqrt(Hz), trapezoids on the squared density."""
    if len(frequencies) != len(densities) or len(frequencies) < 2:
        raise BadInput("a noise integral needs two or more points")
    if any(b <= a for a, b in zip(frequencies, frequencies[1:])):
        raise BadInput("noise frequencies must rise")
    if any(density < 0 for density in densities):
        raise BadInput("a noise density is negative")
    power = sum((f1 - f0) * (d0 * d0 + d1 * d1) / 2
                for f0, f1, d0, d1 in zip(frequencies, frequencies[1:], densities, densities[1:]))
    return math.sqrt(power)


def crrc_shot_enc(current, peaking_time):
    """ENC in electrons of a white parallel current noise 2qI through a CR-RC shaper of the given peaking time.
    ENC^2 q^2 = 2qI tp e^2/8, the parallel noise term of a first-order CR-RC shaper."""
    if current <= 0 or peaking_time <= 0:
        raise BadInput("shot noise needs a positive current and peaking time")
    return math.sqrt(2 * ELECTRON * current * peaking_time * math.e ** 2 / 8) / ELECTRON


def enc_electrons(noise_rms_volts, volts_per_electron):
    """Equivalent noise charge from the output noise and the peak gain."""
    if volts_per_electron <= 0:
        raise BadInput("the gain must be positive to refer noise to the input")
    if noise_rms_volts < 0:
        raise BadInput("output noise is negative")
    return noise_rms_volts / volts_per_electron


def noise_budget(lines):
    """Shares of the output noise power by device, from ngspice's integrated noise listing
    ('onoise_total... = value' lines, one per source and per noise kind). Returns the total and a list of
    (device, share) pairs, largest first. The shares must add up to the total, or a source was counted twice."""
    total = None
    devices = {}
    for line in lines:
        if not line.startswith("onoise_total"):
            continue
        name, equals, value = line.partition("=")
        if not equals:
            raise BadInput(f"unparsed line '{line.strip()}'")
        try:
            value = float(value)
        except ValueError:
            raise BadInput(f"not a number in '{line.strip()}'") from None
        name = name.strip()[len("onoise_total"):].lstrip("._")
        if not name:
            total = value
            continue
        if name.endswith(("_thermal", "_1overf")):
            continue
        parts = name.split(".")
        if parts[0] == "m":
            if not parts[-1].startswith("msky130"):
                continue
            device = ".".join(parts[1:-1])
        elif parts[0] == "r" and len(parts) > 2:
            device = ".".join(parts[1:-2])
        else:
            device = name
        devices[device] = devices.get(device, 0.0) + value * value
    if total is None or total <= 0:
        raise BadInput("no total output noise in the listing")
    power = sum(devices.values())
    if abs(power - total * total) > 0.01 * total * total:
        raise BadInput(f"the sources add up to {math.sqrt(power):.4g} V, not the total {total:.4g} V")
    shares = sorted(((device, part / (total * total)) for device, part in devices.items()), key=lambda pair: -pair[1])
    return total, shares


def listed_shares(shares, top, devices=()):
    """The first `top` of the (device, share) pairs, then each device named in `devices` (without the channel's
    own prefix) that is not among them. A named device missing from the listing is an error."""
    listed = list(shares[:top])
    for wanted in devices:
        found = [pair for pair in shares if pair[0].removeprefix("xchannel.") == wanted]
        if not found:
            raise BadInput(f"no noise source of device {wanted}")
        if found[0] not in listed:
            listed.append(found[0])
    return listed


# FIGURES

def linearity_figures(path):
    """charge (e) and peak (V) pairs: gain in mV/ke and nonlinearity in percent."""
    rows = read_columns(path, 2)
    charges = [row[0] for row in rows]
    peaks = [row[1] for row in rows]
    if len(set(charges)) < 3:
        raise BadInput(f"{path}: a linearity fit needs three or more charges")
    slope, _ = line_fit(charges, peaks)
    return {"gain_mv_per_ke": slope * 1e6, "inl_pct": nonlinearity_pct(charges, peaks)}


def injection_figures(path, codes=64):
    """code and charge (e) pairs: nonlinearity in percent of full scale."""
    rows = read_columns(path, 2)
    found = [int(row[0]) for row in rows]
    if found != list(range(codes)) or any(row[0] != int(row[0]) for row in rows):
        raise BadInput(f"{path}: expected codes 0 to {codes - 1} in order")
    charges = [row[1] for row in rows]
    return {"inl_pct_fs": nonlinearity_pct(found, charges)}


def noise_figures(path, volts_per_electron):
    """frequency (Hz) and density (V/sqrt(Hz)) pairs: ENC in electrons."""
    rows = read_columns(path, 2)
    noise = integrated_rms([row[0] for row in rows], [row[1] for row in rows])
    return {"noise_uv": noise * 1e6, "enc_e": enc_electrons(noise, volts_per_electron)}


def shot_figures(path, volts_per_electron, peaking_path):
    """The leakage's own integrated noise at the output (V) and its current (A), against the CR-RC value at the
    measured peaking time (ns)."""
    rows = read_columns(path, 2)
    peaking = read_columns(peaking_path, 1)
    if len(rows) != 1 or len(peaking) != 1:
        raise BadInput(f"{path}, {peaking_path}: expected one line each")
    noise, current = rows[0]
    measured = enc_electrons(noise, volts_per_electron)
    expected = crrc_shot_enc(current, peaking[0][0] * 1e-9)
    return {"shot_e": measured, "shot_crrc_e": expected, "shot_ratio": measured / expected}


def recovery_figures(path, hit_time, band=5e-3):
    """time, OUT, SHOUT: return time after the hit in us, both outputs back within band of their values before it."""
    rows = read_columns(path, 3)
    times = [row[0] for row in rows]
    quiet = [row for row in rows if hit_time - 100e-9 <= row[0] < hit_time]
    if not quiet:
        raise BadInput(f"{path}: no samples before the hit")
    references = [[sum(row[column] for row in quiet) / len(quiet)] * len(rows) for column in (1, 2)]
    traces = [[row[column] for row in rows] for column in (1, 2)]
    return {"return_us": settle_time(times, traces, references, band, hit_time) * 1e6}


def startup_figures(path, band=5e-3, offset=20e-3):
    """time, OUT and SHOUT ramped, OUT and SHOUT of the copy at its operating point, VFB of that copy."""
    rows = read_columns(path, 6)
    times = [row[0] for row in rows]
    settled_out, vfb = rows[0][2], rows[0][5]
    if abs(settled_out - vfb) > offset:
        raise BadInput(f"{path}: OUT at the operating point is {1e3 * (settled_out - vfb):.1f} mV from VFB, so the reference is not a working channel")
    traces = [[row[1] for row in rows], [row[3] for row in rows]]
    references = [[row[2] for row in rows], [row[4] for row in rows]]
    return {"settle_us": settle_time(times, traces, references, band, times[0]) * 1e6,
            "out_minus_vfb_mv": 1e3 * (settled_out - vfb)}


def interpolate(table, x):
    """Linear interpolation in a table of (x, y) pairs whose x rise strictly. Outside the table is an error."""
    xs = [row[0] for row in table]
    if any(b <= a for a, b in zip(xs, xs[1:])):
        raise BadInput("the table's abscissae must rise")
    if not xs[0] <= x <= xs[-1]:
        raise BadInput(f"{x:.6g} lies outside the table, {xs[0]:.6g} to {xs[-1]:.6g}")
    for (x0, y0), (x1, y1) in zip(table, table[1:]):
        if x <= x1:
            return y0 + (y1 - y0) * (x - x0) / (x1 - x0)


def compensation_figures(path, dc_path, step_time, band=5e-3):
    """Overshoot of the compensation current after a leakage step, from nets alone.
    dc_path: leakage (A) and node C (V) from a DC sweep, where the loop sinks exactly the leakage.
    path: time, OUT and node C from the transient. Node C is read back through the DC table as the leakage
    that MKc is sinking at that instant, so the compensation current is known without probing the device."""
    sweep = read_columns(dc_path, 2)
    table = [(row[1], row[0]) for row in sweep]
    if any(b[0] <= a[0] for a, b in zip(table, table[1:])):
        raise BadInput(f"{dc_path}: node C must rise with the leakage")
    rows = read_columns(path, 3)
    times = [row[0] for row in rows]
    currents = [interpolate(table, row[2]) for row in rows]
    overshoot, initial, settled = overshoot_pct(times, currents, step_time)
    out_before = [row[1] for row in rows if row[0] < step_time][-1]
    if abs(rows[-1][1] - out_before) > band:
        raise BadInput(f"{path}: OUT ends {1e3 * (rows[-1][1] - out_before):.1f} mV from where it started, so the loop did not settle")
    if settled <= initial:
        raise BadInput(f"{path}: the compensation current moved the wrong way")
    return {"overshoot_pct": overshoot, "mkc_step_na": 1e9 * (settled - initial)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    commands = parser.add_subparsers(dest="command", required=True)
    commands.add_parser("linearity").add_argument("file")
    commands.add_parser("injection").add_argument("file")
    commands.add_parser("recovery").add_argument("file")
    commands.add_parser("startup").add_argument("file")
    compensation = commands.add_parser("compensation")
    compensation.add_argument("file")
    compensation.add_argument("--dc-file", required=True, help="leakage and node C from a DC sweep")
    compensation.add_argument("--step", type=float, required=True, help="time of the leakage step in s")
    budget = commands.add_parser("budget")
    budget.add_argument("file")
    budget.add_argument("--gain-file", required=True, help="file holding the peak gain in V per electron")
    budget.add_argument("--top", type=int, default=12, help="number of devices listed")
    budget.add_argument("--device", action="append", default=[], help="a device listed whatever its share, as xshaper.xmpha")
    noise = commands.add_parser("noise")
    noise.add_argument("file")
    noise.add_argument("--gain-file", required=True, help="file holding the peak gain in V per electron")
    noise.add_argument("--shot-file", help="file holding the leakage's integrated output noise in V and its current in A")
    noise.add_argument("--peaking-file", help="file holding the peaking time in ns, needed with --shot-file")
    args = parser.parse_args(argv)
    try:
        if args.command == "linearity":
            figures = linearity_figures(args.file)
        elif args.command == "injection":
            figures = injection_figures(args.file)
        elif args.command == "recovery":
            figures = recovery_figures(args.file, hit_time=1e-6)
        elif args.command == "startup":
            figures = startup_figures(args.file)
        elif args.command == "budget":
            try:
                with open(args.file) as stream:
                    listing = stream.read().splitlines()
            except OSError as error:
                raise BadInput(f"cannot read {args.file}: {error.strerror}") from None
            gain = read_columns(args.gain_file, 1)
            total, shares = noise_budget(listing)
            print(f"enc_e = {enc_electrons(total, gain[0][0]):.6g}")
            for device, share in listed_shares(shares, args.top, args.device):
                label = device.removeprefix("xchannel.").replace(".", "_")
                print(f"share_pct_{label} = {100 * share:.3g}")
            return 0
        elif args.command == "compensation":
            figures = compensation_figures(args.file, args.dc_file, args.step)
        else:
            gain = read_columns(args.gain_file, 1)
            if len(gain) != 1:
                raise BadInput(f"{args.gain_file}: expected one gain")
            figures = noise_figures(args.file, gain[0][0])
            if args.shot_file:
                if not args.peaking_file:
                    raise BadInput("--shot-file needs --peaking-file")
                figures.update(shot_figures(args.shot_file, gain[0][0], args.peaking_file))
    except BadInput as error:
        print(f"error: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
