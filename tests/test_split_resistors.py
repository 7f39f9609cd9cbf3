import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import split_resistors  # noqa: E402

NETLIST = """XR2S1 R2N1 SHOUT VSS sky130_fd_pr__res_high_po_0p35 L=202 mult=1 m=1
XR2S2 VG R2N1 VSS sky130_fd_pr__res_high_po_0p35
+ L=202 mult=1 m=1
XR1A X1 OUT VSS sky130_fd_pr__res_high_po_0p35 L=150 mult=1 m=1
"""


def test_each_segment_becomes_two_in_series():
    text, found = split_resistors.split(NETLIST, r"XR2S\d+", 2)
    lines = text.splitlines()
    assert found == 2
    assert lines[0] == "XR2S1_0 R2N1 XR2S1_piece1 VSS sky130_fd_pr__res_high_po_0p35 L=101 mult=1 m=1"
    assert lines[1] == "XR2S1_1 XR2S1_piece1 SHOUT VSS sky130_fd_pr__res_high_po_0p35 L=101 mult=1 m=1"
    assert lines[2].startswith("XR2S2_0 VG XR2S2_piece1 ")
    assert lines[3].startswith("XR2S2_1 XR2S2_piece1 R2N1 ")
    assert lines[4].startswith("XR1A X1 OUT VSS")


def test_total_length_is_kept():
    text, _ = split_resistors.split(NETLIST, r"XR1A", 3)
    lengths = [float(word[2:]) for line in text.splitlines() if line.startswith("XR1A") for word in line.split() if word.startswith("L=")]
    assert len(lengths) == 3
    assert sum(lengths) == pytest.approx(150)


def test_no_match_fails():
    with pytest.raises(split_resistors.BadNetlist):
        split_resistors.split(NETLIST, r"XR9\d", 2)


def test_length_that_is_not_a_number_fails():
    with pytest.raises(split_resistors.BadNetlist):
        split_resistors.split("XR2S1 A B VSS sky130_fd_pr__res_high_po_0p35 L={len}\n", r"XR2S1", 2)
