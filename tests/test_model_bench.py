import math
import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import model_bench  # noqa: E402
import modelmeas  # noqa: E402

ELECTRON = modelmeas.ELECTRON


def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# TRACES

def test_trace_reads_columns(tmp_path):
    path = write(tmp_path, "a.dat", "0 1 2\n1e-9 3 4\n2e-9 5 6\n")
    times, first, second = modelmeas.trace(path, 3)
    assert list(times) == [0, 1e-9, 2e-9]
    assert list(second) == [2, 4, 6]


def test_trace_refuses_garbled_and_unordered(tmp_path):
    with pytest.raises(modelmeas.BadInput):
        modelmeas.trace(write(tmp_path, "a.dat", "0 1\n1 x\n2 3\n"), 2)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.trace(write(tmp_path, "b.dat", "0 1\n2 1\n1 3\n"), 2)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.trace(tmp_path / "missing.dat", 2)


def test_uniform_interpolates_and_refuses_to_extrapolate():
    times = np.array([0.0, 1.0, 3.0])
    grid, values = modelmeas.uniform(times, 2 * times + 1, 0.5, 2.5, 0.5)
    assert list(grid) == [0.5, 1.0, 1.5, 2.0, 2.5]
    assert values == pytest.approx(2 * grid + 1)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.uniform(times, times, -1.0, 2.0, 0.5)


def test_level_before():
    times = np.arange(0, 300e-9, 1e-9)
    values = np.where(times < 200e-9, 0.45, 0.6)
    assert modelmeas.level_before(times, values, 200e-9) == pytest.approx(0.45)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.level_before(times, values, 0.0)


# MODEL EQUATIONS

def test_csa_step_falls_by_the_gain_with_its_rise():
    out = modelmeas.csa_response(1000, 12.0, 5.0, 0.0, 60.0, 0.05, 2001)
    assert out[-1] == pytest.approx(-12e-3, rel=1e-6)
    assert out[100] == pytest.approx(-12e-3 * (1 - math.exp(-1)), rel=1e-3)


def test_csa_large_return_runs_at_ik():
    # 10 uV/e and 4 nA: OUT returns at 4 nA times 10 uV/e over e, 0.2497 V/us, far above the linear range
    out = modelmeas.csa_response(100000, 10.0, 1.0, 4.0, 10.0, 0.5, 401)
    slope = (out[400] - out[200]) / 100e-9
    assert slope == pytest.approx(4e-9 * 10e-6 / ELECTRON, rel=1e-3)


def test_lag_reaches_63_percent_at_tau():
    values = modelmeas.lag_response(np.r_[0.0, np.ones(400)], 10.0, 0.05)
    assert values[200] == pytest.approx(1 - math.exp(-1), rel=2e-3)


def test_crrc_of_a_falling_step_peaks_positive_at_tau():
    out = np.r_[0.0, -np.ones(4000)]
    shout = modelmeas.crrc_response(out, 5.0, 45.0, 45.0, 0.05)
    assert np.max(shout) == pytest.approx(5.0 / math.e, rel=2e-3)
    assert np.argmax(shout) * 0.05 == pytest.approx(45.0, rel=0.02)
    assert np.min(shout) > -1e-12


def test_crrc_time_constants_trade_against_gain():
    out = np.r_[0.0, -np.ones(6000)]
    first = modelmeas.crrc_response(out, 4.0, 60.0, 30.0, 0.05)
    second = modelmeas.crrc_response(out, 8.0, 30.0, 60.0, 0.05)
    assert np.max(first) == pytest.approx(np.max(second), rel=2e-3)
    tp = 60 * 30 / 30 * math.log(2)
    assert np.max(first) == pytest.approx(4.0 * 60 / 30 * (math.exp(-tp / 60) - math.exp(-tp / 30)), rel=2e-3)


# FITS

def test_simplex_finds_a_bowl_minimum():
    point, value = modelmeas.simplex(lambda p: (p[0] - 1) ** 2 + 3 * (p[1] + 2) ** 2, [0.0, 0.0], [0.5, 0.5])
    assert point == pytest.approx([1.0, -2.0], abs=1e-3)
    assert value == pytest.approx(0.0, abs=1e-6)


def shaped_pair(gain, tau_diff, tau_int, lag, step=0.5):
    out = np.r_[np.zeros(40), -0.01 * np.ones(600)]
    shout = modelmeas.crrc_response(modelmeas.lag_response(out, lag, step), gain, tau_diff, tau_int, step)
    return out, shout


def test_shaper_fit_recovers_poles_and_gain():
    fit = modelmeas.shaper_fit([shaped_pair(6.0, 50.0, 30.0, 5.0)], 0.5)
    assert fit["tau_diff_ns"] == pytest.approx(50.0, rel=0.01)
    assert fit["tau_int_ns"] == pytest.approx(30.0, rel=0.01)
    assert fit["lag_ns"] == pytest.approx(5.0, rel=0.03)
    assert fit["gain"] == pytest.approx(6.0, rel=0.01)


def test_shaper_fit_names_the_largest_pole_tau_diff():
    # The same response with the poles swapped, so the gain scales by 30/50
    fit = modelmeas.shaper_fit([shaped_pair(6.0, 30.0, 50.0, 5.0)], 0.5)
    assert fit["tau_diff_ns"] == pytest.approx(50.0, rel=0.01)
    assert fit["tau_int_ns"] == pytest.approx(30.0, rel=0.01)
    assert fit["gain"] == pytest.approx(6.0 * 30 / 50, rel=0.01)


def test_shaper_fit_refuses_a_wrong_sign_or_length():
    out, shout = shaped_pair(6.0, 50.0, 30.0, 5.0)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.shaper_fit([(out, -shout)], 0.5)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.shaper_fit([(out, shout[:-5])], 0.5)


def test_csa_fit_recovers_gain_and_rise():
    shaper = {"gain": 6.0, "tau_diff_ns": 40.0, "tau_int_ns": 40.0, "lag_ns": 1e-3}
    gain, rise, ik, vlin = 13.0, 8.0, 4.0, 0.068
    rate = gain * 1e-6 / ELECTRON * ik * 1e-9
    pulses = [(charge, modelmeas.csa_response(charge, gain, rise, ik, vlin * 1e3, 0.5, 400))
              for charge in (1000, 20000)]
    fit = modelmeas.csa_fit(pulses, shaper, rate, vlin, 0.5)
    assert fit["gain_uv_per_e"] == pytest.approx(gain, rel=0.005)
    assert fit["rise_ns"] == pytest.approx(rise, rel=0.03)


def test_csa_fit_refuses_a_rising_out():
    shaper = {"gain": 6.0, "tau_diff_ns": 40.0, "tau_int_ns": 40.0, "lag_ns": 1.0}
    with pytest.raises(modelmeas.BadInput):
        modelmeas.csa_fit([(1000, np.linspace(0, 0.01, 100))], shaper, 3e5, 0.07, 0.5)


def test_ik_from_rate():
    assert modelmeas.ik_from_rate(0.25e6, 10.0) == pytest.approx(0.25e6 * ELECTRON / 10e-6 * 1e9)
    assert modelmeas.ik_from_rate(0.25e6, 10.0) == pytest.approx(4.005, rel=1e-3)


# RETURN

def test_first_run_takes_the_first_stretch_only():
    mask = np.array([False, True, True, False, True, True, True])
    assert modelmeas.first_run(mask) == (1, 3)
    assert modelmeas.first_run(np.array([False, False, True])) == (2, 3)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.first_run(np.zeros(4, bool))


def test_small_signal_tau_of_an_exponential():
    times = np.arange(0, 2e-6, 0.5e-9)
    excursion = np.minimum(times / 10e-9, 1) * np.exp(-np.maximum(times - 10e-9, 0) / 200e-9)
    assert modelmeas.small_signal_tau(times, excursion) == pytest.approx(200e-9, rel=1e-3)


def test_small_signal_tau_refuses_a_flat_or_missing_return():
    times = np.arange(0, 1e-6, 1e-9)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.small_signal_tau(times, np.ones(len(times)))
    with pytest.raises(modelmeas.BadInput):
        modelmeas.small_signal_tau(times, -np.ones(len(times)))


def return_trace(rate, tau, start):
    times = np.arange(0, 3e-6, 0.5e-9)
    level = np.empty(len(times))
    level[0] = start
    for n in range(1, len(times)):
        level[n] = level[n - 1] - rate * math.tanh(level[n - 1] / (rate * tau)) * 0.5e-9
    return times, level


@pytest.mark.parametrize("rate", [0.34e6, 0.17e6])
def test_return_rate_of_the_model_law(rate):
    times, level = return_trace(rate, 200e-9, 0.24)
    assert modelmeas.return_rate(times, level, 200e-9) == pytest.approx(rate, rel=2e-3)


def test_rise_time_of_a_first_order_edge():
    times = np.arange(0, 100e-9, 0.01e-9)
    excursion = np.where(times > 10e-9, 1 - np.exp(-(times - 10e-9) / 2e-9), 0.0)
    assert modelmeas.rise_time(times, excursion) == pytest.approx(2e-9 * math.log(9), rel=2e-3)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.rise_time(times, np.ones(len(times)))


# INJECTION DAC

def test_injected_charges_and_line():
    times = np.arange(0, 10e-6, 1e-9)
    charge = np.zeros(len(times))
    codes = [0, 8, 32, 63]
    for index, code in enumerate(codes):
        rise = 2.5e-6 * index + 0.5e-6
        charge += np.where(times >= rise, 485.0 * code - 2.0, 0.0)
        charge -= np.where(times >= rise + 1e-6, 485.0 * code - 2.0, 0.0)
    charges = modelmeas.injected_charges(times, charge, [2.5e-6 * n + 0.5e-6 for n in range(4)])
    assert charges == pytest.approx([-2.0, 3878.0, 15518.0, 30553.0])
    slope, offset = modelmeas.line_fit(codes, charges)
    assert slope == pytest.approx(485.0)
    assert offset == pytest.approx(-2.0)


def test_release_time_of_a_ramp():
    times = np.arange(0, 3e-6, 1e-9)
    fall = 1e-6
    returned = np.clip((times - fall - 100e-9) / 700e-9, 0, 1) * 30000
    charge = 30000 - returned
    assert modelmeas.release_time(times, charge, fall, 30000) == pytest.approx(700e-9, rel=0.01)


def test_release_time_refuses_a_return_that_stops_short():
    times = np.arange(0, 3e-6, 1e-9)
    charge = 30000 - np.clip((times - 1e-6) / 700e-9, 0, 0.5) * 30000
    with pytest.raises(modelmeas.BadInput):
        modelmeas.release_time(times, charge, 1e-6, 30000)


# DISCRIMINATOR

def comparator_record(offset, span=20e-3, delay=1e-9):
    times = np.arange(0, 910e-9, 0.1e-9)
    difference = np.interp(times, [0, 52e-9, 452e-9, 502e-9, 902e-9, 910e-9],
                           [-span, -span, span, span, -span, -span])
    hit = np.zeros(len(times))
    state = 0.0
    edges = 2.05e-9 + 10e-9 * np.arange(91)
    for edge in edges:
        decided = float(np.interp(edge, times, difference) > offset)
        hit[times >= edge + delay] = 1.8 * decided
        state = decided
    return times, 0.58 + difference, np.full(len(times), 0.58), hit


@pytest.mark.parametrize("offset", [3.3e-3, -3.3e-3])
def test_trip_offset_keeps_its_sign(offset):
    times, shout, vth, hit = comparator_record(offset)
    found = modelmeas.trip_offset(times, shout, vth, hit, 1.8, 2.05e-9, 10e-9, (52e-9, 502e-9), (502e-9, 902e-9))
    assert found == pytest.approx(offset, abs=0.5e-3)


def test_trip_offset_refuses_a_comparator_that_never_trips():
    times, shout, vth, hit = comparator_record(50e-3)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.trip_offset(times, shout, vth, hit, 1.8, 2.05e-9, 10e-9, (52e-9, 502e-9), (502e-9, 902e-9))


def test_pulse_trip_between_the_last_miss_and_the_first_hit():
    times = np.arange(0, 3e-6, 1e-9)
    starts = [0.5e-6 * n for n in range(6)]
    overdrives = [-6e-3, -3e-3, 0.0, 3e-3, 6e-3, 9e-3]
    hit = np.zeros(len(times))
    for start in starts[4:]:
        hit[(times > start + 60e-9) & (times < start + 120e-9)] = 1.8
    assert modelmeas.pulse_trip(times, hit, 1.8, starts, overdrives, 300e-9) == pytest.approx(4.5e-3)


def test_pulse_trip_refuses_unbracketed_or_unordered_decisions():
    times = np.arange(0, 3e-6, 1e-9)
    starts = [0.5e-6 * n for n in range(6)]
    overdrives = [-6e-3, -3e-3, 0.0, 3e-3, 6e-3, 9e-3]
    with pytest.raises(modelmeas.BadInput):
        modelmeas.pulse_trip(times, np.zeros(len(times)), 1.8, starts, overdrives, 300e-9)
    hit = np.zeros(len(times))
    for start in (starts[1], starts[4], starts[5]):
        hit[(times > start + 60e-9) & (times < start + 120e-9)] = 1.8
    with pytest.raises(modelmeas.BadInput):
        modelmeas.pulse_trip(times, hit, 1.8, starts, overdrives, 300e-9)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.pulse_trip(times, hit, 1.8, starts, overdrives[::-1], 300e-9)


def test_threshold_line_gain_and_offset():
    # 2 mV at 25 mV and 24 mV at 300 mV: a gain of 1.08 on VTH and an offset of 0 V
    gain, offset = modelmeas.threshold_line([25e-3, 300e-3], [2e-3, 24e-3])
    assert gain == pytest.approx(1.08)
    assert offset == pytest.approx(0.0, abs=1e-12)
    gain, offset = modelmeas.threshold_line([300e-3, 25e-3], [24e-3, 2e-3])
    assert gain == pytest.approx(1.08)


def test_threshold_line_keeps_a_negative_slope_and_offset():
    gain, offset = modelmeas.threshold_line([0.1, 0.3], [-1e-3, -5e-3])
    assert gain == pytest.approx(0.98)
    assert offset == pytest.approx(1e-3)


def test_threshold_line_refuses_one_level_or_garbled_input():
    with pytest.raises(modelmeas.BadInput):
        modelmeas.threshold_line([0.1], [1e-3])
    with pytest.raises(modelmeas.BadInput):
        modelmeas.threshold_line([0.1, 0.1], [1e-3, 2e-3])
    with pytest.raises(modelmeas.BadInput):
        modelmeas.threshold_line([0.1, float("nan")], [1e-3, 2e-3])
    with pytest.raises(modelmeas.BadInput):
        modelmeas.threshold_line([-0.1, 0.3], [1e-3, 2e-3])


# PULSES

def test_pulse_peak_above_its_baseline():
    times = np.arange(0, 1e-6, 0.5e-9)
    event = 300e-9
    age = np.maximum(times - event, 0)
    values = 0.45 + 0.264 * (age / 45e-9) * np.exp(1 - age / 45e-9)
    height, moment = modelmeas.pulse_peak(times, values, event, 500e-9)
    assert height == pytest.approx(0.264, rel=1e-4)
    assert moment == pytest.approx(45e-9, rel=0.01)


def test_settling_and_deviation():
    times = np.linspace(0, 9e-6, 9001)
    event = 5e-6
    age = np.maximum(times - event, 0)
    out = 0.8 - np.where(times >= event, 0.35 * np.exp(-age / 500e-9), 0.0)
    shout = 0.45 + np.where(times >= event, 0.1 * np.exp(-age / 300e-9), 0.0)
    settled = modelmeas.settling(times, [out, shout], event, 5e-3)
    assert settled == pytest.approx(500e-9 * math.log(0.35 / 5e-3), rel=1e-3)
    assert modelmeas.settling(times, [shout, out], event, 5e-3) == pytest.approx(settled)
    assert modelmeas.deviation_at(times, out, event, 8e-6) == pytest.approx(-0.35 * math.exp(-6), rel=1e-3)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.deviation_at(times, out, event, 10e-6)


def test_settling_refuses_a_record_that_ends_unsettled():
    times = np.linspace(0, 6e-6, 6001)
    out = 0.8 - np.where(times >= 5e-6, 0.35 * np.exp(-np.maximum(times - 5e-6, 0) / 500e-9), 0.0)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.settling(times, [out], 5e-6, 5e-3)


# BISECTION

def test_bisection_code_from_the_last_row():
    row = [18.2e-6, 1.62, 1.62, 0.0, 0.0, 0.0, 1.62, 0.0, 1.62, 1.62]
    assert modelmeas.bisection_code(row, 1.62) == (11, False)
    assert modelmeas.bisection_code([18.2e-6, 1.8, 1.8, 1.8] + [1.8] * 6, 1.8) == (63, True)


def test_bisection_code_refuses_a_low_done_or_a_middle_level():
    with pytest.raises(modelmeas.BadInput):
        modelmeas.bisection_code([21.5e-6, 1.8, 0.0, 0.0] + [0.0] * 6, 1.8)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.bisection_code([18.2e-6, 1.8, 1.8, 0.0, 0.9] + [0.0] * 5, 1.8)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.bisection_code([18.2e-6, 1.8, 1.8, 0.0], 1.8)


def test_model_bisection_reads_the_result():
    text = "VCD info\nbisect run: busy_ns 212.0 done_ns 18222.0 result 11 nohit 0\nmodel_tb.sv:109: $finish\n"
    assert modelmeas.model_bisection(text) == (11, False, pytest.approx(18.01e-6))
    assert modelmeas.model_bisection("bisect run: busy_ns 2.0 done_ns 9.0 result 63 nohit 1")[:2] == (63, True)


@pytest.mark.parametrize("text", ["bisect run: timeout", "bisect run: busy_ns 1 done_ns 2 result x nohit 0",
                                  "bisect run: busy_ns 1 done_ns 2 result 64 nohit 0",
                                  "bisect run: done_ns 2 result 11 nohit 0", "nothing here"])
def test_model_bisection_refuses_a_missing_or_garbled_result(text):
    with pytest.raises(modelmeas.BadInput):
        modelmeas.model_bisection(text)


def test_first_rise_interpolates_and_refuses_a_flat_signal():
    times = np.array([0.0, 1.0, 2.0, 3.0])
    assert modelmeas.first_rise(times, np.array([0.0, 0.0, 1.8, 1.8]), 0.9) == pytest.approx(1.5)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.first_rise(times, np.zeros(4), 0.9)


@pytest.mark.parametrize("shift", [19e-9, -19e-9])
def test_same_sequence_refuses_extra_or_missing_edges(shift):
    modelmeas.same_sequence(18.0104e-6, 18.01e-6, 10e-9)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.same_sequence(18.01e-6 + shift, 18.01e-6, 10e-9)


def test_peak_error_is_a_magnitude_in_both_orders():
    assert modelmeas.peak_error_pct(0.105, 0.100) == pytest.approx(5.0)
    assert modelmeas.peak_error_pct(0.095, 0.100) == pytest.approx(5.0)
    assert modelmeas.peak_error_pct(0.100, 0.095) == pytest.approx(100 * 0.005 / 0.095)
    with pytest.raises(modelmeas.BadInput):
        modelmeas.peak_error_pct(0.1, 0.0)


# DECKS

def test_expand_inlines_includes_and_names_the_root(tmp_path):
    write(tmp_path, "inner.spice", "r1 a b 1k\n.model x d_cosim sim_args=[\"$ROOT/build/x.vvp\"]\n")
    deck = write(tmp_path, "deck.sp", "Title\n.include inner.spice\n.end\n")
    lines = model_bench.expand(deck)
    assert lines[0] == "Title"
    assert lines[1] == "r1 a b 1k"
    assert f"{model_bench.ROOT}/build/x.vvp" in lines[2]


def test_expand_refuses_a_missing_include_or_a_loop(tmp_path):
    with pytest.raises(model_bench.BenchFailure):
        model_bench.expand(write(tmp_path, "deck.sp", "Title\n.include nothing.spice\n"))
    with pytest.raises(model_bench.BenchFailure):
        model_bench.expand(write(tmp_path, "loop.sp", "Title\n.include loop.sp\n"))


def test_kit_cells_must_come_in_the_netlist(tmp_path):
    netlist = write(tmp_path, "cells.spice", ".subckt sky130_fd_sc_hd__buf_1 A VGND VNB VPB VPWR X\nx0 A X n\n.ends\n")
    model_bench.check_kit_cells(["xb hit vss vss vdd vdd out sky130_fd_sc_hd__buf_1", "r1 a b 1k"], netlist)
    model_bench.check_kit_cells(["r1 a b 1k"], netlist)
    with pytest.raises(model_bench.BenchFailure, match="sky130_fd_sc_hd__nokit_1"):
        model_bench.check_kit_cells(["xb a b sky130_fd_sc_hd__buf_1", "xc a b sky130_fd_sc_hd__nokit_1"], netlist)
    with pytest.raises(model_bench.BenchFailure):
        model_bench.check_kit_cells(["xb a b sky130_fd_sc_hd__buf_1"], tmp_path / "missing.spice")


def test_local_cosim_copies_the_program_beside_the_deck(tmp_path):
    program = write(tmp_path, "Build.vvp", "program")
    folder = tmp_path / "run"
    folder.mkdir()
    lines = model_bench.local_cosim(["r1 a b 1k", f'.model seq d_cosim simulation="ivlng" sim_args=["{program}"]'],
                                    folder)
    assert lines == ["r1 a b 1k", '.model seq d_cosim simulation="ivlng" sim_args=["./build.vvp"]']
    assert (folder / "build.vvp").read_text() == "program"
    with pytest.raises(model_bench.BenchFailure):
        model_bench.local_cosim([f'.model seq d_cosim sim_args=["{tmp_path}/missing.vvp"]'], folder)


def test_write_deck_puts_settings_ahead_of_the_control_block(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    write(decks, "probe.sp", "Probe deck\n.param level=0.1\nr1 a 0 1k\n.control\nop\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    run = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    lines = model_bench.write_deck(run, "probe", {"level": 0.25}).read_text().splitlines()
    assert lines[0] == "Probe deck"
    assert lines[1:3] == [f".include {tmp_path}/header.spice", f".include {tmp_path}/cells.spice"]
    assert lines.index(".param level=0.25") == lines.index(".control") - 1


def test_write_deck_under_a_label_names_its_deck_and_data_file(tmp_path, monkeypatch):
    decks = tmp_path / "decks"
    decks.mkdir()
    write(decks, "bisection.sp", "Bisection\nr1 a 0 1k\n.control\ntran 1n 10n\nwrdata bisection.dat v(a)\n.endc\n.end\n")
    monkeypatch.setattr(model_bench, "DECKS", decks)
    run = {"dir": tmp_path, "header": tmp_path / "header.spice", "netlist": tmp_path / "cells.spice"}
    labelled = model_bench.write_deck(run, "bisection", {"threshold": 0.05}, label="bisection_2ke")
    assert labelled.name == "bisection_2ke.sp"
    assert "wrdata bisection_2ke.dat v(a)" in labelled.read_text().splitlines()
    plain = model_bench.write_deck(run, "bisection", {"threshold": 0.13})
    assert plain.name == "bisection.sp"
    assert "wrdata bisection.dat v(a)" in plain.read_text().splitlines()
    assert ".param threshold=0.05" in labelled.read_text()
