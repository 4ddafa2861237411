"""Known-answer tests of the finger merge"""
from __future__ import annotations

import os
import re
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


def params(line):
    return dict(w.split("=") for w in line.split()[6:])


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


# ---- junctions of fingers that the kit or Magic leave without their own -------------------------
SHARED = """.subckt cell A G VDD BX
X0 VDD G VDD BX sg13_lv_pmos ad=3.8p pd=20.38u as=1.74361n ps=9.67308m w=20u l=0.8u
X1 VDD G VDD BX sg13_lv_pmos ad=3.8p pd=20.38u as=0 ps=0 w=20u l=0.8u
X2 VDD G VDD BX sg13_lv_pmos ad=6.8p pd=40.68u as=0 ps=0 w=20u l=0.8u
X3 A G VDD BX sg13_lv_pmos ad=1p pd=2u as=3p ps=4u w=20u l=0.8u
X4 A G VDD BX sg13_lv_pmos ad=5p pd=6u as=0 ps=0 w=20u l=0.8u
X5 VDD G A BX sg13_lv_pmos ad=0 pd=0 as=2p ps=3u w=20u l=0.8u
.ends cell
"""


def test_kit_junctions_of_one_finger():
    # as = ad = w z1 and ps = pd = 2 (w + z1), with w no less than wmin
    got = mergefingers.kit_junctions(20e-6)
    assert got["as"] == got["ad"] == pytest.approx(6.8e-12)
    assert got["ps"] == got["pd"] == pytest.approx(40.68e-6)
    got = mergefingers.kit_junctions(0.1e-6)
    assert got["as"] == pytest.approx(0.051e-12)
    assert got["pd"] == pytest.approx(0.98e-6)


def test_kit_constants_match_the_kit_model():
    models = Path(os.environ["PDK_ROOT"]) / "ihp-sg13g2/libs.tech/ngspice/models/sg13g2_moslv_mod.lib"
    text = models.read_text()
    assert "as <= 1e-50" in text
    for model in mergefingers.MOS:
        head = re.search(rf"^\.subckt {model} d g s b\n\+(.*)$", text, re.MULTILINE)
        assert head, f"no subckt {model} in {models}"
        defaults = dict(w.split("=") for w in head[1].split())
        assert float(defaults["z1"]) == mergefingers.KIT_Z1
        assert float(defaults["wmin"]) == mergefingers.KIT_WMIN


def test_a_finger_with_drain_on_source_gets_its_own_share():
    text, fingers, count = mergefingers.merge(SHARED)
    got = params(devices(text)["X0"])
    assert (fingers, count) == (6, 2)
    # three fingers of 20u, each with the kit's 6.8p and 40.68u on both sides, never the node's 1743.61p
    assert got["ng"] == "3"
    assert got["ad"] == got["as"] == "20.4p"
    assert got["pd"] == got["ps"] == "122.04u"


def test_a_finger_with_as_zero_gets_the_kit_area_and_ad_zero_stays():
    got = params(devices(mergefingers.merge(SHARED)[0])["X3"])
    # X4 (as = 0) counts with the kit's 6.8p and 40.68u on both sides in place of its own 5p and 6u,
    # and X5 is drawn the other way round with as > 0, so the kit takes its ad = 0 as written
    assert got["ng"] == "3"
    assert got["ad"] == "9.8p" and got["as"] == "9.8p"
    assert got["pd"] == "45.68u" and got["ps"] == "44.68u"


def test_merge_refuses_a_finger_without_junctions_or_with_a_garbled_line():
    with pytest.raises(SystemExit, match="X1 has no as, ps"):
        mergefingers.merge(SHARED.replace("as=0 ps=0 w=20u l=0.8u\nX2", "w=20u l=0.8u\nX2"))
    with pytest.raises(SystemExit, match="parameters of X3"):
        mergefingers.merge(SHARED.replace("ad=1p pd=2u", "ad=1p pd 2u"))
    with pytest.raises(SystemExit, match="continues"):
        mergefingers.merge(SHARED.replace("as=3p ps=4u w=20u l=0.8u", "as=3p ps=4u\n+ w=20u l=0.8u"))
