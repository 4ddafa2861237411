"""Known-answer tests of the finger merge"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parents[1] / "tools"))
import mergefingers  # noqa: E402

NETLIST = """.subckt cell A B G VDD
X0 A G VDD VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=0.8u
X1 VDD G A VDD sg13_lv_pmos ad=5p pd=6u as=7p ps=8u w=20u l=0.8u
X2 B G VDD VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=0.8u
X3 A B VDD VDD sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=0.8u
C0 A B 1e-15
.ends cell
"""


def devices(text):
    return {l.split()[0]: l for l in text.splitlines() if l.startswith("X")}


def test_merge_sums_width_and_areas_with_a_flipped_finger():
    text, fingers, count = mergefingers.merge(NETLIST)
    got = devices(text)
    assert (fingers, count) == (4, 3)
    # X1 is X0 drawn the other way round: its source area belongs to X0's drain
    assert got["X0"].split()[:6] == ["X0", "A", "G", "VDD", "VDD", "sg13_lv_pmos"]
    params = dict(w.split("=") for w in got["X0"].split()[6:])
    assert params["w"] == "40u" and params["ng"] == "2" and params["l"] == "0.8u"
    assert params["ad"] == "8p" and params["as"] == "8p"
    assert params["pd"] == "10u" and params["ps"] == "10u"
    assert "X1" not in got


def test_merge_keeps_other_nets_and_lines_apart():
    text, _, _ = mergefingers.merge(NETLIST)
    got = devices(text)
    assert dict(w.split("=") for w in got["X2"].split()[6:])["ng"] == "1"  # another drain
    assert dict(w.split("=") for w in got["X3"].split()[6:])["ng"] == "1"  # another gate
    assert "C0 A B 1e-15" in text.splitlines()


def test_merge_refuses_a_device_with_m_or_a_garbled_value(tmp_path):
    with pytest.raises(SystemExit):
        mergefingers.merge(NETLIST.replace("l=0.8u\nX1", "l=0.8u m=2\nX1"))
    with pytest.raises(SystemExit):
        mergefingers.merge(NETLIST.replace("ad=5p", "ad=5q"))


def test_main_fails_on_a_missing_file_or_no_finger(tmp_path):
    assert mergefingers.main([str(tmp_path / "none.spice"), str(tmp_path / "out.spice")]) == 2
    empty = tmp_path / "empty.spice"
    empty.write_text(".subckt cell A\nR0 A 0 1k\n.ends cell\n")
    assert mergefingers.main([str(empty), str(tmp_path / "out.spice")]) == 2
