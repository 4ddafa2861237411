"""Known-answer tests of the mismatch-share tool."""
from __future__ import annotations

import numpy as np
import pytest

from meas import MeasurementError
from tools import mmshare

DECK = """\
* two instances of one cell and a device of the top
.subckt cell A B
X1 A B VSS VSS sg13_lv_nmos w=2u l=10u
X2 A B VSS rppd w=0.5u l=20u
X3 A B cap_cmim w=10u l=10u
.ends cell
.subckt hornbeam A B
Xone A B cell
Xtwo B A cell
XRL A B VSS rhigh w=1u l=200u m=1 b=0
.ends hornbeam
xdut a b hornbeam
"""


def test_numbers_with_their_scale():
    assert mmshare.number("10u") == pytest.approx(10e-6)
    assert mmshare.number("0.8u") == pytest.approx(0.8e-6)
    assert mmshare.number("1meg") == pytest.approx(1e6)
    assert mmshare.number("20") == 20.0
    with pytest.raises(ValueError):
        mmshare.number("u10")


def test_device_line_parts():
    dev = mmshare.Device("X0 IO2 g VSS VSS sg13_lv_nmos ad=0.68p w=2u l=10u pre_layout=0")
    assert (dev.name, dev.model, dev.nodes) == ("X0", "sg13_lv_nmos", ["IO2", "g", "VSS", "VSS"])
    assert dev.size("l") == pytest.approx(10e-6)
    assert dev.size("ng") == 0.0


def test_rewrite_copies_each_instance_and_switches_the_others_off():
    lines = mmshare.logical_lines(DECK)
    out = mmshare.rewrite(lines, lambda inst, dev: inst == "Xtwo" and dev.model == "sg13_lv_nmos")
    text = "\n".join(out)
    assert "Xone A B cell__Xone" in text and "Xtwo B A cell__Xtwo" in text
    one = text[text.index(".subckt cell__Xone"):text.index(".ends cell__Xone")]
    two = text[text.index(".subckt cell__Xtwo"):text.index(".ends cell__Xtwo")]
    assert "sg13_lv_nmos w=2u l=10u mm_ok=0" in one
    assert "sg13_lv_nmos w=2u l=10u\n" in two
    assert "rppd w=0.5u l=20u mm_ok=0" in two
    # a MIM takes no mm_ok; R_L at the top loses its draw
    assert "cap_cmim w=10u l=10u mm_ok" not in text
    assert "rhigh w=1u l=200u m=1 b=0 mm_ok=0" in text


def test_rewrite_keeps_every_draw_for_all():
    out = mmshare.rewrite(mmshare.logical_lines(DECK), mmshare.GROUPS["all"])
    assert "mm_ok=0" not in "\n".join(out)


def test_rewrite_refuses_a_deck_without_the_macro():
    with pytest.raises(MeasurementError):
        mmshare.rewrite(["* nothing", "R1 a 0 1k"], mmshare.GROUPS["none"])


def test_groups_pick_their_devices():
    pair = mmshare.Device("X7 b gc VSS VSS sg13_lv_nmos w=2u l=10u")
    core = mmshare.Device("X0 d2 g2 VDD BY sg13_lv_pmos w=800u l=0.8u ng=40")
    pullup = mmshare.Device("X10 VDD g2 g2 BY sg13_lv_pmos w=800u l=0.8u ng=40")
    mirror = mmshare.Device("XM5 N5 D2 VSS VSS sg13_lv_nmos w=14.2u l=28.4u ng=1 m=1")
    assert mmshare.in_sub_pair("Xsub", pair) and not mmshare.in_sub_pair("Xcore", pair)
    assert mmshare.in_core_loop("Xcore", core) and not mmshare.in_core_loop("Xcore", pullup)
    assert mmshare.in_core_followers("Xcore", pullup) and not mmshare.in_core_followers("Xcore", core)
    assert mmshare.in_gm_mirror("Xgm2", mirror) and not mmshare.in_gm_rest("Xgm2", mirror)
    # the parts split every device once
    for inst, dev in [("Xsub", pair), ("Xcore", core), ("Xcore", pullup), ("Xgm1", mirror), ("Xbias", core)]:
        assert sum(part(inst, dev) for part in mmshare.PARTS.values()) == 1


def test_kit_patch_multiplies_the_draw(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sg13g2_moslv_mod_mismatch.lib").write_text(
        "+ delvto='agauss(0, dvt/sqrt(m*l*w*1e12), (mm_ok != 1 ? 0 : 1))'\n")
    (models / "resistors_mod_mismatch.lib").write_text("+nsmm_rsh='gauss(1, 1, (mm_ok != 1 ? 0 : 1))'\n")
    (models / "cornerMOSlv.lib").write_text("* corner\n")
    kit = tmp_path / "kit"
    mmshare.patch_kit(models, kit)
    mos = (kit / "sg13g2_moslv_mod_mismatch.lib").read_text()
    assert "(0 + (agauss(0, dvt/sqrt(m*l*w*1e12), 1) - (0))*(mm_ok != 1 ? 0 : 1))" in mos
    assert "(1 + (gauss(1, 1, 1) - (1))*(mm_ok != 1 ? 0 : 1))" in (kit / "resistors_mod_mismatch.lib").read_text()
    assert (kit / "cornerMOSlv.lib").is_symlink()


def test_kit_patch_refuses_a_file_without_the_switch(tmp_path):
    models = tmp_path / "models"
    models.mkdir()
    (models / "sg13g2_moslv_mod_mismatch.lib").write_text("+ delvto='agauss(0, 1, 1)'\n")
    with pytest.raises(MeasurementError):
        mmshare.patch_kit(models, tmp_path / "kit")


def write_walk(path, iout):
    path.write_text("".join(f"{k:.10e} {v:.10e}\n" for k, v in enumerate(iout)))


def test_terms_read_the_walk(tmp_path):
    # input 1 at +FS reads +30 nA and at -FS -10 nA: odd term +20; input 2 the other way round
    write_walk(tmp_path / "feedthru.dat", np.array([0, 30, 0, -10, 0, -10, 0, 30, 0]) * 1e-9)
    in1, in2 = mmshare.terms(tmp_path)
    assert in1 == pytest.approx(20.0) and in2 == pytest.approx(-20.0)


def test_terms_refuse_a_short_or_missing_walk(tmp_path):
    write_walk(tmp_path / "feedthru.dat", np.zeros(5))
    with pytest.raises(MeasurementError):
        mmshare.terms(tmp_path)
    with pytest.raises(MeasurementError):
        mmshare.terms(tmp_path / "nowhere")


def test_spreads_and_additivity_known_answer():
    nominal = np.full((4, 2), 0.5)
    parts = {g: np.zeros((4, 2)) + nominal for g in mmshare.PARTS}
    parts["sub_pair"] = nominal + np.array([[2, 2], [-2, -2], [2, 2], [-2, -2]])
    parts["core_loop"] = nominal + np.array([[4, 0], [4, 0], [-4, 0], [-4, 0]])
    whole = nominal + parts["sub_pair"] - nominal + parts["core_loop"] - nominal
    table = {"all": whole, "none": nominal, **parts}
    s = mmshare.spreads(table)
    assert s["sub_pair"] == pytest.approx((np.std([2, -2, 2, -2], ddof=1),) * 2)
    assert s["core_loop"][0] == pytest.approx(np.std([4, 4, -4, -4], ddof=1))
    assert s["core_loop"][1] == 0.0
    assert mmshare.additivity(table) == pytest.approx((0.0, 0.0), abs=1e-12)
    # a whole draw that is off by 3 nA on input 1 only shows there
    table["all"] = whole + np.array([3.0, 0.0])
    assert mmshare.additivity(table) == pytest.approx((3.0, 0.0))


def test_spreads_and_additivity_refuse_short_tables():
    with pytest.raises(MeasurementError):
        mmshare.spreads({"all": np.zeros((1, 2))})
    with pytest.raises(MeasurementError):
        mmshare.additivity({"all": np.zeros((3, 2))})


def test_swap_cell_replaces_one_subckt():
    cells = ".subckt a X\nR1 X 0 1k\n.ends a\n.subckt b Y\nR2 Y 0 2k\n.ends b\n"
    out = mmshare.swap_cell(cells, "* new b\n.subckt b Y\nR2 Y 0 3k\n+ m=1\n.ends b\n")
    assert "R2 Y 0 3k m=1" in out and "2k" not in out and "R1 X 0 1k" in out
    with pytest.raises(MeasurementError):
        mmshare.swap_cell(cells, ".subckt c Z\n.ends c\n")
    with pytest.raises(MeasurementError):
        mmshare.swap_cell(cells, "R9 a 0 1\n")
