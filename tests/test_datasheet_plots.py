import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import datasheet_plots as plots  # noqa: E402


# NUMBERS

def test_spice_number_suffixes():
    assert plots.spice_number("30f") == pytest.approx(30e-15)
    assert plots.spice_number("1.5meg") == pytest.approx(1.5e6)
    assert plots.spice_number("-2.5e-3") == pytest.approx(-2.5e-3)
    assert plots.spice_number("0") == 0.0


def test_spice_number_garbled():
    with pytest.raises(plots.BadInput):
        plots.spice_number("3x")


# FIGURE LINES

SIM_OUTPUT = """\
noise typical cdet=15f: onoise_total=0.003, enc_e=98.5, shot_ratio=0.95
noise typical cdet=60f: onoise_total=0.004, enc_e=160.25
noise slow cdet=0: enc_e=110.0
Not a sign-off. Schematic of bias
"""


def test_bench_figures_reads_corner_conditions_and_values():
    runs = plots.bench_figures(SIM_OUTPUT, "noise")
    assert len(runs) == 3
    corner, conditions, figures = runs[1]
    assert corner == "typical"
    assert conditions["cdet"] == pytest.approx(60e-15)
    assert figures["enc_e"] == pytest.approx(160.25)
    assert runs[2][1]["cdet"] == 0.0


def test_bench_figures_missing_bench_fails():
    with pytest.raises(plots.BadInput):
        plots.bench_figures(SIM_OUTPUT, "linearity")


def test_bench_figures_garbled_value_fails():
    with pytest.raises(plots.BadInput):
        plots.bench_figures("noise typical cdet=30f: enc_e=abc\n", "noise")


# WAVEFORMS

def test_wrdata_columns(tmp_path):
    path = tmp_path / "pulses.dat"
    path.write_text(" 0.0 0.8 0.45\n 1e-9 0.7 0.46\n")
    times, out, shout = plots.wrdata_columns(path, 2)
    assert times == [0.0, 1e-9]
    assert out == [0.8, 0.7]
    assert shout == [0.45, 0.46]


def test_wrdata_wrong_width_fails(tmp_path):
    path = tmp_path / "pulses.dat"
    path.write_text(" 0.0 0.8\n 1e-9 0.7\n")
    with pytest.raises(plots.BadInput):
        plots.wrdata_columns(path, 2)


def test_wrdata_missing_file_fails(tmp_path):
    with pytest.raises(OSError):
        plots.wrdata_columns(tmp_path / "none.dat", 2)


def test_overload_trace_against_the_mean_before_the_hit(tmp_path):
    path = tmp_path / "overload.dat"
    rows = [(0.4e-6, 0.8, 0.44), (0.6e-6, 0.8, 0.45), (0.9e-6, 0.8, 0.47), (1.0e-6, 0.05, 1.5), (3.0e-6, 0.3, 0.43)]
    path.write_text("".join(f" {time} {out} {shout}\n" for time, out, shout in rows))
    times, values = plots.overload_trace(path)
    assert times == pytest.approx([-0.6, -0.4, -0.1, 0.0, 2.0])
    assert values[3] == pytest.approx(1040.0)
    assert values[4] == pytest.approx(-30.0)


def test_overload_trace_without_samples_before_the_hit_fails(tmp_path):
    path = tmp_path / "overload.dat"
    path.write_text(" 1.0e-6 0.05 1.5\n 2.0e-6 0.3 0.43\n")
    with pytest.raises(plots.BadInput):
        plots.overload_trace(path)


def test_overload_trace_garbled_fails(tmp_path):
    path = tmp_path / "overload.dat"
    path.write_text(" 0.6e-6 0.8 0.45\n 1.0e-6 0.05 nan?\n")
    with pytest.raises(plots.BadInput):
        plots.overload_trace(path)

# CHARGE TABLES

def table(corner, step=380.0, skip=None):
    lines = [f"== charge by code, {corner}"]
    lines += [f"{code} {code * step}" for code in range(64) if code != skip]
    return "\n".join(lines) + "\n"


def test_charge_tables_two_corners():
    tables = plots.charge_tables("header\n" + table("typical") + "injection ...\n" + table("slow", 400.0))
    assert set(tables) == {"typical", "slow"}
    assert tables["slow"][63] == (63, pytest.approx(25200.0))
    assert tables["typical"][1][1] == pytest.approx(380.0)


def test_charge_tables_missing_code_fails():
    with pytest.raises(plots.BadInput):
        plots.charge_tables(table("typical", skip=17))


def test_charge_tables_empty_fails():
    with pytest.raises(plots.BadInput):
        plots.charge_tables("nothing here\n")


# NOISE SHARES

def test_budget_shares_by_corner():
    text = ("noise_budget typical: enc_e=105\nshare_pct_xfront_xkrum_xmkc = 32.5\nshare_pct_rshot = 3.8\n"
            "noise_budget slow: enc_e=120\nshare_pct_xfront_xkrum_xmkc = 30.1\n")
    shares = plots.budget_shares(text)
    assert shares["typical"]["xfront_xkrum_xmkc"] == pytest.approx(32.5)
    assert shares["slow"]["xfront_xkrum_xmkc"] == pytest.approx(30.1)
    assert "rshot" not in shares["slow"]


def test_budget_shares_empty_corner_fails():
    with pytest.raises(plots.BadInput):
        plots.budget_shares("noise_budget typical: enc_e=105\n")


# SUPPLY SWEEPS

SWEEP = """\
psrr typical: psrr_db=48.1, psrr_worst_db=24.8
== supply sweep, typical
frequency_hz shout_db vbl_db vfb_db
1000 -46.2 -46.1 -41.1
1e6 -48.1 -80.5 -66.0
1e8 -25.0 -120.0 -101.0
== supply sweep, slow
frequency_hz shout_db vbl_db vfb_db
1000 -45.9 -45.3 -40.2
1e8 -26.2 -118.0 -99.0
Not a sign-off.
"""


def test_supply_sweeps_reads_each_corner_in_column_order():
    sweeps = plots.supply_sweeps(SWEEP)
    assert list(sweeps) == ["typical", "slow"]
    assert sweeps["typical"][1] == (1e6, -48.1, -80.5, -66.0)
    assert len(sweeps["typical"]) == 3
    assert sweeps["slow"][-1] == (1e8, -26.2, -118.0, -99.0)


def test_supply_sweeps_missing_fails():
    with pytest.raises(plots.BadInput):
        plots.supply_sweeps("psrr typical: psrr_db=48.1\n")


def test_supply_sweeps_garbled_point_fails():
    with pytest.raises(plots.BadInput):
        plots.supply_sweeps(SWEEP.replace("-80.5", "-8O.5"))


def test_supply_sweeps_falling_frequency_fails():
    with pytest.raises(plots.BadInput):
        plots.supply_sweeps(SWEEP.replace("1e6 -48.1", "1e2 -48.1"))


def test_supply_sweeps_empty_block_fails():
    with pytest.raises(plots.BadInput):
        plots.supply_sweeps("== supply sweep, fast\nfrequency_hz shout_db vbl_db vfb_db\n")
