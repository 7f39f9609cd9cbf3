"""Parameters of the real-number channel model from block runs, and the figures that compare it with transistors."""

import math
import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent))
from chanmeas import ELECTRON, BadInput, line_fit, peak, read_columns, settle_time  # noqa: E402


# TRACES

def trace(path, columns):
    """Columns of a wrdata file as arrays: times first. Times must rise."""
    rows = np.array(read_columns(path, columns))
    times = rows[:, 0]
    if len(times) < 3 or np.any(np.diff(times) <= 0):
        raise BadInput(f"{path}: times must rise over three or more samples")
    return [rows[:, column] for column in range(columns)]


def uniform(times, values, start, stop, step):
    """Samples on an even grid from start to stop, by linear interpolation. The record must cover the grid."""
    if stop <= start or step <= 0:
        raise BadInput("an even grid needs stop after start and a positive step")
    if start < times[0] or stop > times[-1]:
        raise BadInput(f"the record ({times[0]:.4g} to {times[-1]:.4g} s) does not cover {start:.4g} to {stop:.4g} s")
    grid = start + step * np.arange(int(round((stop - start) / step)) + 1)
    return grid, np.interp(grid, times, values)


def level_before(times, values, event, span=100e-9):
    """Mean of the samples within span before the event."""
    window = (times >= event - span) & (times < event)
    if not np.any(window):
        raise BadInput(f"no samples in the {span * 1e9:g} ns before {event:.4g} s")
    return float(np.mean(values[window]))


# MODEL EQUATIONS
# These repeat the update of channel_model step by step, so a fit finds the values that the model itself needs.

def csa_response(charge_e, gain_uv_per_e, rise_ns, ik_na, vlin_mv, step_ns, steps):
    """OUT from its baseline after a charge that lands at sample 0, with the Krummenacher return."""
    a_q = gain_uv_per_e * 1e-6 / ELECTRON
    u_rise = 1 - math.exp(-step_ns / rise_ns)
    dt = step_ns * 1e-9
    charge = charge_e * ELECTRON
    integrator = 0.0
    out = np.zeros(steps)
    for n in range(1, steps):
        charge -= ik_na * 1e-9 * math.tanh(a_q * charge / (vlin_mv * 1e-3)) * dt
        integrator += (-a_q * charge - integrator) * u_rise
        out[n] = integrator
    return out


def lag_response(inputs, tau_ns, step_ns):
    """First-order lag on an even grid, starting at the first input."""
    u = 1 - math.exp(-step_ns / tau_ns)
    level = inputs[0]
    outputs = np.zeros(len(inputs))
    for n, value in enumerate(inputs):
        level += (value - level) * u
        outputs[n] = level
    return outputs


def crrc_response(inputs, gain, tau_diff_ns, tau_int_ns, step_ns):
    """Inverting CR-RC shaper on an even grid, from its input's baseline to its own."""
    u_diff = 1 - math.exp(-step_ns / tau_diff_ns)
    u_int = 1 - math.exp(-step_ns / tau_int_ns)
    lag = inputs[0]
    shaped = 0.0
    outputs = np.zeros(len(inputs))
    for n, value in enumerate(inputs):
        lag += (value - lag) * u_diff
        shaped += (-gain * (value - lag) - shaped) * u_int
        outputs[n] = shaped
    return outputs


# FITS

def simplex(cost, start, scale, iterations=400, tolerance=1e-9):
    """Nelder-Mead minimum of cost over len(start) variables."""
    points = [np.array(start, float)]
    for axis in range(len(start)):
        point = np.array(start, float)
        point[axis] += scale[axis]
        points.append(point)
    values = [cost(point) for point in points]
    for _ in range(iterations):
        order = np.argsort(values)
        points = [points[n] for n in order]
        values = [values[n] for n in order]
        if abs(values[-1] - values[0]) <= tolerance * (abs(values[0]) + tolerance):
            break
        centre = np.mean(points[:-1], axis=0)
        reflected = centre + (centre - points[-1])
        reflected_value = cost(reflected)
        if reflected_value < values[0]:
            expanded = centre + 2 * (centre - points[-1])
            expanded_value = cost(expanded)
            points[-1], values[-1] = (expanded, expanded_value) if expanded_value < reflected_value else (reflected, reflected_value)
        elif reflected_value < values[-2]:
            points[-1], values[-1] = reflected, reflected_value
        else:
            contracted = centre + 0.5 * (points[-1] - centre)
            contracted_value = cost(contracted)
            if contracted_value < values[-1]:
                points[-1], values[-1] = contracted, contracted_value
            else:
                points = [points[0] + 0.5 * (point - points[0]) for point in points]
                values = [values[0]] + [cost(point) for point in points[1:]]
    best = int(np.argmin(values))
    return points[best], values[best]


def shaper_fit(pulses, step_ns, start=(45.0, 45.0, 3.0)):
    """The model's inverting CR-RC with one lag ahead of it, fitted to SHOUT from OUT.
    pulses: (OUT, SHOUT) pairs from their baselines on one even grid, each starting before its hit. Each pulse
    is weighted by its own height, so small and large charges count alike. The gain is solved exactly for each
    set of time constants.
    The response depends only on the three poles and on gain times tau_diff, so the largest pole is taken as
    tau_diff, the next as tau_int and the smallest as the lag, which is the amplifier's own bandwidth."""
    if not pulses:
        raise BadInput("a shaper fit needs at least one pulse")
    weights = []
    for out, shout in pulses:
        if len(out) != len(shout) or len(out) < 10:
            raise BadInput("OUT and SHOUT of a pulse differ in length or are too short")
        height = float(np.max(shout))
        if height <= 0 or np.min(out) >= 0:
            raise BadInput("a pulse must fall at OUT and rise at SHOUT")
        weights.append(1 / height ** 2)

    def solve(logs):
        tau_diff, tau_int, tau_lag = np.exp(logs)
        shaped = [crrc_response(lag_response(out, tau_lag, step_ns), 1.0, tau_diff, tau_int, step_ns)
                  for out, _ in pulses]
        numerator = sum(w * np.dot(f, shout) for w, f, (_, shout) in zip(weights, shaped, pulses))
        denominator = sum(w * np.dot(f, f) for w, f in zip(weights, shaped))
        gain = numerator / denominator
        residual = sum(w * np.sum((gain * f - shout) ** 2) for w, f, (_, shout) in zip(weights, shaped, pulses))
        return gain, residual

    logs, _ = simplex(lambda logs: solve(logs)[1], np.log(start), [0.3, -0.3, 0.5])
    gain, residual = solve(logs)
    poles = sorted(np.exp(logs), reverse=True)
    gain *= np.exp(logs[0]) / poles[0]
    samples = sum(len(out) for out, _ in pulses)
    return {"gain": float(gain), "tau_diff_ns": float(poles[0]), "tau_int_ns": float(poles[1]),
            "lag_ns": float(poles[2]), "rms_error": math.sqrt(residual / samples)}


def csa_fit(pulses, shaper, rate_v_per_s, vlin_v, step_ns, start=(12.0, 5.0)):
    """Charge gain and rise of the model's CSA, fitted to OUT as the shaper sees it.
    pulses: (charge in electrons, OUT from its baseline with the hit at sample 0) on one even grid. Both the
    model's OUT and the block's OUT pass through the fitted shaper before they are compared, because the block's
    OUT carries the loading of R1 and C1 as a short dip that the model leaves out, and the shaper averages it
    exactly as the fit should. The block's OUT also passes the amplifier's lag, which the model's rise then holds.
    The return keeps its measured rate in V/s, so IK follows from the fitted gain."""
    if not pulses:
        raise BadInput("a CSA fit needs at least one pulse")
    references = []
    for charge, out in pulses:
        if charge <= 0 or len(out) < 10 or np.min(out) >= 0:
            raise BadInput("a CSA pulse needs a positive charge and a falling OUT")
        shaped = crrc_response(lag_response(out, shaper["lag_ns"], step_ns), shaper["gain"],
                               shaper["tau_diff_ns"], shaper["tau_int_ns"], step_ns)
        references.append(shaped)

    def residual(values):
        gain, rise = values[0], math.exp(values[1])
        if gain <= 0:
            return math.inf
        ik_na = ik_from_rate(rate_v_per_s, gain)
        total = 0.0
        for (charge, out), reference in zip(pulses, references):
            model = csa_response(charge, gain, rise, ik_na, vlin_v * 1e3, step_ns, len(out))
            shaped = crrc_response(model, shaper["gain"], shaper["tau_diff_ns"], shaper["tau_int_ns"], step_ns)
            total += np.sum((shaped - reference) ** 2) / np.max(reference) ** 2
        return total

    values, total = simplex(residual, [start[0], math.log(start[1])], [0.5, 0.3])
    return {"gain_uv_per_e": float(values[0]), "rise_ns": float(math.exp(values[1])),
            "rms_error": math.sqrt(total / sum(len(out) for _, out in pulses))}


def ik_from_rate(rate_v_per_s, gain_uv_per_e):
    """Return current in nA from the slope of OUT's large-signal return and the charge gain."""
    return rate_v_per_s / (gain_uv_per_e * 1e-6 / ELECTRON) * 1e9


# RETURN

def first_run(mask):
    """First and one-past-last index of the first run of true values."""
    indices = np.flatnonzero(mask)
    if len(indices) == 0:
        raise BadInput("no samples in the range asked for")
    first = indices[0]
    ends = np.flatnonzero(~mask[first:])
    return first, first + (ends[0] if len(ends) else len(mask) - first)


def return_span(excursion, high, low, part):
    """First and one-past-last index of the return after the extreme while it falls from high to low times it.
    excursion is positive toward the pulse; part names the span in the error."""
    top = int(np.argmax(excursion))
    height = excursion[top]
    if height <= 0:
        raise BadInput("the return has no positive excursion")
    after = np.zeros(len(excursion), bool)
    after[top:] = True
    first, last = first_run(after & (excursion < high * height) & (excursion > low * height))
    if last - first < 10:
        raise BadInput(f"too few samples on the {part} part of the return")
    return first, last


def small_signal_tau(times, excursion, high=0.6, low=0.15):
    """Time constant of an exponential return: a line through log(excursion) while it falls from high to low
    times its extreme. excursion is positive toward the pulse."""
    first, last = return_span(excursion, high, low, "exponential")
    slope, _ = line_fit(list(times[first:last]), list(np.log(excursion[first:last])))
    if slope >= 0:
        raise BadInput("the small-signal return does not decay")
    return -1 / slope


def return_rate(times, excursion, tau, high=0.8, low=0.4):
    """Large-signal return rate S in V/s of dV/dt = S tanh(V / (S tau)), the model's return with a linear
    range of S tau, from the part of a large pulse between high and low times its extreme."""
    first, last = return_span(excursion, high, low, "large-signal")
    slope = -np.gradient(excursion, times)[first:last]
    level = excursion[first:last]
    rate = float(np.median(slope))
    if rate <= 0:
        raise BadInput("the large-signal return does not fall")
    for _ in range(50):
        updated = float(np.median(slope / np.tanh(level / (rate * tau))))
        if abs(updated - rate) <= 1e-9 * rate:
            break
        rate = updated
    else:
        raise BadInput("the return rate did not converge")
    return rate


def rise_time(times, excursion, low=0.1, high=0.9):
    """Time from low to high times the first extreme of a pulse, by interpolation."""
    top = int(np.argmax(excursion))
    height = excursion[top]
    if height <= 0 or top == 0:
        raise BadInput("the pulse has no rising edge")
    crossings = []
    for share in (low, high):
        index = int(np.flatnonzero(excursion[:top + 1] >= share * height)[0])
        if index == 0:
            raise BadInput("the pulse starts above its low threshold")
        t0, t1 = times[index - 1], times[index]
        v0, v1 = excursion[index - 1], excursion[index]
        crossings.append(t0 + (share * height - v0) * (t1 - t0) / (v1 - v0))
    return crossings[1] - crossings[0]


# INJECTION DAC

def injected_charges(times, charge, rises, before=5e-9, after=450e-9):
    """Charge that entered the held node across each INJ rise, from the integrated holding current."""
    return [float(np.interp(rise + after, times, charge) - np.interp(rise - before, times, charge)) for rise in rises]


def release_time(times, charge, fall, injected, low=0.1, high=0.9):
    """Length of the return ramp after INJ falls, as a constant current would make it: the time from low to
    high of the returned charge over high - low."""
    if injected <= 0:
        raise BadInput("the release needs a positive injected charge")
    start = np.interp(fall, times, charge)
    after = times >= fall
    returned = (start - charge[after]) / injected
    moments = times[after]
    if np.max(returned) < high:
        raise BadInput(f"only {100 * np.max(returned):.0f}% of the charge came back")
    crossings = []
    for share in (low, high):
        index = int(np.flatnonzero(returned >= share)[0])
        if index == 0:
            crossings.append(moments[0])
            continue
        t0, t1 = moments[index - 1], moments[index]
        v0, v1 = returned[index - 1], returned[index]
        crossings.append(t0 + (share - v0) * (t1 - t0) / (v1 - v0))
    return (crossings[1] - crossings[0]) / (high - low)


# DISCRIMINATOR

def trip_offset(times, shout, vth, hit, vdd, first_edge, period, rising, falling):
    """Trip point of a clocked comparator as SHOUT - VTH: the mean of a rising ramp's first hit and a falling
    ramp's first miss, each read at the clock edge that decided it. rising and falling are the (start, stop)
    times of the two ramps."""
    difference = shout - vth
    level = 0.5 * vdd
    edges = []
    for (start, stop), upward in ((rising, True), (falling, False)):
        window = (times >= start) & (times < stop)
        if np.count_nonzero(window) < 2:
            raise BadInput("the record does not cover both ramps")
        state = hit[window] > level
        moments = times[window]
        if state[0] == upward:
            raise BadInput(f"HIT is already {'high' if upward else 'low'} when the {'rising' if upward else 'falling'} ramp starts")
        changed = np.flatnonzero(state == upward)
        if len(changed) == 0:
            raise BadInput(f"HIT never {'rose' if upward else 'fell'} on the {'rising' if upward else 'falling'} ramp")
        edge = first_edge + period * math.floor((moments[changed[0]] - first_edge) / period)
        edges.append(float(np.interp(edge, times, difference)))
    return 0.5 * (edges[0] + edges[1])


def pulse_trip(times, hit, vdd, starts, overdrives, span):
    """Overdrive at the peak of a shaped pulse at which the comparator starts to hit: the mean of the largest
    overdrive that missed and the smallest that hit. Every pulse below must miss and every pulse above must
    hit, and both must occur."""
    if len(starts) != len(overdrives) or any(b <= a for a, b in zip(overdrives, overdrives[1:])):
        raise BadInput("overdrives must rise, one for each pulse")
    hits = []
    for start in starts:
        window = (times >= start) & (times <= start + span)
        if not np.any(window):
            raise BadInput(f"no samples after the pulse at {start:.4g} s")
        hits.append(bool(np.max(hit[window]) > 0.5 * vdd))
    if not any(hits) or all(hits):
        raise BadInput("the pulses do not bracket the comparator's trip point")
    first = hits.index(True)
    if not all(hits[first:]) or any(hits[:first]):
        raise BadInput(f"the comparator's decisions are not monotonic in the overdrive: {hits}")
    return 0.5 * (overdrives[first - 1] + overdrives[first])


def threshold_line(levels, overdrives):
    """The comparator as a gain and an offset on VTH, from the overdrive that shaped pulses needed at two or more
    threshold levels (V): a pulse hits once it peaks above gain * level + offset."""
    values = list(levels) + list(overdrives)
    if not all(math.isfinite(value) for value in values):
        raise BadInput("threshold levels and overdrives must be numbers")
    if any(level <= 0 for level in levels):
        raise BadInput("threshold levels must lie above VBL")
    slope, offset = line_fit(list(levels), list(overdrives))
    return 1 + slope, offset


# PULSES

def pulse_peak(times, values, event, span):
    """Height of the largest excursion within span after the event, above the mean of the 100 ns before it."""
    base = level_before(times, values, event)
    window = (times >= event) & (times <= event + span)
    if np.count_nonzero(window) < 3:
        raise BadInput("too few samples after the event")
    height, moment = peak(list(times[window]), list(values[window]), base)
    return height, moment - event


def settling(times, traces, event, band):
    """Time after the event until every trace stays within band of its level before the event. The record must
    end settled."""
    bases = [level_before(times, trace, event) for trace in traces]
    return settle_time(list(times), [list(trace) for trace in traces], [[base] * len(times) for base in bases],
                       band, event)


def deviation_at(times, trace, event, moment):
    """A trace at a moment against its level before the event."""
    if not times[0] <= moment <= times[-1]:
        raise BadInput(f"{moment:.4g} s lies outside the record")
    return float(np.interp(moment, times, trace)) - level_before(times, trace, event)


# BISECTION

def bisection_code(row, vdd):
    """Code and NOHIT from the last row of the bisection record: time, BUSY, DONE, NOHIT and RESULT[5:0]."""
    if len(row) != 10:
        raise BadInput(f"expected time, BUSY, DONE, NOHIT and six RESULT bits, found {len(row)} values")
    done, nohit, *bits = row[2:]
    if done < 0.7 * vdd:
        raise BadInput("DONE never rose")
    if any(0.3 * vdd < value < 0.7 * vdd for value in [nohit] + bits):
        raise BadInput("a result bit lies between logic levels")
    code = sum(1 << (5 - n) for n, bit in enumerate(bits) if bit > 0.5 * vdd)
    return code, nohit > 0.5 * vdd


def model_bisection(text):
    """Code, NOHIT and the sequence's length in s, from BUSY to DONE, from the testbench's line
    'bisect run: busy_ns B done_ns T result R nohit N'."""
    for line in text.splitlines():
        if line.startswith("bisect run: timeout"):
            raise BadInput("the model's bisection never finished")
        if line.startswith("bisect run:"):
            match = re.fullmatch(r"bisect run: busy_ns ([0-9.]+) done_ns ([0-9.]+) result (\d+) nohit ([01])",
                                 line.strip())
            if not match or int(match.group(3)) > 63:
                raise BadInput(f"unparsed line '{line.strip()}'")
            length = (float(match.group(2)) - float(match.group(1))) * 1e-9
            return int(match.group(3)), match.group(4) == "1", length
    raise BadInput("the model's bisection printed no result")


def first_rise(times, values, level):
    """Time at which values first rise through level, by interpolation."""
    above = np.flatnonzero(values >= level)
    if len(above) == 0:
        raise BadInput("the signal never rises through its level")
    index = above[0]
    if index == 0:
        raise BadInput("the signal starts above its level")
    t0, t1, v0, v1 = times[index - 1], times[index], values[index - 1], values[index]
    return t0 + (level - v0) * (t1 - t0) / (v1 - v0)


def same_sequence(transistors, model, period):
    """The sequence from BUSY to DONE on transistors must last as long as the model's, within half a clock period,
    because both run the same sequencer on the same clock. Any other length means that the co-simulated
    sequencer saw a different number of clock edges."""
    cycles = (transistors - model) / period
    if abs(cycles) > 0.5:
        raise BadInput(f"the sequence lasted {cycles:+.1f} clock periods longer than the model's, so the "
                       "co-simulated sequencer did not count the clock's edges")


def peak_error_pct(model, transistor):
    """Model peak against the transistors' in percent of the transistors', as a magnitude."""
    if transistor <= 0 or model <= 0:
        raise BadInput("both peaks must be positive")
    return abs(100 * (model - transistor) / transistor)
