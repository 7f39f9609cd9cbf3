import sys
from pathlib import Path

import numpy as np
import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import supply_load  # noqa: E402


def record(tmp_path, text):
    path = tmp_path / "result.txt"
    path.write_text(text)
    return path


def charges(points):
    times, currents = np.array(points).T
    return times, currents


# POWER RECORD

def test_power_read_in_watts(tmp_path):
    path = record(tmp_path, "Made by make flow.\npower_idle_nw = 1.67\npower_count_uw = 449.32\nviolations = 0\n")
    assert supply_load.read_power(path) == pytest.approx(449.32e-6)


@pytest.mark.parametrize("text", [
    "power_idle_nw = 1.67\n",
    "power_count_uw = 449\npower_count_uw = 450\n",
    "power_count_uw = lots\n",
    "power_count_uw = 0\n",
    "power_count_uw = -12\n",
    "power_count_uw = nan\n",
])
def test_bad_power_record_fails(tmp_path, text):
    with pytest.raises(supply_load.BadInput):
        supply_load.read_power(record(tmp_path, text))


def test_missing_power_record_fails(tmp_path):
    with pytest.raises(supply_load.BadInput):
        supply_load.read_power(tmp_path / "absent.txt")


# WINDOWS

def test_windows_in_seconds():
    assert supply_load.parse_windows("0.5u:3.9u,4200n:7.7u") == [
        pytest.approx((0.5e-6, 3.9e-6)), pytest.approx((4.2e-6, 7.7e-6))]


@pytest.mark.parametrize("text", ["", "3u", "3u:1u", "4u:5u,1u:2u", "1u:x", "1q:2u"])
def test_bad_windows_fail(text):
    with pytest.raises(supply_load.BadInput):
        supply_load.parse_windows(text)


# WAVEFORM

def test_mean_current_is_power_over_supply():
    points = supply_load.waveform(450e-6, 1.8, [(0.0, 10e-6)], seed=1)
    times, currents = charges(points)
    charge = np.sum((currents[1:] + currents[:-1]) / 2 * np.diff(times))
    assert charge / 10e-6 == pytest.approx(250e-6, rel=0.04)


def test_current_flows_only_inside_windows():
    points = supply_load.waveform(450e-6, 1.8, [(1e-6, 2e-6), (5e-6, 6e-6)], seed=1)
    times, currents = charges(points)
    busy = times[currents > 0]
    assert busy.min() > 1e-6 and busy.max() < 6e-6
    assert not np.any((busy > 2e-6) & (busy < 5e-6))
    assert np.all(np.diff(times) >= 0)


def test_rising_edge_carries_the_larger_share():
    points = supply_load.waveform(450e-6, 1.8, [(0.0, 1e-6)], seed=3)
    times, currents = charges(points)
    phase = np.mod(times - supply_load.FIRST_RISE, supply_load.PERIOD)
    after_rise = currents[(phase < supply_load.HIGH_TIME) & (currents > 0)].sum()
    after_fall = currents[(phase >= supply_load.HIGH_TIME) & (currents > 0)].sum()
    assert after_rise == pytest.approx(2 * after_fall, rel=0.3)


def test_seed_fixes_the_waveform():
    first = supply_load.waveform(450e-6, 1.8, [(0.0, 1e-6)], seed=1)
    again = supply_load.waveform(450e-6, 1.8, [(0.0, 1e-6)], seed=1)
    other = supply_load.waveform(450e-6, 1.8, [(0.0, 1e-6)], seed=2)
    assert first == again
    assert first != other


def test_deck_line_is_a_pwl_source(tmp_path):
    path = record(tmp_path, "power_count_uw = 449.32\n")
    output = tmp_path / "load.spice"
    assert supply_load.main([str(path), "--windows", "0.5u:1u", "--output", str(output)]) == 0
    text = output.read_text()
    assert text.startswith("* Made by tools/supply_load.py")
    assert "isequencer vdd_pixel vss pwl(" in text
    assert text.rstrip().endswith("+ )")


def test_main_fails_on_a_bad_record(tmp_path):
    path = record(tmp_path, "violations = 0\n")
    assert supply_load.main([str(path), "--windows", "0.5u:1u", "--output", str(tmp_path / "x")]) == 1
    assert not (tmp_path / "x").exists()
