#!/usr/bin/env python3
"""Parameters of the channel model from block runs at one corner, and the model against the transistors."""

import argparse
import os
import re
import resource
import shutil
import subprocess
import sys
import time
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
import modelmeas  # noqa: E402
from modelmeas import BadInput  # noqa: E402

ROOT = Path(__file__).resolve().parents[1]
DECKS = ROOT / "bench" / "model"
STEP_NS = 0.5                          # model and fit grid

# TIMING OF THE DECKS
SMALL_HIT, LARGE_HIT = 0.5e-6, 2.0e-6
SMALL_CHARGE, LARGE_CHARGE = 1000, 20000
INJECTION_RISE = 5.0e-6
SEQUENCER_STEP = 3.3e-6                # 330 cycles at 100 MHz
DAC_CODES = [0, 4, 8, 16, 32, 48, 63]
DAC_PERIOD, DAC_RISE, DAC_HIGH = 2.5e-6, 0.5e-6, 0.5e-6
PEAK_HIT = 300e-9
PEAK_CHARGE = 10000
THRESHOLD_CHARGE = 5000               # the locked bisection
CHECK_CHARGE = 2000                    # a second bisection, away from the comparator's fit points
FIT_CHARGES = (1000, 12000)            # thresholds at which the comparator's gain and offset are fitted
TRIP_FIRST_EDGE, CLOCK_PERIOD = 2.05e-9, 10e-9
TRIP_RISING, TRIP_FALLING = (52e-9, 502e-9), (502e-9, 902e-9)
TRIP_PULSES = [1003.25e-9 + 500e-9 * index for index in range(12)]
TRIP_STEP = 1e-3                       # overdrive from one pulse to the next, from -4 steps


class BenchFailure(Exception):
    pass


# DECKS

def expand(path, seen=()):
    """A deck's lines with every .include inlined, relative to the including file, and $ROOT named."""
    path = Path(path).resolve()
    if path in seen:
        raise BenchFailure(f"{path} includes itself")
    try:
        text = path.read_text()
    except OSError as error:
        raise BenchFailure(f"cannot read {path}: {error.strerror}") from None
    lines = []
    for line in text.splitlines():
        match = re.match(r"\s*\.include\s+(\S+)\s*$", line, re.IGNORECASE)
        if match:
            lines += expand(path.parent / match.group(1).strip("'\""), seen + (path,))
        else:
            lines.append(line.replace("$ROOT", str(ROOT)))
    return lines


def check_kit_cells(lines, netlist):
    """The kit's standard cells that the lines instantiate must come in the netlist, which holds them as extracted
    from the kit's own layout; the kit's transistor netlists carry no junctions or wiring."""
    names = sorted(set(re.findall(r"\b(sky130_fd_sc_hd__\w+)", "\n".join(lines))))
    if not names:
        return
    try:
        text = Path(netlist).read_text()
    except OSError as error:
        raise BenchFailure(f"cannot read {netlist}: {error.strerror}") from None
    missing = [name for name in names if not re.search(rf"^\.subckt {name}\s", text, re.MULTILINE | re.IGNORECASE)]
    if missing:
        raise BenchFailure(f"not in {netlist}: {', '.join(missing)}; list them in the bench's cells")


def local_cosim(lines, folder):
    """The lines with each co-simulated program copied into the folder and named from there. ngspice's sky130
    compatibility mode lowers the case of sim_args, so a path with capitals would not be found."""
    result = []
    for line in lines:
        match = re.search(r'sim_args=\["([^"]+)"\]', line)
        if match and not match.group(1).startswith("./"):
            source = Path(match.group(1))
            if not source.is_file():
                raise BenchFailure(f"missing {source}; run make rtl")
            shutil.copyfile(source, Path(folder) / source.name.lower())
            line = line.replace(match.group(1), f"./{source.name.lower()}")
        result.append(line)
    return result


def write_deck(run, name, parameters=None, label=None):
    """The deck bench/model/NAME.sp for this corner: the corner's header and cells after its title line, and later
    .param lines for what this run sets. Under a label, the deck and the data file
    that it writes take the label's name, so that two runs of one deck can share the folder."""
    lines = local_cosim(expand(DECKS / f"{name}.sp"), run["dir"])
    if label:
        lines = [line.replace(f"{name}.dat", f"{label}.dat") for line in lines]
    body = lines[1:]
    control = next((n for n, line in enumerate(body) if line.strip().lower() == ".control"), len(body))
    overrides = [f".param {key}={value:.9g}" for key, value in (parameters or {}).items()]
    check_kit_cells(body, run["netlist"])
    deck = ([lines[0], f".include {run['header']}", f".include {run['netlist']}"]
            + body[:control] + overrides + body[control:])
    path = run["dir"] / f"{label or name}.sp"
    path.write_text("\n".join(deck) + "\n")
    return path


# RUNNING

def child_cpu():
    usage = resource.getrusage(resource.RUSAGE_CHILDREN)
    return usage.ru_utime + usage.ru_stime


def execute(run, label, command, log):
    """Run a tool in the run folder with its output in a log, and count its CPU time under label."""
    before = child_cpu()
    with open(run["dir"] / log, "w") as stream:
        try:
            finished = subprocess.run(command, cwd=run["dir"], stdout=stream, stderr=subprocess.STDOUT)
        except OSError as error:
            raise BenchFailure(f"{label}: cannot start {command[0]}: {error.strerror}") from None
    run["cpu"][label] = run["cpu"].get(label, 0.0) + child_cpu() - before
    text = (run["dir"] / log).read_text(errors="replace")
    if finished.returncode != 0:
        raise BenchFailure(f"{label}: {command[0]} exited with {finished.returncode}, see {log}")
    return text


def check_log(name, text):
    for line in text.splitlines():
        if (re.match(r"\s*error\b", line, re.IGNORECASE) or "Transient op" in line
                or re.search(r"aborted|timestep too small", line, re.IGNORECASE)):
            raise BenchFailure(f"{name}: '{line.strip()}' in {name}.log")


def spice(run, name, parameters=None, outputs=(), label=None):
    """Simulate one deck. An error line, an aborted analysis, a transient fallback for the operating point or a
    missing output fails it."""
    deck = write_deck(run, name, parameters, label)
    label = label or name
    for output in outputs:
        (run["dir"] / output).unlink(missing_ok=True)
    check_log(label, execute(run, label, ["ngspice", "-b", str(deck)], f"{label}.log"))
    for output in outputs:
        if not (run["dir"] / output).is_file():
            raise BenchFailure(f"{label}: ngspice wrote no {output}")


def start_spice(run, name, parameters=None, outputs=(), label=None):
    """Start one deck in the background, so that the block runs can share its wall time."""
    deck = write_deck(run, name, parameters, label)
    name = label or name
    for output in outputs:
        (run["dir"] / output).unlink(missing_ok=True)
    log = open(run["dir"] / f"{name}.log", "w")
    try:
        process = subprocess.Popen(["ngspice", "-b", str(deck)], cwd=run["dir"], stdout=log, stderr=subprocess.STDOUT)
    except OSError as error:
        raise BenchFailure(f"{name}: cannot start ngspice: {error.strerror}") from None
    finally:
        log.close()
    return {"name": name, "process": process, "outputs": outputs}


def finish_spice(run, started):
    """Wait for a deck from start_spice, count its CPU time and check it as spice() does."""
    name = started["name"]
    _, status, usage = os.wait4(started["process"].pid, 0)
    started["process"].returncode = os.waitstatus_to_exitcode(status)
    run["cpu"][name] = run["cpu"].get(name, 0.0) + usage.ru_utime + usage.ru_stime
    if started["process"].returncode != 0:
        raise BenchFailure(f"{name}: ngspice exited with {started['process'].returncode}, see {name}.log")
    check_log(name, (run["dir"] / f"{name}.log").read_text(errors="replace"))
    for output in started["outputs"]:
        if not (run["dir"] / output).is_file():
            raise BenchFailure(f"{name}: ngspice wrote no {output}")


def model(run, label, arguments):
    """Run the compiled model testbench with plusargs and return what it printed."""
    plusargs = [f"+{key}={value:.9g}" if isinstance(value, float) else f"+{key}={value}"
                for key, value in arguments.items()]
    return execute(run, label, ["vvp", "-n", "model_tb.vvp"] + plusargs, f"{label}.log")


def compile_model(run):
    sources = [ROOT / "model" / "channel_model.sv", ROOT / "rtl" / "test_sequencer.sv", DECKS / "model_tb.sv"]
    execute(run, "model_compile", ["iverilog", "-g2012", "-o", "model_tb.vvp"] + [str(s) for s in sources],
            "model_compile.log")


# BLOCK RUNS

def frontend_parameters(run):
    """Charge amplifier and shaper from the frontend deck, SHOUT's baseline against VBL, and the return after
    an injection at code 63."""
    spice(run, "frontend", outputs=["frontend.dat"])
    times, out, shout, vbl, node_in = modelmeas.trace(run["dir"] / "frontend.dat", 5)
    figures = {"baseline_mv": 1e3 * (modelmeas.level_before(times, shout, SMALL_HIT)
                                     - modelmeas.level_before(times, vbl, SMALL_HIT))}
    run["in_level"] = modelmeas.level_before(times, node_in, SMALL_HIT)

    # Pulses on the fit grid, from 20 ns before each hit
    step = STEP_NS * 1e-9
    pulses = {}
    for hit, charge in ((SMALL_HIT, SMALL_CHARGE), (LARGE_HIT, LARGE_CHARGE)):
        grid, out_grid = modelmeas.uniform(times, out, hit - 20e-9, hit + 1.4e-6, step)
        _, shout_grid = modelmeas.uniform(times, shout, hit - 20e-9, hit + 1.4e-6, step)
        pulses[charge] = (grid - hit, out_grid - modelmeas.level_before(times, out, hit),
                          shout_grid - modelmeas.level_before(times, shout, hit))

    # Return of the pair
    moments, out_small, shout_small = pulses[SMALL_CHARGE]
    tau = modelmeas.small_signal_tau(moments, -out_small)
    moments_large, out_large, _ = pulses[LARGE_CHARGE]
    rate = modelmeas.return_rate(moments_large, -out_large, tau)
    vlin = rate * tau
    figures["out_rise_ns"] = 1e9 * modelmeas.rise_time(moments, -out_small)
    figures["out_step_uv_per_e"] = 1e6 * np.max(-out_small) / SMALL_CHARGE
    figures["return_tau_ns"] = 1e9 * tau

    # Shaper, then the charge amplifier as the shaper sees it
    # Both fits cover four peaking times from 20 ns before the hit: the pulse and the start of its undershoot.
    peaking = modelmeas.pulse_peak(moments, shout_small, 0.0, 300e-9)[1]
    window = moments <= 4 * peaking
    shaper = modelmeas.shaper_fit([(pulse[1][window], pulse[2][window]) for pulse in pulses.values()], STEP_NS)
    after = window & (moments >= 0)
    csa = modelmeas.csa_fit([(charge, pulse[1][after]) for charge, pulse in pulses.items()], shaper, rate, vlin,
                            STEP_NS)
    figures.update({
        "csa_gain_uv_per_e": csa["gain_uv_per_e"],
        "csa_rise_ns": csa["rise_ns"],
        "ik_na": modelmeas.ik_from_rate(rate, csa["gain_uv_per_e"]),
        "vlin_mv": 1e3 * vlin,
        "shaper_gain": shaper["gain"],
        "tau_diff_ns": shaper["tau_diff_ns"],
        "tau_int_ns": shaper["tau_int_ns"],
        "shaper_lag_ns": shaper["lag_ns"],
        "shaper_fit_rms_pct": 100 * shaper["rms_error"],
        "csa_fit_rms_pct": 100 * csa["rms_error"],
        "peaking_1ke_ns": 1e9 * peaking,
    })

    # Return after code 63, against the sequencer's step
    next_step = INJECTION_RISE + SEQUENCER_STEP
    figures["settle_code63_us"] = 1e6 * modelmeas.settling(times, [out, shout], INJECTION_RISE, 5e-3)
    figures["next_step_out_mv"] = 1e3 * modelmeas.deviation_at(times, out, INJECTION_RISE, next_step)
    figures["next_step_shout_mv"] = 1e3 * modelmeas.deviation_at(times, shout, INJECTION_RISE, next_step)
    return figures


def dac_parameters(run):
    """Charge per code and offset of the injection DAC from a line through a few codes, and its release ramp."""
    spice(run, "injection_dac", {"vhold": run["in_level"]}, outputs=["injection_dac.dat"])
    times, integral = modelmeas.trace(run["dir"] / "injection_dac.dat", 2)
    charge = integral * 1e-12 / modelmeas.ELECTRON
    rises = [index * DAC_PERIOD + DAC_RISE for index in range(len(DAC_CODES))]
    charges = modelmeas.injected_charges(times, charge, rises)
    slope, offset = modelmeas.line_fit(DAC_CODES, charges)
    release = modelmeas.release_time(times, charge, rises[-1] + DAC_HIGH, charges[-1])
    return {"dac_e_per_code": slope, "dac_offset_e": offset, "release_ns": 1e9 * release,
            "dac_code63_e": charges[-1]}


def comparator_trip(run, label, threshold, peaking):
    """The discriminator against VTH at one threshold, in mV: its trip point on slow ramps, and the overdrive at
    which shaped pulses of the channel's peaking time start to hit. The second holds the preamplifier's lag and
    the kickback onto SHOUT that a pulse meets."""
    spice(run, "discriminator", {"level": threshold, "tp": peaking}, outputs=[f"{label}.dat"], label=label)
    times, shout, vth, hit = modelmeas.trace(run["dir"] / f"{label}.dat", 4)
    static = modelmeas.trip_offset(times, shout, vth, hit, run["vdd"], TRIP_FIRST_EDGE, CLOCK_PERIOD,
                                   TRIP_RISING, TRIP_FALLING)
    overdrives = [TRIP_STEP * (index - 4) for index in range(len(TRIP_PULSES))]
    pulsed = modelmeas.pulse_trip(times, hit, run["vdd"], TRIP_PULSES, overdrives, 300e-9)
    return 1e3 * static, 1e3 * pulsed


def comparator_parameters(run, thresholds, peaking):
    """The model's comparator as a gain and an offset on VTH, through the pulse overdrives at two thresholds."""
    figures, levels, overdrives = {}, [], []
    for charge, threshold in thresholds.items():
        tag = f"{charge // 1000}ke"
        static, pulsed = comparator_trip(run, f"discriminator_{tag}", threshold, peaking)
        figures[f"trip_static_{tag}_mv"] = static
        figures[f"pulse_overdrive_{tag}_mv"] = pulsed
        levels.append(threshold)
        overdrives.append(1e-3 * pulsed)
    gain, offset = modelmeas.threshold_line(levels, overdrives)
    figures.update({"threshold_gain": gain, "offset_mv": 1e3 * offset})
    return figures


# MODEL AND TRANSISTORS

MODEL_PARAMETERS = ["csa_gain_uv_per_e", "csa_rise_ns", "ik_na", "vlin_mv", "shaper_gain", "tau_diff_ns",
                    "tau_int_ns", "baseline_mv", "threshold_gain", "offset_mv", "dac_e_per_code", "dac_offset_e",
                    "release_ns"]


def model_peak(run, parameters):
    arguments = {key: parameters[key] for key in MODEL_PARAMETERS if key in parameters}
    arguments.update({"tb_run": "peak", "tb_charge_e": float(PEAK_CHARGE), "tb_hit_at_ns": PEAK_HIT * 1e9})
    (run["dir"] / "model_peak.dat").unlink(missing_ok=True)
    model(run, "model_peak", arguments)
    times, _, shout = modelmeas.trace(run["dir"] / "model_peak.dat", 3)
    return modelmeas.pulse_peak(times * 1e-9, shout, PEAK_HIT, 500e-9)[0]


def transistor_peak(run):
    spice(run, "peak", {"charge": float(PEAK_CHARGE)}, outputs=["peak.dat"])
    times, _, shout = modelmeas.trace(run["dir"] / "peak.dat", 3)
    return modelmeas.pulse_peak(times, shout, PEAK_HIT, 500e-9)[0]


def model_code(run, parameters, threshold, label):
    arguments = {key: parameters[key] for key in MODEL_PARAMETERS}
    arguments.update({"tb_run": "bisect", "tb_threshold_v": threshold})
    return modelmeas.model_bisection(model(run, label, arguments))


def transistor_code(run, bisection, model_length):
    finish_spice(run, bisection)
    rows = np.array(modelmeas.read_columns(run["dir"] / f"{bisection['name']}.dat", 10))
    code, nohit = modelmeas.bisection_code(list(rows[-1]), run["vdd"])
    busy, done = (modelmeas.first_rise(rows[:, 0], rows[:, column], 0.5 * run["vdd"]) for column in (1, 2))
    modelmeas.same_sequence(done - busy, model_length, CLOCK_PERIOD)
    return code, nohit, done - busy


# MAIN

def environment():
    missing = [name for name in ("SIGNOFF_DIR", "SIGNOFF_HEADER", "SIGNOFF_NETLIST", "SIGNOFF_VDD")
               if not os.environ.get(name)]
    if missing:
        raise BenchFailure(f"not set: {', '.join(missing)}; run this bench through signoff")
    run = {"dir": Path(os.environ["SIGNOFF_DIR"]), "header": Path(os.environ["SIGNOFF_HEADER"]),
           "netlist": Path(os.environ["SIGNOFF_NETLIST"]), "cpu": {}}
    try:
        run["vdd"] = float(os.environ["SIGNOFF_VDD"])
    except ValueError:
        raise BenchFailure("SIGNOFF_VDD is not a number") from None
    for key in ("header", "netlist"):
        if not run[key].is_file():
            raise BenchFailure(f"missing {run[key]}")
    run["dir"].mkdir(parents=True, exist_ok=True)
    return run


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("--parameters-only", action="store_true",
                        help="block runs and the model's parameters, without the comparison with the channel")
    parser.add_argument("--return-only", action="store_true",
                        help="the frontend run alone: the charge amplifier's and the return's parameters")
    arguments = parser.parse_args(argv)
    started = time.time()
    bisections = {}
    try:
        run = environment()
        if arguments.return_only:
            for name, value in frontend_parameters(run).items():
                print(f"{name} = {value:.6g}")
            return 0
        compile_model(run)

        # Thresholds from the transistors' own peak per electron, so that the two bisections on transistors, the
        # longest runs, can start at once and share their wall time with the block runs.
        peak_transistors = transistor_peak(run)
        per_electron = peak_transistors / PEAK_CHARGE
        threshold = THRESHOLD_CHARGE * per_electron
        check_threshold = CHECK_CHARGE * per_electron
        if not arguments.parameters_only:
            for label, level in (("bisection", threshold), ("bisection_2ke", check_threshold)):
                bisections[label] = start_spice(run, "bisection", {"threshold": level}, outputs=[f"{label}.dat"],
                                                label=label)

        parameters = frontend_parameters(run)
        parameters.update(dac_parameters(run))
        parameters.update({"threshold_gain": 1.0, "offset_mv": 0.0})
        peak_model = model_peak(run, parameters)
        parameters.update(comparator_parameters(run, {charge: charge * per_electron for charge in FIT_CHARGES},
                                                1e-9 * parameters["peaking_1ke_ns"]))

        if arguments.parameters_only:
            for name, value in parameters.items():
                print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
            print(f"threshold_mv = {1e3 * threshold:.6g}")
            print(f"model_peak_mv = {1e3 * peak_model:.6g}")
            print(f"transistor_peak_mv = {1e3 * peak_transistors:.6g}")
            return 0

        codes = {}
        for label, level in (("bisection", threshold), ("bisection_2ke", check_threshold)):
            code_model, nohit_model, length_model = model_code(run, parameters, level, f"model_{label}")
            code_transistors, nohit_transistors, length_transistors = transistor_code(run, bisections[label],
                                                                                      length_model)
            if nohit_model or nohit_transistors:
                raise BenchFailure(f"NOHIT is set (model {int(nohit_model)}, transistors {int(nohit_transistors)}) "
                                   f"at a threshold of {1e3 * level:.1f} mV")
            codes[label] = (code_model, code_transistors, length_transistors)
    except (BenchFailure, BadInput) as error:
        for started_run in bisections.values():
            if started_run["process"].returncode is None:
                started_run["process"].kill()
                started_run["process"].wait()
        print(f"model bench failed: {error}", file=sys.stderr)
        return 1

    figures = dict(parameters)
    figures.update({
        "threshold_mv": 1e3 * threshold,
        "threshold_2ke_mv": 1e3 * check_threshold,
        "model_peak_mv": 1e3 * peak_model,
        "transistor_peak_mv": 1e3 * peak_transistors,
        "peak_error_pct": modelmeas.peak_error_pct(peak_model, peak_transistors),
    })
    for label, suffix in (("bisection", ""), ("bisection_2ke", "_2ke")):
        code_model, code_transistors, length_transistors = codes[label]
        figures.update({
            f"model_code{suffix}": code_model,
            f"transistor_code{suffix}": code_transistors,
            f"code_error{suffix}": abs(code_transistors - code_model),
            f"sequence{suffix}_us": 1e6 * length_transistors,
        })
    figures.update({f"cpu_{label}_s": seconds for label, seconds in run["cpu"].items()})
    figures["wall_s"] = time.time() - started
    for name, value in figures.items():
        print(f"{name} = {value:.6g}" if isinstance(value, float) else f"{name} = {value}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
