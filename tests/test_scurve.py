import math
import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import scurve  # noqa: E402


def exact_points(centre, width, codes, pulses=100000):
    return [(code, round(pulses * scurve.hit_probability(code, centre, width)), pulses) for code in codes]


# FIT

def test_fit_known_curve():
    centre, width = scurve.fit(exact_points(12.3, 0.8, range(8, 17)))
    assert centre == pytest.approx(12.3, abs=0.01)
    assert width == pytest.approx(0.8, rel=0.02)


def test_fit_narrow_curve():
    centre, width = scurve.fit(exact_points(20.6, 0.3, range(17, 25)))
    assert centre == pytest.approx(20.6, abs=0.01)
    assert width == pytest.approx(0.3, rel=0.05)


def test_fit_point_order_does_not_matter():
    points = exact_points(5.4, 1.5, range(0, 12))
    assert scurve.fit(points[::-1]) == pytest.approx(scurve.fit(points))


def test_fit_rising_edge_not_falling():
    centre, _ = scurve.fit([(10, 0, 128), (11, 10, 128), (12, 118, 128), (13, 128, 128)])
    assert 11 < centre < 12


def test_fit_without_crossing_fails():
    with pytest.raises(scurve.BadInput):
        scurve.fit([(10, 0, 128), (11, 20, 128), (12, 40, 128)])


def test_fit_repeated_code_fails():
    with pytest.raises(scurve.BadInput):
        scurve.fit([(10, 0, 128), (10, 128, 128)])


# READING

RUN = """volts_per_electron = 2.6e-05
enc_e = 111
dac_e_per_code = 380
dac_offset_e = 20
pulses = 128
== points
5000 12 0 128
5000 13 64 128
5000 14 128 128
"""


def test_read_run():
    figures, points, scan = scurve.read_run(RUN)
    assert figures["enc_e"] == 111
    assert points[5000] == [(12, 0, 128), (13, 64, 128), (14, 128, 128)]
    assert scan == []


def test_read_run_threshold_scan_with_negative_offsets():
    _, _, scan = scurve.read_run(RUN + "== threshold scan\n10 -40 2 128\n10 25 90 128\n== end\n$finish\n")
    assert scan == [(-40, 2, 128), (25, 90, 128)]


def test_main_threshold_scan_width(tmp_path, capsys):
    scan = [f"10 {offset} {hits} {pulses}" for offset, hits, pulses in exact_points(600.0, 110.0, range(300, 901, 20), 5000)]
    path = tmp_path / "run.txt"
    path.write_text(RUN + "== threshold scan\n" + "\n".join(scan) + "\n== end\n")
    assert scurve.main([str(path)]) == 0
    lines = dict(line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)
    assert float(lines["width_e"]) == pytest.approx(110.0, rel=0.05)
    assert float(lines["centre_offset_e"]) == pytest.approx(600.0, abs=5)
    assert float(lines["width_over_enc"]) == pytest.approx(110.0 / 111, rel=0.05)


def test_read_run_missing_enc_fails():
    with pytest.raises(scurve.BadInput):
        scurve.read_run(RUN.replace("enc_e = 111\n", ""))


def test_read_run_garbled_point_fails():
    with pytest.raises(scurve.BadInput):
        scurve.read_run(RUN.replace("5000 13 64 128", "5000 13 sixty 128"))


def test_main_width_in_electrons(tmp_path, capsys):
    lines = [f"5000 {code} {hits} {pulses}" for code, hits, pulses in exact_points(13.0, 0.5, range(10, 17), 1000)]
    path = tmp_path / "run.txt"
    path.write_text(RUN.split("== points")[0] + "== points\n" + "\n".join(lines) + "\n")
    assert scurve.main([str(path)]) == 0
    fields = capsys.readouterr().out.splitlines()[-1].split()
    assert float(fields[2]) == pytest.approx(20 + 13.0 * 380, abs=10)
    assert float(fields[4]) == pytest.approx(190, rel=0.1)


def test_main_missing_file_fails(tmp_path):
    assert scurve.main([str(tmp_path / "none.txt")]) == 1
