import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import chanmeas  # noqa: E402

def write(tmp_path, name, text):
    path = tmp_path / name
    path.write_text(text)
    return path


# LINE FITS

def test_line_fit_known_line():
    slope, intercept = chanmeas.line_fit([1, 2, 4, 7], [3.5, 6.0, 11.0, 18.5])
    assert slope == pytest.approx(2.5)
    assert intercept == pytest.approx(1.0)


def test_line_fit_falling_line_keeps_sign():
    slope, _ = chanmeas.line_fit([0, 1, 2], [4.0, 2.0, 0.0])
    assert slope == pytest.approx(-2.0)


def test_nonlinearity_of_one_bent_point():
    # 0..4 on y = x, the middle point raised by 0.5: fit y = x + 0.1, worst deviation 0.4 at x = 2
    value = chanmeas.nonlinearity_pct([0, 1, 2, 3, 4], [0, 1, 2.5, 3, 4])
    assert value == pytest.approx(100 * 0.4 / 4.1)


def test_worst_deviation_in_both_orders():
    # A rise of 0.5 and a fall of 0.2 on y = x, then the same mirrored: the rise is worst, +0.37, both times
    xs = [0, 1, 2, 3, 4]
    rise_first = chanmeas.worst_deviation(xs, [0, 1.5, 2, 2.8, 4])[0]
    fall_first = chanmeas.worst_deviation(xs, [0, 0.8, 2, 3.5, 4])[0]
    assert rise_first == pytest.approx(0.37)
    assert fall_first == pytest.approx(0.37)
    assert chanmeas.worst_deviation(xs, [0, 0.5, 2, 3.2, 4])[0] == pytest.approx(-0.37)


def test_nonlinearity_of_a_straight_line_is_zero():
    assert chanmeas.nonlinearity_pct([1, 2, 3], [10, 20, 30]) == pytest.approx(0, abs=1e-9)


def test_smallest_step_sees_a_fall():
    assert chanmeas.smallest_step([0, 1, 2, 1.5, 3]) == pytest.approx(-0.5)
    assert chanmeas.smallest_step([0, 2, 2.2, 5]) == pytest.approx(0.2)
    assert chanmeas.smallest_step([0, 0.2, 2, 5]) == pytest.approx(0.2)


# PULSES

def crrc(time, tau, height):
    return height * (time / tau) * math.exp(1 - time / tau) if time > 0 else 0.0


def test_peak_of_crrc_pulse():
    times = [n * 1e-9 for n in range(300)]
    values = [0.45 + crrc(t, 45e-9, 0.265) for t in times]
    height, when = chanmeas.peak(times, values, baseline=0.45)
    assert height == pytest.approx(0.265, rel=1e-3)
    assert when == pytest.approx(45e-9, rel=0.02)


def test_peak_on_uneven_steps():
    times = [0, 1, 1.5, 3, 3.2, 6]
    values = [-(t - 3.1) ** 2 for t in times]
    height, when = chanmeas.peak(times, values)
    assert when == pytest.approx(3.1, abs=1e-9)
    assert height == pytest.approx(0.0, abs=1e-9)


def test_peak_cut_off_fails():
    with pytest.raises(chanmeas.BadInput):
        chanmeas.peak([0, 1, 2, 3], [0, 1, 2, 3])


# NOISE

def test_integrated_rms_of_white_noise():
    # 10 nV/sqrt(Hz) over 1 MHz is 10 uV rms
    assert chanmeas.integrated_rms([0, 1e6], [10e-9, 10e-9]) == pytest.approx(10e-6)


def test_integrated_rms_rejects_falling_frequency():
    with pytest.raises(chanmeas.BadInput):
        chanmeas.integrated_rms([2, 1], [1e-9, 1e-9])


def test_enc_from_noise_and_gain():
    # 26.5 mV/ke and 2.2 mV rms: 83 e
    assert chanmeas.enc_electrons(2.2e-3, 26.5e-6) == pytest.approx(83.02, rel=1e-3)


def test_enc_needs_positive_gain():
    with pytest.raises(chanmeas.BadInput):
        chanmeas.enc_electrons(1e-3, -26.5e-6)


# FILES

def test_linearity_file(tmp_path):
    path = write(tmp_path, "peaks.dat", "1000 0.0265\n2000 0.053\n4000 0.106\n20000 0.52\n")
    figures = chanmeas.linearity_figures(path)
    assert figures["gain_mv_per_ke"] == pytest.approx(26.0, rel=0.03)
    assert 0 < figures["inl_pct"] < 3


def test_injection_bow_of_known_size(tmp_path):
    # A zero-mean parabola on 480 e/code leaves the fit at 480 e/code, worst at the ends: 651 A over 30240 e
    bow = 0.69677
    text = "".join(f"{code} {480 * code + bow * ((code - 31.5) ** 2 - 341.25)}\n" for code in range(64))
    figures = chanmeas.injection_figures(write(tmp_path, "bowed.dat", text))
    assert figures["inl_pct_fs"] == pytest.approx(1.5, rel=1e-3)


def test_injection_needs_every_code(tmp_path):
    path = write(tmp_path, "short.dat", "".join(f"{code} {code * 480.0}\n" for code in range(63)))
    with pytest.raises(chanmeas.BadInput):
        chanmeas.injection_figures(path)


@pytest.mark.parametrize("text", ["", "1 2 3\n", "1 abc\n", "1 nan\n"])
def test_garbled_files_fail(tmp_path, text):
    path = write(tmp_path, "bad.dat", text)
    with pytest.raises(chanmeas.BadInput):
        chanmeas.linearity_figures(path)


def test_missing_file_fails_on_the_command_line(tmp_path, capsys):
    assert chanmeas.main(["linearity", str(tmp_path / "absent.dat")]) == 1
    assert "error" in capsys.readouterr().err


def test_command_line_prints_figures(tmp_path, capsys):
    path = write(tmp_path, "peaks.dat", "1000 0.02\n10000 0.2\n20000 0.4\n")
    assert chanmeas.main(["linearity", str(path)]) == 0
    printed = capsys.readouterr().out
    assert "gain_mv_per_ke = 20" in printed
    figures = dict(line.split(" = ") for line in printed.splitlines())
    assert float(figures["inl_pct"]) == pytest.approx(0, abs=1e-9)


def test_noise_command_refers_noise_to_the_input(tmp_path, capsys):
    # 10 nV/sqrt(Hz) to 1 MHz is 10 uV; at 0.1 uV/e that is 100 e
    spectrum = write(tmp_path, "noise.dat", "0 10e-9\n1e6 10e-9\n")
    gain = write(tmp_path, "gain.dat", "1e-7\n")
    assert chanmeas.main(["noise", str(spectrum), "--gain-file", str(gain)]) == 0
    figures = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines())
    assert float(figures["enc_e"]) == pytest.approx(100)


def test_crrc_shot_noise_known_value():
    # 1 nA through CR-RC at 45 ns: ENC^2 = 2 I tp e^2 / (8 q) = 518 e^2, so 22.8 e
    assert chanmeas.crrc_shot_enc(1e-9, 45e-9) == pytest.approx(22.77, rel=2e-3)
    assert chanmeas.crrc_shot_enc(4e-9, 45e-9) == pytest.approx(2 * 22.77, rel=2e-3)


def test_shot_figures(tmp_path):
    # 0.5 mV at 25 uV/e is 20 e against 22.77 e
    shot = write(tmp_path, "shot.dat", "0.5e-3 1e-9\n")
    peaking = write(tmp_path, "peaking.dat", "45\n")
    figures = chanmeas.shot_figures(shot, 25e-6, peaking)
    assert figures["shot_e"] == pytest.approx(20.0)
    assert figures["shot_ratio"] == pytest.approx(20.0 / 22.77, rel=2e-3)


@pytest.mark.parametrize("shot_text, peaking_text", [("0.5e-3\n", "45\n"), ("0.5e-3 1e-9\n", ""), ("0.5e-3 -1e-9\n", "45\n")])
def test_shot_figures_fail_on_bad_input(tmp_path, shot_text, peaking_text):
    shot = write(tmp_path, "shot.dat", shot_text)
    peaking = write(tmp_path, "peaking.dat", peaking_text)
    with pytest.raises(chanmeas.BadInput):
        chanmeas.shot_figures(shot, 25e-6, peaking)


def listing(mkc, shot):
    """An integrated-noise listing of 5 mV in total: MKc, R1A (2 mV body, 2 mV head) and the shot resistor."""
    return f"""onoise_total = 5.000000e-03
onoise_total.m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8 = {mkc}
onoise_total.m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8.id = {mkc}
onoise_total.m.xchannel.xkrum.xmkc.msky130_fd_pr__nfet_01v8.1overf = 1.000000e-04
onoise_total.r.xchannel.xshaper.xr1a.x0.rbody = 2.000000e-03
onoise_total.r.xchannel.xshaper.xr1a.x0.rhead = 2.000000e-03
onoise_total_rshot = {shot}
onoise_total_rshot_thermal = {shot}
onoise_total_rshot_1overf = 0.000000e+00
""".splitlines()


def test_noise_budget_groups_by_device():
    # 9 + (4 + 4) + 8 = 25 (mV squared)
    total, shares = chanmeas.noise_budget(listing(3e-3, 2.828427e-3))
    assert total == pytest.approx(5e-3)
    assert shares == [("xchannel.xkrum.xmkc", pytest.approx(0.36)), ("xchannel.xshaper.xr1a", pytest.approx(0.32)),
                      ("rshot", pytest.approx(0.32, rel=1e-5))]


def test_noise_budget_largest_first_in_both_orders():
    _, shares = chanmeas.noise_budget(listing(2.828427e-3, 3e-3))
    assert shares[0] == ("rshot", pytest.approx(0.36))
    assert shares[-1] == ("xchannel.xkrum.xmkc", pytest.approx(0.32, rel=1e-5))


def test_noise_budget_fails_when_sources_do_not_add_up():
    with pytest.raises(chanmeas.BadInput):
        chanmeas.noise_budget(listing(3e-3, 4e-3))


SHARES = [("xchannel.xkrum.xmkc", 0.5), ("xchannel.xshaper.xmpia", 0.3), ("rshot", 0.15), ("xchannel.xshaper.xmpha", 0.05)]


def test_listed_shares_adds_named_devices_after_the_top():
    listed = chanmeas.listed_shares(SHARES, 2, ["xshaper.xmpha", "xshaper.xmpia"])
    assert listed == [("xchannel.xkrum.xmkc", 0.5), ("xchannel.xshaper.xmpia", 0.3), ("xchannel.xshaper.xmpha", 0.05)]


def test_listed_shares_missing_device_fails():
    with pytest.raises(chanmeas.BadInput):
        chanmeas.listed_shares(SHARES, 2, ["xshaper.xrf"])

@pytest.mark.parametrize("text", ["", "onoise_total.m.x.msky130 = 1e-3\n", "onoise_total = abc\n", "onoise_total 5e-3\n"])
def test_noise_budget_fails_on_bad_listing(text):
    with pytest.raises(chanmeas.BadInput):
        chanmeas.noise_budget(text.splitlines())


def test_noise_command_fails_without_gain(tmp_path):
    spectrum = write(tmp_path, "noise.dat", "0 10e-9\n1e6 10e-9\n")
    assert chanmeas.main(["noise", str(spectrum), "--gain-file", str(tmp_path / "absent.dat")]) == 1


# SETTLING

def exponential(times, start, height, tau):
    return [height * math.exp(-(t - start) / tau) if t >= start else 0.0 for t in times]


def test_settle_time_of_an_exponential():
    # 100 mV decaying with 1 us falls inside 5 mV after ln(20) us
    times = [n * 1e-8 for n in range(2001)]
    trace = exponential(times, 1e-6, 0.1, 1e-6)
    found = chanmeas.settle_time(times, [trace], [[0.0] * len(times)], 5e-3, 1e-6)
    assert found == pytest.approx(math.log(20) * 1e-6, abs=2e-8)


def test_settle_time_takes_the_slower_trace_in_both_orders():
    times = [n * 1e-8 for n in range(2001)]
    fast = exponential(times, 1e-6, 0.1, 0.5e-6)
    slow = exponential(times, 1e-6, -0.1, 1e-6)
    zero = [0.0] * len(times)
    first = chanmeas.settle_time(times, [fast, slow], [zero, zero], 5e-3, 1e-6)
    second = chanmeas.settle_time(times, [slow, fast], [zero, zero], 5e-3, 1e-6)
    assert first == second == pytest.approx(math.log(20) * 1e-6, abs=2e-8)


def test_settle_time_fails_when_the_record_ends_unsettled():
    times = [n * 1e-8 for n in range(201)]
    trace = exponential(times, 0.0, 0.1, 1e-5)
    with pytest.raises(chanmeas.BadInput):
        chanmeas.settle_time(times, [trace], [[0.0] * len(times)], 5e-3, 0.0)


def test_overshoot_of_a_known_step():
    # 1 to 3 with a peak of 3.2: 10 %
    times = [n * 1.0 for n in range(100)]
    values = [1.0] * 20 + [3.2] + [3.0] * 79
    overshoot, initial, settled = chanmeas.overshoot_pct(times, values, 20.0)
    assert overshoot == pytest.approx(10.0)
    assert (initial, settled) == (pytest.approx(1.0), pytest.approx(3.0))


def test_overshoot_of_a_falling_step_keeps_sign():
    times = [n * 1.0 for n in range(100)]
    values = [3.0] * 20 + [0.8] + [1.0] * 79
    assert chanmeas.overshoot_pct(times, values, 20.0)[0] == pytest.approx(10.0)


# Node C at 0.40 V sinks 1 nA of leakage and 10 mV more adds 1 nA: a straight table from 0 to 5 nA
SWEEP = "".join(f"{leak * 1e-9} {0.39 + 0.01 * leak}\n" for leak in range(6))


def test_interpolate_inside_and_outside():
    table = [(0.0, 0.0), (1.0, 10.0), (3.0, 30.0)]
    assert chanmeas.interpolate(table, 2.0) == pytest.approx(20.0)
    with pytest.raises(chanmeas.BadInput):
        chanmeas.interpolate(table, 3.5)


def test_compensation_void_when_out_does_not_return(tmp_path):
    lines = [f"{n * 1e-6} {0.8 + (0.01 if n >= 30 else 0)} {0.42 if n >= 30 else 0.40}" for n in range(100)]
    path = write(tmp_path, "compensation.dat", "\n".join(lines) + "\n")
    sweep = write(tmp_path, "compensation_dc.dat", SWEEP)
    with pytest.raises(chanmeas.BadInput):
        chanmeas.compensation_figures(path, sweep, 29.5e-6)


def test_compensation_of_a_clean_step(tmp_path):
    # 1 to 3 nA: node C from 0.40 to 0.42 V, with one sample 2 mV over, which is 0.2 nA or 10% of the step
    lines = [f"{n * 1e-6} 0.8 {(0.42 if n >= 30 else 0.40) + (0.002 if n == 40 else 0)}" for n in range(100)]
    path = write(tmp_path, "compensation.dat", "\n".join(lines) + "\n")
    figures = chanmeas.compensation_figures(path, write(tmp_path, "compensation_dc.dat", SWEEP), 29.5e-6)
    assert figures["overshoot_pct"] == pytest.approx(10.0)
    assert figures["mkc_step_na"] == pytest.approx(2.0)


def test_compensation_of_the_wrong_sign_fails(tmp_path):
    lines = [f"{n * 1e-6} 0.8 {0.40 if n >= 30 else 0.42}" for n in range(100)]
    path = write(tmp_path, "compensation.dat", "\n".join(lines) + "\n")
    with pytest.raises(chanmeas.BadInput):
        chanmeas.compensation_figures(path, write(tmp_path, "compensation_dc.dat", SWEEP), 29.5e-6)


def test_compensation_needs_a_rising_sweep(tmp_path):
    lines = [f"{n * 1e-6} 0.8 0.41" for n in range(100)]
    path = write(tmp_path, "compensation.dat", "\n".join(lines) + "\n")
    falling = write(tmp_path, "compensation_dc.dat", "0 0.45\n1e-9 0.44\n2e-9 0.43\n")
    with pytest.raises(chanmeas.BadInput):
        chanmeas.compensation_figures(path, falling, 29.5e-6)


def test_startup_void_when_out_is_far_from_vfb(tmp_path):
    lines = [f"{n * 1e-5} 0.5 0.5 0.45 0.45 0.8" for n in range(100)]
    path = write(tmp_path, "startup.dat", "\n".join(lines) + "\n")
    with pytest.raises(chanmeas.BadInput):
        chanmeas.startup_figures(path)


def test_startup_settling(tmp_path):
    lines = [f"{n * 1e-5} {0.8 if n >= 30 else 0.0} 0.8 {0.45 if n >= 20 else 0.0} 0.45 0.801" for n in range(100)]
    path = write(tmp_path, "startup.dat", "\n".join(lines) + "\n")
    assert chanmeas.startup_figures(path)["settle_us"] == pytest.approx(290.0)
