"""Datasheet curves from the recorded runs. Every PNG that this script writes says that it made it."""

import argparse
import re
import sys
from pathlib import Path

sys.path.insert(0, str(Path(__file__).resolve().parent))
import scurve  # noqa: E402

CORNERS = ("typical", "slow", "fast", "slow_cold")
SUFFIXES = {"f": 1e-15, "p": 1e-12, "n": 1e-9, "u": 1e-6, "m": 1e-3, "k": 1e3, "meg": 1e6}
FIGURE_LINE = re.compile(r"^(\w+) (\w+)((?: \w+=\S+)*): (\w+=.*)$")
STAMP = "Made by tools/datasheet_plots.py from {}"


class BadInput(Exception):
    pass


# READERS
def spice_number(text):
    match = re.fullmatch(r"([-+]?\d*\.?\d+(?:[eE][-+]?\d+)?)(meg|[fpnumk])?", text.strip().lower())
    if not match:
        raise BadInput(f"not a number: {text!r}")
    return float(match.group(1)) * SUFFIXES.get(match.group(2), 1.0)


def bench_figures(text, bench):
    """Lines of `signoff sim` for one bench: (corner, conditions, figures) for each run."""
    runs = []
    for line in text.splitlines():
        match = FIGURE_LINE.match(line)
        if not match or match.group(1) != bench:
            continue
        conditions = {}
        for pair in match.group(3).split():
            key, value = pair.split("=", 1)
            conditions[key] = spice_number(value)
        figures = {}
        for pair in match.group(4).split(", "):
            key, _, value = pair.partition("=")
            figures[key] = spice_number(value) if ".." not in value else value
        runs.append((match.group(2), conditions, figures))
    if not runs:
        raise BadInput(f"no figures of bench {bench}")
    return runs


def wrdata_columns(path, count):
    """ngspice wrdata with wr_singlescale: time and then count traces."""
    rows = []
    for number, line in enumerate(Path(path).read_text().splitlines(), 1):
        fields = line.split()
        if not fields:
            continue
        if len(fields) != count + 1:
            raise BadInput(f"{path}:{number}: expected {count + 1} columns")
        try:
            rows.append([float(field) for field in fields])
        except ValueError as error:
            raise BadInput(f"{path}:{number}: {error}") from None
    if len(rows) < 2:
        raise BadInput(f"{path}: no data")
    return [list(column) for column in zip(*rows)]


def overload_trace(path, hit_time=1e-6):
    """ngspice wrdata of OUT and SHOUT around a hit at hit_time: time after the hit in us and SHOUT against its
    mean over the 0.5 us before the hit, in mV."""
    times, _, shout = wrdata_columns(path, 2)
    quiet = [value for time, value in zip(times, shout) if hit_time - 0.5e-6 <= time < hit_time]
    if not quiet:
        raise BadInput(f"{path}: no samples before the hit")
    baseline = sum(quiet) / len(quiet)
    return [(time - hit_time) * 1e6 for time in times], [(value - baseline) * 1e3 for value in shout]


def charge_tables(text):
    """Blocks headed '== charge by code, CORNER' with code and charge lines."""
    tables = {}
    corner = None
    for line in text.splitlines():
        match = re.match(r"^== charge by code, (\w+)$", line)
        if match:
            corner = match.group(1)
            tables[corner] = []
            continue
        if corner is None:
            continue
        fields = line.split()
        if len(fields) == 2 and re.fullmatch(r"\d+", fields[0]):
            tables[corner].append((int(fields[0]), float(fields[1])))
        else:
            corner = None
    for name, rows in tables.items():
        if [code for code, _ in rows] != list(range(64)):
            raise BadInput(f"charge table of {name} does not hold codes 0 to 63 in order")
    if not tables:
        raise BadInput("no charge table")
    return tables


def budget_shares(text):
    """share_pct_DEVICE = value lines after each 'noise_budget CORNER:' line."""
    shares = {}
    corner = None
    for line in text.splitlines():
        match = re.match(r"^noise_budget (\w+): ", line)
        if match:
            corner = match.group(1)
            shares[corner] = {}
            continue
        match = re.match(r"^share_pct_(\w+) = (\S+)$", line)
        if match and corner is not None:
            shares[corner][match.group(1)] = float(match.group(2))
    if not shares or not all(shares.values()):
        raise BadInput("no noise shares")
    return shares


def supply_sweeps(text):
    """Blocks headed '== supply sweep, CORNER', a column header, then frequency and three gains in dB."""
    sweeps = {}
    corner = None
    for number, line in enumerate(text.splitlines(), 1):
        match = re.match(r"^== supply sweep, (\w+)$", line)
        if match:
            corner = match.group(1)
            sweeps[corner] = []
            continue
        if corner is None:
            continue
        fields = line.split()
        if fields == ["frequency_hz", "shout_db", "vbl_db", "vfb_db"]:
            continue
        if len(fields) != 4:
            corner = None
            continue
        try:
            sweeps[corner].append(tuple(float(field) for field in fields))
        except ValueError:
            raise BadInput(f"line {number}: not a sweep point: {line!r}") from None
    if not sweeps:
        raise BadInput("no supply sweep")
    for name, rows in sweeps.items():
        frequencies = [row[0] for row in rows]
        if len(rows) < 2 or any(b <= a for a, b in zip(frequencies, frequencies[1:])):
            raise BadInput(f"supply sweep of {name} is too short or not in rising frequency")
    return sweeps


# PLOTS
def stamp(figure, source):
    figure.text(0.01, 0.005, STAMP.format(source), fontsize=6, color="0.4")


def plot_pulses(plt, build, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True, sharey=True)
    windows = [(1e-6, "1 ke"), (4e-6, "5 ke"), (7e-6, "20 ke"), (11e-6, "20 ke, then 5 ke 0.4 us later")]
    for axis, corner in zip(axes.flat, CORNERS):
        path = build / "pulses" / corner / "spec" / "pulses" / corner / "pulses.dat"
        times, _, shout = wrdata_columns(path, 2)
        start = next(index for index, time in enumerate(times) if time >= 0.5e-6)
        baseline = sum(shout[start:start + 200]) / 200
        for hit_time, label in windows:
            xs, ys = [], []
            for time, value in zip(times, shout):
                if hit_time - 0.2e-6 <= time <= hit_time + 3e-6:
                    xs.append((time - hit_time) * 1e6)
                    ys.append((value - baseline) * 1e3)
            axis.plot(xs, ys, label=label, linewidth=1)
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time after the hit (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("SHOUT - baseline (mV)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("Shaper output, extracted core (make pulses)", fontsize=10)
    stamp(figure, "runs of make pulses")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out / "shaper_pulses.png", dpi=80)


def plot_overload(plt, build, out):
    figure, axes = plt.subplots(2, 2, figsize=(8, 5.5), sharex=True, sharey=True)
    for axis, corner in zip(axes.flat, CORNERS):
        folder = build / "overload" / corner / "spec" / "overload_record" / corner
        for name, label in (("overload_both.dat", "100 ke, then 5 ke 2 us later"), ("overload_alone.dat", "100 ke alone")):
            times, values = overload_trace(folder / name)
            axis.plot(times, values, label=label, linewidth=1)
        axis.set_ylim(-150, 150)
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3)
    for axis in axes[1]:
        axis.set_xlabel("time after the 100 ke hit (us)")
    for axis in axes[:, 0]:
        axis.set_ylabel("SHOUT - baseline (mV)")
    axes[0, 0].legend(fontsize=7)
    figure.suptitle("Recovery from 100 ke, extracted core (make overload)", fontsize=10)
    stamp(figure, "runs of make overload")
    figure.tight_layout(rect=(0, 0.02, 1, 1))
    figure.savefig(out / "overload.png", dpi=80)


def plot_enc(plt, runs_folder, out):
    runs = bench_figures((runs_folder / "enc_cdet" / "result.txt").read_text(), "noise")
    figure, axis = plt.subplots(figsize=(5, 3.5))
    for corner in ("typical", "slow"):
        points = sorted((conditions["cdet"] * 1e15, figures["enc_e"])
                        for name, conditions, figures in runs if name == corner and "cdet" in conditions)
        if len(points) < 2:
            raise BadInput(f"enc_cdet: too few points at {corner}")
        axis.plot(*zip(*points), marker="o", label=corner)
    axis.axhline(200, color="k", linestyle="--", linewidth=0.8, label="limit at 30 fF")
    axis.set_xlabel("detector capacitance (fF)")
    axis.set_ylabel("ENC (e rms, estimate)")
    axis.grid(alpha=0.3)
    axis.legend(fontsize=8)
    axis.set_title("ENC against detector capacitance (make enc-cdet)", fontsize=9)
    stamp(figure, "runs/enc_cdet/result.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "enc_cdet.png", dpi=80)


def plot_budget(plt, runs_folder, out):
    shares = budget_shares((runs_folder / "noise_budget" / "result.txt").read_text())
    devices = sorted(shares["typical"], key=shares["typical"].get)
    figure, axis = plt.subplots(figsize=(5.5, 3.8))
    positions = range(len(devices))
    for offset, corner in ((-0.2, "typical"), (0.2, "slow")):
        axis.barh([position + offset for position in positions],
                  [shares.get(corner, {}).get(device, 0.0) for device in devices], height=0.4, label=corner)
    axis.set_yticks(list(positions))
    axis.set_yticklabels([device.replace("_", ".") for device in devices], fontsize=7)
    axis.set_xlabel("share of output noise power (%)")
    axis.legend(fontsize=8)
    axis.set_title("Noise budget by device, schematics (make noise-budget)", fontsize=9)
    stamp(figure, "runs/noise_budget/result.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "noise_budget.png", dpi=80)


def plot_dac(plt, runs_folder, out):
    tables = charge_tables((runs_folder / "dac" / "result.txt").read_text())
    figure, (top, bottom) = plt.subplots(2, 1, figsize=(5.5, 5), sharex=True)
    for corner, rows in tables.items():
        codes = [code for code, _ in rows]
        charges = [charge for _, charge in rows]
        top.plot(codes, [charge / 1e3 for charge in charges], label=corner, linewidth=1)
        bottom.plot(codes[1:], [b - a for a, b in zip(charges, charges[1:])], label=corner, linewidth=1)
    top.set_ylabel("injected charge (ke)")
    bottom.set_ylabel("step (e)")
    bottom.set_xlabel("DAC code")
    for axis in (top, bottom):
        axis.grid(alpha=0.3)
    top.legend(fontsize=7)
    top.set_title("Injection DAC, nominal devices (make dac-codes)", fontsize=9)
    stamp(figure, "runs/dac/result.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "dac_codes.png", dpi=80)


def plot_scurve(plt, runs_folder, out):
    _, runs, scan = scurve.read_run((runs_folder / "scurve" / "result.txt").read_text())
    if not scan:
        raise BadInput("runs/scurve/result.txt holds no threshold scan")
    points = {threshold: [(code, hits / pulses) for code, hits, pulses in rows] for threshold, rows in runs.items()}
    scan = [(offset, hits / pulses) for offset, hits, pulses in scan]
    figure, (left, right) = plt.subplots(1, 2, figsize=(8, 3.5))
    for threshold in sorted(points):
        codes, fractions = zip(*sorted(points[threshold]))
        left.plot(codes, fractions, marker=".", label=f"threshold {threshold / 1e3:g} ke")
    left.set_xlabel("DAC code")
    left.set_ylabel("hit fraction")
    left.legend(fontsize=7)
    left.set_title("Against DAC code", fontsize=9)
    offsets, fractions = zip(*sorted(scan))
    right.plot(offsets, fractions, marker=".")
    right.set_xlabel("charge less threshold (e)")
    right.set_title("Against threshold, one code near 5 ke", fontsize=9)
    for axis in (left, right):
        axis.grid(alpha=0.3)
    figure.suptitle("S-curves on the model with noise, typical (make scurve)", fontsize=10)
    stamp(figure, "runs/scurve/result.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "scurve.png", dpi=80)


def plot_psrr(plt, runs_folder, out):
    sweeps = supply_sweeps((runs_folder / "psrr_band" / "result.txt").read_text())
    figure, axes = plt.subplots(1, len(sweeps), figsize=(4 * len(sweeps), 3.5), sharey=True, squeeze=False)
    for axis, (corner, rows) in zip(axes[0], sweeps.items()):
        hz, shout, vbl, vfb = zip(*rows)
        for trace, label in ((shout, "SHOUT"), (vbl, "VBL"), (vfb, "VFB")):
            axis.semilogx(hz, [-gain for gain in trace], label=label, linewidth=1)
        axis.axhline(30, color="k", linestyle="--", linewidth=0.8, label="limit, SHOUT")
        axis.set_xlabel("ripple frequency (Hz)")
        axis.set_title(corner, fontsize=9)
        axis.grid(alpha=0.3, which="both")
    axes[0][0].set_ylabel("supply rejection (dB)")
    axes[0][0].legend(fontsize=7)
    figure.suptitle("Supply rejection, extracted core (make psrr-band)", fontsize=10)
    stamp(figure, "runs/psrr_band/result.txt")
    figure.tight_layout(rect=(0, 0.03, 1, 1))
    figure.savefig(out / "psrr_band.png", dpi=80)


PLOTS = {
    "pulses": (plot_pulses, "build"),
    "overload": (plot_overload, "build"),
    "enc": (plot_enc, "runs"),
    "budget": (plot_budget, "runs"),
    "dac": (plot_dac, "runs"),
    "scurve": (plot_scurve, "runs"),
    "psrr_band": (plot_psrr, "runs"),
}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--build", default="build", help="folder holding the waveforms of make pulses")
    parser.add_argument("--runs", default="runs", help="folder of the recorded runs")
    parser.add_argument("--out", default="doc/plots")
    parser.add_argument("--only", choices=sorted(PLOTS), action="append", help="draw these curves alone")
    arguments = parser.parse_args(argv)

    import matplotlib
    matplotlib.use("Agg")
    import matplotlib.pyplot as plt

    out = Path(arguments.out)
    out.mkdir(parents=True, exist_ok=True)
    folders = {"build": Path(arguments.build), "runs": Path(arguments.runs)}
    try:
        for name in arguments.only or PLOTS:
            plot, folder = PLOTS[name]
            plot(plt, folders[folder], out)
    except (BadInput, scurve.BadInput, OSError, StopIteration) as error:
        print(f"datasheet_plots: {error}", file=sys.stderr)
        return 1
    return 0


if __name__ == "__main__":
    sys.exit(main())
