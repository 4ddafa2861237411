"""Known-answer tests of the case benches' post scripts."""
from __future__ import annotations

import numpy as np
import pytest

from meas import cli

FS = 500e-9


def figures(out):
    """The `name = number` lines of a post script's output."""
    return {name: float(value) for name, value in (line.split(" = ") for line in out.splitlines() if " = " in line)}


def run(kind, d, capsys):
    code = cli.main([kind, "--dir", str(d)])
    captured = capsys.readouterr()
    return code, figures(captured.out), captured.err


def write_case(path, number, *values):
    path.write_text(" ".join(f"{number:.10e} {v:.10e}" for v in values) + "\n")


def write_path(path, points, *columns):
    path.write_text("".join(" ".join(f"{p:.10e} {c[k]:.10e}" for c in columns) + "\n"
                            for k, p in enumerate(points)))


# ---- bw ---------------------------------------------------------------------------------------------
def write_bw(d, load, cases):
    write_case(d / "bw_load", 0, *load)
    for c, (f3, dp) in enumerate(cases, 1):
        write_case(d / f"bw_case{c}", c, f3, dp)


@pytest.mark.parametrize("low", [1, 2, 3, 4])
def test_bw_picks_the_lowest_case_wherever_it_stands(tmp_path, capsys, low):
    f3 = {c: 400e3 + 50e3 * c for c in range(1, 5)}
    f3[low] = 150e3
    write_bw(tmp_path, (450e3, -12.0), [(f3[c], -20.0 - c) for c in range(1, 5)])
    code, got, _ = run("bw", tmp_path, capsys)
    assert code == 0
    assert got["f3db_khz"] == pytest.approx(150.0, rel=1e-9)
    assert got[f"f3db_khz_case{low}"] == pytest.approx(150.0, rel=1e-9)
    assert got["load_f3db_khz"] == pytest.approx(450.0, rel=1e-9)


def test_bw_phases_take_the_load_out_with_sign(tmp_path, capsys):
    write_bw(tmp_path, (450e3, -12.0), [(300e3, -22.0), (380e3, -25.0), (350e3, -19.0), (510e3, -8.0)])
    code, got, _ = run("bw", tmp_path, capsys)
    assert code == 0
    assert got["load_phase100k_deg"] == pytest.approx(-12.0)
    assert got["phase100k_deg_case2"] == pytest.approx(-25.0)
    assert got["inner_phase100k_deg_case1"] == pytest.approx(-10.0)
    assert got["inner_phase100k_deg_case4"] == pytest.approx(4.0)
    assert got["f3db_khz"] == pytest.approx(300.0)


@pytest.mark.parametrize("damage", ["missing", "swapped", "garbled", "nan", "zero", "two rows"])
def test_bw_refuses_a_lost_or_damaged_case(tmp_path, capsys, damage):
    write_bw(tmp_path, (450e3, -12.0), [(300e3, -22.0), (380e3, -25.0), (350e3, -19.0), (510e3, -8.0)])
    target = tmp_path / "bw_case3"
    if damage == "missing":
        target.unlink()
    elif damage == "swapped":
        write_case(target, 2, 350e3, -19.0)
    elif damage == "garbled":
        target.write_text(" 3.0 3.5e5 3.0\n")
    elif damage == "nan":
        write_case(target, 3, float("nan"), -19.0)
    elif damage == "zero":
        write_case(target, 3, 0.0, -19.0)
    else:
        target.write_text(target.read_text() * 2)
    code, got, err = run("bw", tmp_path, capsys)
    assert code == 1
    assert "bw_case3" in err
    assert "f3db_khz" not in got


def test_bw_refuses_a_missing_load(tmp_path, capsys):
    write_bw(tmp_path, (450e3, -12.0), [(300e3, -22.0), (380e3, -25.0), (350e3, -19.0), (510e3, -8.0)])
    (tmp_path / "bw_load").unlink()
    code, got, err = run("bw", tmp_path, capsys)
    assert code == 1 and "bw_load" in err and not got


# ---- feedthru ---------------------------------------------------------------------------------------
def feedthru_walk(in1pos=1.9e-9, in1neg=-2.3e-9, in2pos=2.9e-9, in2neg=-1.3e-9, zero=-0.2e-9):
    """The output along the path, at zero input between the single-input points."""
    return np.array([zero, in1pos, zero + 0.05e-9, in1neg, zero, in2pos, zero, in2neg, zero])


@pytest.mark.parametrize("worst, value", [(1, 4e-9), (3, -4e-9), (5, 4e-9), (7, -4e-9)])
def test_feedthru_picks_the_largest_single_input_output(tmp_path, capsys, worst, value):
    iout = feedthru_walk()
    iout[worst] = value
    write_path(tmp_path / "feedthru.dat", np.arange(9.0), iout)
    code, got, _ = run("feedthru", tmp_path, capsys)
    assert code == 0
    assert got["max_na"] == pytest.approx(4.0, rel=1e-9)
    name = {1: "in1_pos_na", 3: "in1_neg_na", 5: "in2_pos_na", 7: "in2_neg_na"}[worst]
    assert got[name] == pytest.approx(4.0, rel=1e-9)


def test_feedthru_known_terms_and_spread(tmp_path, capsys):
    write_path(tmp_path / "feedthru.dat", np.arange(9.0), feedthru_walk())
    code, got, _ = run("feedthru", tmp_path, capsys)
    assert code == 0
    assert got["in1_pos_na"] == pytest.approx(1.9)
    assert got["in1_neg_na"] == pytest.approx(2.3)
    assert got["in2_neg_na"] == pytest.approx(1.3)
    assert got["max_na"] == pytest.approx(2.9)
    # odd terms are signed: (I(+) - I(-))/2
    assert got["in1_term_na"] == pytest.approx((1.9 + 2.3) / 2)
    assert got["in2_term_na"] == pytest.approx((2.9 + 1.3) / 2)
    assert got["zero_spread_na"] == pytest.approx(0.05)


def test_feedthru_odd_term_follows_the_sign(tmp_path, capsys):
    # an output that moves against the input gives a negative term
    write_path(tmp_path / "feedthru.dat", np.arange(9.0),
               feedthru_walk(in1pos=-1.0e-9, in1neg=3.0e-9, in2pos=0.5e-9, in2neg=0.5e-9))
    code, got, _ = run("feedthru", tmp_path, capsys)
    assert code == 0
    assert got["in1_term_na"] == pytest.approx(-2.0)
    assert got["in2_term_na"] == pytest.approx(0.0, abs=1e-9)
    assert got["max_na"] == pytest.approx(3.0)


@pytest.mark.parametrize("damage", ["short", "strayed", "garbled", "nan", "missing"])
def test_feedthru_refuses_a_broken_path(tmp_path, capsys, damage):
    points, iout = np.arange(9.0), feedthru_walk()
    if damage == "short":
        points, iout = points[:7], iout[:7]
    if damage == "strayed":
        points = points * 0.5
    write_path(tmp_path / "feedthru.dat", points, iout)
    if damage == "garbled":
        (tmp_path / "feedthru.dat").write_text((tmp_path / "feedthru.dat").read_text().replace("e-09", "e-0x", 1))
    if damage == "nan":
        iout[4] = float("nan")
        write_path(tmp_path / "feedthru.dat", points, iout)
    if damage == "missing":
        (tmp_path / "feedthru.dat").unlink()
    code, got, err = run("feedthru", tmp_path, capsys)
    assert code == 1 and "feedthru.dat" in err and not got


# ---- power and noise --------------------------------------------------------------------------------
@pytest.mark.parametrize("first, second", [(-42e-6, -48.5e-6), (-48.5e-6, -42e-6)])
def test_power_picks_the_larger_case_in_either_order(tmp_path, capsys, first, second):
    write_case(tmp_path / "power_case1", 1, first, 1.2)
    write_case(tmp_path / "power_case2", 2, second, 1.2)
    code, got, _ = run("power", tmp_path, capsys)
    assert code == 0
    assert got["uw"] == pytest.approx(58.2, rel=1e-9)
    assert got["uw_case1"] == pytest.approx(-first * 1.2e6, rel=1e-9)
    assert got["uw_case2"] == pytest.approx(-second * 1.2e6, rel=1e-9)


def test_power_uses_the_run_supply(tmp_path, capsys):
    write_case(tmp_path / "power_case1", 1, -40e-6, 1.32)
    write_case(tmp_path / "power_case2", 2, -30e-6, 1.32)
    code, got, _ = run("power", tmp_path, capsys)
    assert code == 0 and got["uw"] == pytest.approx(52.8, rel=1e-9)


@pytest.mark.parametrize("damage", ["missing", "sinks", "swapped", "nan", "garbled"])
def test_power_refuses_a_lost_or_wrong_case(tmp_path, capsys, damage):
    write_case(tmp_path / "power_case1", 1, -42e-6, 1.2)
    target = tmp_path / "power_case2"
    if damage == "missing":
        pass
    elif damage == "sinks":
        write_case(target, 2, 48.5e-6, 1.2)
    elif damage == "swapped":
        write_case(target, 1, -48.5e-6, 1.2)
    elif damage == "nan":
        write_case(target, 2, float("nan"), 1.2)
    else:
        target.write_text(" 2 -4.85e-05 2\n")
    code, got, err = run("power", tmp_path, capsys)
    assert code == 1 and "power_case2" in err
    assert "uw" not in got


@pytest.mark.parametrize("first, second", [(0.573e-3, 1.04e-3), (1.04e-3, 0.573e-3)])
def test_noise_picks_the_larger_case_in_either_order(tmp_path, capsys, first, second):
    write_case(tmp_path / "noise_case1", 1, first, 300e3)
    write_case(tmp_path / "noise_case2", 2, second, 300e3)
    code, got, _ = run("noise", tmp_path, capsys)
    assert code == 0
    assert got["irms_na"] == pytest.approx(1.04e-3 / 300e3 * 1e9, rel=1e-5)  # 3.47 nA
    assert got["irms_na_case1"] == pytest.approx(first / 300e3 * 1e9, rel=1e-5)


@pytest.mark.parametrize("damage", ["missing", "no load", "nan", "swapped"])
def test_noise_refuses_a_lost_or_wrong_case(tmp_path, capsys, damage):
    write_case(tmp_path / "noise_case2", 2, 1.04e-3, 300e3)
    target = tmp_path / "noise_case1"
    if damage == "no load":
        write_case(target, 1, 0.57e-3, 0.0)
    elif damage == "nan":
        write_case(target, 1, float("nan"), 300e3)
    elif damage == "swapped":
        write_case(target, 2, 0.57e-3, 300e3)
    code, got, err = run("noise", tmp_path, capsys)
    assert code == 1 and "noise_case1" in err
    assert "irms_na" not in got


# ---- testmode ---------------------------------------------------------------------------------------
def write_testmode(d, readings):
    write_path(d / "testmode.dat", np.arange(float(len(readings))), np.array(readings))


def test_testmode_known_errors_after_the_zero_reading(tmp_path, capsys):
    z = 2.5e-9
    write_testmode(tmp_path, [z, z + 470e-9, z - 485e-9, z - 490e-9, z + 505e-9])
    code, got, _ = run("testmode", tmp_path, capsys)
    assert code == 0
    assert got["zero_na"] == pytest.approx(2.5)
    assert got["err_pp_pct"] == pytest.approx(6.0)
    assert got["err_pn_pct"] == pytest.approx(3.0)
    assert got["err_np_pct"] == pytest.approx(2.0)
    assert got["err_nn_pct"] == pytest.approx(1.0)
    assert got["err_pct"] == pytest.approx(6.0)


@pytest.mark.parametrize("worst", [1, 2, 3, 4])
def test_testmode_picks_the_worst_step_wherever_it_stands(tmp_path, capsys, worst):
    signs = [0, 1, -1, -1, 1]
    readings = [0.0] + [s * 495e-9 for s in signs[1:]]
    readings[worst] = signs[worst] * 460e-9
    write_testmode(tmp_path, readings)
    code, got, _ = run("testmode", tmp_path, capsys)
    assert code == 0 and got["err_pct"] == pytest.approx(8.0)


@pytest.mark.parametrize("swap", [(1, 2), (3, 4), (1, 4)])
def test_testmode_catches_swapped_steps(tmp_path, capsys, swap):
    readings = [0.0, 500e-9, -500e-9, -500e-9, 500e-9]
    a, b = swap
    readings[a], readings[b] = readings[b], readings[a]
    write_testmode(tmp_path, readings)
    code, got, _ = run("testmode", tmp_path, capsys)
    assert code == 0
    # (1, 4) swaps two steps of one sign, which reads the same; the others are wrong-signed and read 200%
    assert got["err_pct"] == pytest.approx(0.0 if swap == (1, 4) else 200.0, abs=1e-9)


@pytest.mark.parametrize("count", [4, 6])
def test_testmode_refuses_a_reading_lost_or_extra(tmp_path, capsys, count):
    write_testmode(tmp_path, [0.0, 500e-9, -500e-9, -500e-9, 500e-9, 0.0][:count])
    code, got, err = run("testmode", tmp_path, capsys)
    assert code == 1 and "testmode.dat" in err and not got


# ---- quadrants --------------------------------------------------------------------------------------
def write_quadrants(d, corners, vout=None, vdsn=None, vsdp=None, vsdq=None):
    """corners: the output at (+,+) (-,+) (-,-) (+,-); the halfway points lie between."""
    c = list(corners)
    iout = np.array([c[0], (c[0] + c[1]) / 2, c[1], (c[1] + c[2]) / 2, c[2], (c[2] + c[3]) / 2, c[3]])
    n = len(iout)
    vout = np.full(n, 0.5) if vout is None else np.asarray(vout)
    vdsn = np.full(n, 0.1) if vdsn is None else np.asarray(vdsn)
    vsdp = np.full(n, 0.3) if vsdp is None else np.asarray(vsdp)
    vsdq = np.full(n, 0.3) if vsdq is None else np.asarray(vsdq)
    write_path(d / "quadrants.dat", np.arange(0.0, 3.01, 0.5), iout, vout, vdsn, vsdp, vsdq)


def test_quadrants_known_answer(tmp_path, capsys):
    write_quadrants(tmp_path, [467e-9, -479e-9, 491e-9, -477e-9],
                    vout=[0.64, 0.5, 0.36, 0.5, 0.62, 0.5, 0.37],
                    vdsn=[0.2, 0.1, 0.03, 0.1, 0.2, 0.1, 0.04],
                    vsdp=[0.31, 0.4, 0.5, 0.4, 0.33, 0.4, 0.5],
                    vsdq=[0.5, 0.4, 0.32, 0.4, 0.5, 0.4, 0.305])
    code, got, _ = run("quadrants", tmp_path, capsys)
    assert code == 0
    assert got["pp_na"] == pytest.approx(467)
    assert got["np_na"] == pytest.approx(-479)
    assert got["nn_na"] == pytest.approx(491)
    assert got["pn_na"] == pytest.approx(-477)
    assert got["err_pct"] == pytest.approx(6.6)
    assert got["out_min_v"] == pytest.approx(0.36)
    assert got["out_max_v"] == pytest.approx(0.64)
    assert got["vds_out_casc_min_v"] == pytest.approx(0.03)
    assert got["vsd_io1_casc_min_v"] == pytest.approx(0.305)


@pytest.mark.parametrize("worst", [0, 1, 2, 3])
def test_quadrants_picks_the_worst_corner_wherever_it_stands(tmp_path, capsys, worst):
    corners = [495e-9, -495e-9, 495e-9, -495e-9]
    corners[worst] *= 0.8
    write_quadrants(tmp_path, corners)
    code, got, _ = run("quadrants", tmp_path, capsys)
    assert code == 0 and got["err_pct"] == pytest.approx(20.8)


@pytest.mark.parametrize("which", ["vsdp", "vsdq"])
def test_quadrants_headroom_takes_either_cascode(tmp_path, capsys, which):
    low = np.array([0.4, 0.4, 0.4, 0.25, 0.4, 0.4, 0.4])
    kwargs = {which: low}
    write_quadrants(tmp_path, [500e-9, -500e-9, 500e-9, -500e-9], **kwargs)
    code, got, _ = run("quadrants", tmp_path, capsys)
    assert code == 0 and got["vsd_io1_casc_min_v"] == pytest.approx(0.25)


def test_quadrants_wrong_signed_product_reads_over_100pct(tmp_path, capsys):
    write_quadrants(tmp_path, [-500e-9, 500e-9, -500e-9, 500e-9])
    code, got, _ = run("quadrants", tmp_path, capsys)
    assert code == 0 and got["err_pct"] == pytest.approx(200.0)


@pytest.mark.parametrize("damage", ["short", "missing", "nan"])
def test_quadrants_refuses_a_broken_path(tmp_path, capsys, damage):
    write_quadrants(tmp_path, [500e-9, -500e-9, 500e-9, -500e-9])
    path = tmp_path / "quadrants.dat"
    if damage == "short":
        path.write_text("".join(path.read_text().splitlines(keepends=True)[:5]))
    elif damage == "missing":
        path.unlink()
    else:
        path.write_text(path.read_text().replace("5.0000000000e-01", "nan", 1))
    code, got, err = run("quadrants", tmp_path, capsys)
    assert code == 1 and "quadrants.dat" in err and not got


# ---- dac ----------------------------------------------------------------------------------------------
def write_dac(d, rows):
    """rows: (code, ib2, iref) in the order written"""
    (d / "dac.dat").write_text("".join(f"{c:.10e} {i:.10e} {c:.10e} {r:.10e}\n" for c, i, r in rows))


LAW = {32: 2.0e-6, 0: 1.3e-6, 63: 3.1e-6}


@pytest.mark.parametrize("order", [(32, 0, 63), (63, 32, 0)])
def test_dac_known_range_in_any_order(tmp_path, capsys, order):
    # K follows 1/IB2: up 2.0/1.3 - 1 = 53.85%, down 1 - 2.0/3.1 = 35.48%
    write_dac(tmp_path, [(c, LAW[c], 2e-6) for c in order])
    code, got, _ = run("dac", tmp_path, capsys)
    assert code == 0
    assert got["k_up_pct"] == pytest.approx(53.846, abs=1e-3)
    assert got["k_down_pct"] == pytest.approx(35.484, abs=1e-3)
    assert got["r_g32"] == pytest.approx(1.0)


def test_dac_divides_each_code_by_its_own_reference(tmp_path, capsys):
    # IREF 5% low at code 63 only: r(63) = 3.1/1.9, the fall 1 - 1.0*1.9/3.1 = 38.71%
    write_dac(tmp_path, [(32, 2.0e-6, 2e-6), (0, 1.3e-6, 2e-6), (63, 3.1e-6, 1.9e-6)])
    code, got, _ = run("dac", tmp_path, capsys)
    assert code == 0 and got["k_down_pct"] == pytest.approx(38.710, abs=1e-3)


def test_dac_law_the_wrong_way_reads_negative(tmp_path, capsys):
    # the two ends swapped: K rises with the code, both figures negative and the rows fail
    write_dac(tmp_path, [(32, 2.0e-6, 2e-6), (0, 3.1e-6, 2e-6), (63, 1.3e-6, 2e-6)])
    code, got, _ = run("dac", tmp_path, capsys)
    assert code == 0
    assert got["k_up_pct"] == pytest.approx(-35.484, abs=1e-3)
    assert got["k_down_pct"] == pytest.approx(-53.846, abs=1e-3)


def test_dac_with_half_the_log_span_reads_its_own_range(tmp_path, capsys):
    # a DAC with half the span in log terms: r(0) = 1/sqrt(2/1.3), r(63) = sqrt(3.1/2)
    write_dac(tmp_path, [(32, 2.0e-6, 2e-6), (0, 2e-6 * (1.3 / 2) ** 0.5, 2e-6), (63, 2e-6 * (3.1 / 2) ** 0.5, 2e-6)])
    code, got, _ = run("dac", tmp_path, capsys)
    assert code == 0
    assert got["k_up_pct"] == pytest.approx(24.035, abs=1e-3)
    assert got["k_down_pct"] == pytest.approx(19.678, abs=1e-3)


@pytest.mark.parametrize("damage", ["missing", "dead", "sourcing", "no_ref", "code_lost", "code_twice",
                                    "wrong_code", "garbled"])
def test_dac_refuses_a_broken_run(tmp_path, capsys, damage):
    rows = [(32, 2.0e-6, 2e-6), (0, 1.3e-6, 2e-6), (63, 3.1e-6, 2e-6)]
    if damage == "dead":
        rows[2] = (63, 1e-12, 2e-6)
    elif damage == "sourcing":
        rows[1] = (0, -1.3e-6, 2e-6)
    elif damage == "no_ref":
        rows[0] = (32, 2.0e-6, 0.0)
    elif damage == "code_lost":
        rows = rows[:2]
    elif damage == "code_twice":
        rows[2] = (0, 1.3e-6, 2e-6)
    elif damage == "wrong_code":
        rows[2] = (62, 3.1e-6, 2e-6)
    write_dac(tmp_path, rows)
    path = tmp_path / "dac.dat"
    if damage == "missing":
        path.unlink()
    elif damage == "garbled":
        path.write_text(path.read_text().replace("3.1000000000e-06", "3.1e-6x", 1))
    code, got, err = run("dac", tmp_path, capsys)
    assert code == 1 and "dac.dat" in err
    assert "k_up_pct" not in got and "k_down_pct" not in got
