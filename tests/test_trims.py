"""Known-answer runs of the gain and offset trims through ngspice, with the macro stood in."""
from __future__ import annotations

import math
import os
import re
import shutil
import subprocess
from pathlib import Path

import pytest

from meas import cli

ROOT = Path(__file__).resolve().parent.parent
KNOM = 12.5e-6
DAC_RATIO = 2.48
LSB_NOM = 4e-9

# The stand-in has the macro's pins and the real R_L (the trims read its r_dc), and drives OUT with
#   I = K(G)*Vid1*Vid2 + f1*Vid1 + f2*Vid2 + I0 + LSB*OS,
#   K(G) = K32*(1 + tk*(T - 27))*(1 + vk*(VDD - 1.2))*DAC_RATIO^(-slope*(G - 32)/63),
#   I0 = i0*(1 + tk*(T - 27)), LSB = lsb*(1 + vk*(VDD - 1.2)).
# G and OS are decoded from the pins as fractions of VDD, so a code pin at the wrong level reads as a wrong code.
STAND_IN = """* stand-in for the macro: the output follows known laws of the code pins
.subckt hornbeam VDD VSS INP1 INN1 INP2 INN2 IREF OUT VREF G0 G1 G2 G3 G4 G5 OSS OS0 OS1 OS2 OS3 OS4 OS5
+ TEST_EN TCK
BG gain 0 V='(v(G0) + 2*v(G1) + 4*v(G2) + 8*v(G3) + 16*v(G4) + 32*v(G5))/v(VDD)'
BO os 0 V='(1 - 2*v(OSS)/v(VDD))*(v(OS0) + 2*v(OS1) + 4*v(OS2) + 8*v(OS3) + 16*v(OS4) + 32*v(OS5))/v(VDD)'
BK k 0 V='{k32}*(1 + {tk}*(temper - 27))*(1 + {vk}*(v(VDD) - 1.2))*exp(-{slope}*(v(gain) - 32)/63*ln({ratio}))'
BOUT VREF OUT I='v(k)*(v(INP1) - v(INN1))*(v(INP2) - v(INN2)) + {f1}*(v(INP1) - v(INN1))
+ + {f2}*(v(INP2) - v(INN2)) + {i0}*(1 + {tk}*(temper - 27)) + {lsb}*(1 + {vk}*(v(VDD) - 1.2))*v(os)'
XRL OUT VREF VSS rhigh w=1u l=200u m=1 b=0
.ends
xdut vdd vss inp1 inn1 inp2 inn2 iref out vref g0 g1 g2 g3 g4 g5 oss os0 os1 os2 os3 os4 os5 ten tck hornbeam
"""
LAW = {"k32": KNOM, "tk": 0.0, "vk": 0.0, "slope": 1.0, "f1": 0.0, "f2": 0.0, "i0": 0.0, "lsb": LSB_NOM}


def kit_models() -> Path:
    """The kit's ngspice folder; a run without it fails, since the trims read the kit's R_L."""
    pdk = os.environ.get("PDK_ROOT")
    if not pdk:
        pytest.fail("PDK_ROOT is not set: the trims' known-answer runs need the kit's rhigh model")
    models = Path(pdk) / "ihp-sg13g2" / "libs.tech" / "ngspice"
    if not (models / "osdi" / "r3_cmc.osdi").is_file():
        pytest.fail(f"no r3_cmc.osdi under {models}")
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    return models


def inline(path: Path, stand_in: str) -> str:
    """The deck with its includes pasted in, as the sign-off assembles it, and the macro's placement replaced."""
    lines = []
    for line in path.read_text().splitlines():
        m = re.match(r"\.include\s+\$ROOT/(\S+)", line.strip(), re.IGNORECASE)
        if not m:
            lines.append(line)
        elif m.group(1) == "benches/common/dut.spice":
            lines.append(stand_in)
        else:
            lines.append(inline(ROOT / m.group(1), stand_in))
    return "\n".join(lines)


def run_bench(tmp_path: Path, bench: str, law: dict, temp: float = 27, vdd: float = 1.2, post: str | None = None):
    """Run benches/BENCH.sp on the stand-in at temp and vdd; return (exit status, figures, log)."""
    models = kit_models()
    body = inline(ROOT / "benches" / f"{bench}.sp", STAND_IN.format(ratio=DAC_RATIO, **{**LAW, **law}))
    title, rest = body.split("\n", 1)
    deck = "\n".join([
        title,
        f".lib {models}/models/cornerRES.lib res_typ",
        f".temp {temp}",
        f".param vdd={vdd}",
        ".option method=gear reltol=1e-4",
        rest])
    (tmp_path / "run.sp").write_text(deck)
    (tmp_path / ".spiceinit").write_text(
        f"set num_threads=1\nset ng_nomodcheck\nset numdgt=10\nosdi {models}/osdi/r3_cmc.osdi\n")
    print(f"running {bench} on the stand-in at {temp} C and {vdd} V")
    done = subprocess.run(["ngspice", "-b", "run.sp"], cwd=tmp_path, capture_output=True, text=True, timeout=300)
    log = done.stdout + done.stderr
    got = {}
    for line in log.splitlines():
        m = re.fullmatch(r"\s*(\w+)\s*=\s*(\S+)\s*", line)
        if m:
            try:
                got[m.group(1)] = float(m.group(2))
            except ValueError:
                pass
    code = done.returncode
    if code == 0 and post:
        code = cli.main([post, "--dir", str(tmp_path)])
    return code, got, log


# ---- the gain law, independently of the trim's search ----------------------------------------------
def k_of(code, law, temp=27.0, vdd=1.2):
    law = {**LAW, **law}
    return (law["k32"] * (1 + law["tk"] * (temp - 27)) * (1 + law["vk"] * (vdd - 1.2))
            * DAC_RATIO ** (-law["slope"] * (code - 32) / 63))


def best_gain_code(law):
    return min(range(64), key=lambda g: abs(k_of(g, law) / KNOM - 1))


def k32_for(prediction):
    """K at code 32 for which the DAC's nominal law predicts `prediction` (a code, not rounded)."""
    return KNOM * DAC_RATIO ** ((prediction - 32) / 63)


# The trim carries K between passes in ngspice string variables, rounded to six digits, so the percentages
# below hold to 2e-3 % (a step of the stand-in's DAC is 2.48^(1/63) - 1 = 1.45 %).
GAIN_TOL = 2e-3

# name: (law, code the trim must keep)
GAIN_CASES = {
    # the nominal law: the prediction 42 is the best code, 0.3 of a step away, and no neighbour is tried
    "predicted": ({"k32": k32_for(42.3)}, 42),
    # the DAC is 7% weaker than the nominal law: the prediction 42 is a step short, and its neighbour 43 is kept
    "neighbour": ({"k32": k32_for(42.3), "slope": 0.93}, 43),
    # the prediction 65 is clamped to the last code, whose neighbour is itself
    "top end": ({"k32": k32_for(65.0)}, 63),
    # the prediction -1 is clamped to code 0
    "bottom end": ({"k32": k32_for(-1.2)}, 0),
}


@pytest.mark.parametrize("case", GAIN_CASES)
def test_gain_trim_keeps_the_best_code_at_27c(tmp_path, case):
    law, want = GAIN_CASES[case]
    assert best_gain_code(law) == want
    code, got, log = run_bench(tmp_path, "gain", {**law, "i0": 3e-9})
    assert code == 0, log[-2000:]
    assert got["code"] == want
    assert got["err_pct"] == pytest.approx((k_of(want, law) / KNOM - 1) * 100, abs=GAIN_TOL)
    assert got["untrimmed_pct"] == pytest.approx((k_of(32, law) / KNOM - 1) * 100, abs=GAIN_TOL)

    # the steps to both neighbours, where there are neighbours
    above, below = min(63, want + 1), max(0, want - 1)
    assert got["step_above_pct"] == pytest.approx(abs(k_of(above, law) / k_of(want, law) - 1) * 100, abs=GAIN_TOL)
    assert got["step_below_pct"] == pytest.approx(abs(k_of(below, law) / k_of(want, law) - 1) * 100, abs=GAIN_TOL)


def test_gain_trim_finds_the_code_at_27c_and_reports_the_run_conditions(tmp_path):
    # K rises 0.2 %/K and 10 %/V: the code found at 27 C and 1.2 V differs from the best one at 70 C and 1.32 V
    law = {"k32": k32_for(38.4), "slope": 0.95, "tk": 2e-3, "vk": 0.1, "i0": -5e-9}
    want = best_gain_code(law)
    assert want == 39
    hot = {"temp": 70.0, "vdd": 1.32}
    assert min(range(64), key=lambda g: abs(k_of(g, law, **hot) / KNOM - 1)) != want
    code, got, log = run_bench(tmp_path, "gain", law, temp=70, vdd=1.32)
    assert code == 0, log[-2000:]
    assert got["code"] == want
    assert got["err_pct"] == pytest.approx((k_of(want, law, **hot) / KNOM - 1) * 100, abs=GAIN_TOL)
    assert got["untrimmed_pct"] == pytest.approx((k_of(32, law, **hot) / KNOM - 1) * 100, abs=GAIN_TOL)
    assert "step_above_pct" not in got


# ---- the offset law --------------------------------------------------------------------------------
def i_of(code, law, temp=27.0, vdd=1.2):
    law = {**LAW, **law}
    return law["i0"] * (1 + law["tk"] * (temp - 27)) + law["lsb"] * (1 + law["vk"] * (vdd - 1.2)) * code


def best_offset_code(law):
    return min(range(-63, 64), key=lambda c: abs(i_of(c, law)))


# name: (law, code the trim must keep, codes measured)
OFFSET_CASES = {
    # the nominal step predicts -3, the best code, and the measured step agrees
    "predicted": ({"i0": 10.2e-9}, -3, 2),
    # a step of 3 nA: the prediction 10 leaves -10 nA, and the measured step gives 13
    "corrected": ({"i0": -40e-9, "lsb": 3e-9}, 13, 3),
    # the prediction 73 is clamped to the last code 63
    "top end": ({"i0": -290e-9, "lsb": 4.5e-9}, 63, 2),
    "bottom end": ({"i0": 290e-9, "lsb": 4.5e-9}, -63, 2),
    # an offset under half a step: the neighbour is measured for the step, and code 0 is kept
    "kept zero": ({"i0": 1.5e-9}, 0, 2),
}


@pytest.mark.parametrize("case", OFFSET_CASES)
def test_offset_trim_keeps_the_best_code(tmp_path, case):
    law, want, measured = OFFSET_CASES[case]
    assert best_offset_code(law) == want
    code, got, log = run_bench(tmp_path, "offset", law)
    assert code == 0, log[-2000:]
    assert got["os_code"] == want
    assert got["os_codes_measured"] == measured
    assert got["untrimmed_27c_na"] == pytest.approx(law["i0"] * 1e9, abs=1e-4)
    assert got["os_lsb_na"] == pytest.approx(law.get("lsb", LSB_NOM) * 1e9, rel=1e-5)
    assert got["trimmed_27c_na"] == pytest.approx(i_of(want, law) * 1e9, abs=1e-4)
    assert got["abs_na"] == pytest.approx(abs(i_of(want, law)) * 1e9, abs=1e-4)


def test_offset_trim_at_27c_then_the_output_at_the_run_conditions(tmp_path):
    # the offset doubles from 27 C to 77 C and the step grows 10 %/V: trimmed at 27 C, read at 77 C and 1.32 V
    law = {"i0": -40e-9, "lsb": 3e-9, "tk": 0.02, "vk": 0.1}
    code, got, log = run_bench(tmp_path, "offset", law, temp=77, vdd=1.32)
    assert code == 0, log[-2000:]
    assert got["os_code"] == 13
    assert got["untrimmed_27c_na"] == pytest.approx(-40, abs=1e-4)
    assert got["trimmed_27c_na"] == pytest.approx(-1, abs=1e-4)
    assert got["abs_na"] == pytest.approx(abs(i_of(13, law, temp=77, vdd=1.32)) * 1e9, abs=1e-4)  # 38.9 nA


def test_offset_trim_stops_on_a_dac_that_moves_down(tmp_path):
    code, got, log = run_bench(tmp_path, "offset", {"i0": -40e-9, "lsb": -4e-9})
    assert code != 0
    assert "the offset DAC does not move the output up" in log
    assert "os_code" not in got


def test_feedthru_bench_end_to_end(tmp_path, capsys):
    # trimmed to -1 nA at 27 C (as above), then each input alone adds 5 nA/V (input 1) or -8 nA/V (input 2)
    law = {"i0": -40e-9, "lsb": 3e-9, "f1": 5e-9 / 0.2, "f2": -8e-9 / 0.2}
    code, _, log = run_bench(tmp_path, "feedthru", law, post="feedthru")
    assert code == 0, log[-2000:]
    got = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert got["in1_pos_na"] == pytest.approx(4, abs=1e-3)
    assert got["in1_neg_na"] == pytest.approx(6, abs=1e-3)
    assert got["in2_pos_na"] == pytest.approx(9, abs=1e-3)
    assert got["in2_neg_na"] == pytest.approx(7, abs=1e-3)
    assert got["max_na"] == pytest.approx(9, abs=1e-3)
    assert got["in1_term_na"] == pytest.approx(5, abs=1e-3)
    assert got["in2_term_na"] == pytest.approx(-8, abs=1e-3)
    assert got["zero_spread_na"] == pytest.approx(0, abs=1e-3)
    assert math.isfinite(got["max_na"])


def test_feedthru_bench_trims_at_27c_and_walks_at_the_run_conditions(tmp_path, capsys):
    # the feedthru bench skips the trim's own reading at the run conditions: its walk starts there, so the
    # zero output and each case carry the offset and the step at 77 C and 1.32 V with the code kept at 27 C
    law = {"i0": -40e-9, "lsb": 3e-9, "tk": 0.02, "vk": 0.1, "f1": 5e-9 / 0.2, "f2": -8e-9 / 0.2}
    code, got, log = run_bench(tmp_path, "feedthru", law, temp=77, vdd=1.32, post="feedthru")
    assert code == 0, log[-2000:]
    assert got["os_code"] == 13
    assert got["os_codes_measured"] == 3
    assert log.count("No. of Data Rows : 1") == 3
    zero = i_of(13, law, temp=77, vdd=1.32) * 1e9
    assert zero == pytest.approx(-40.54, abs=0.01)
    out = {k: float(v) for k, v in (line.split(" = ") for line in capsys.readouterr().out.splitlines() if " = " in line)}
    assert out["in1_pos_na"] == pytest.approx(abs(zero + 5), abs=1e-3)
    assert out["in1_neg_na"] == pytest.approx(abs(zero - 5), abs=1e-3)
    assert out["in2_pos_na"] == pytest.approx(abs(zero - 8), abs=1e-3)
    assert out["in2_neg_na"] == pytest.approx(abs(zero + 8), abs=1e-3)
    assert out["max_na"] == pytest.approx(abs(zero - 8), abs=1e-3)
