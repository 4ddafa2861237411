"""Known-answer tests of the layout rule check"""
from __future__ import annotations

import re
import subprocess
import sys
from pathlib import Path

import klayout.db as db
import pytest

SCRIPT = Path(__file__).resolve().parent.parent / "tools" / "rulecheck.py"

ACTIV, CONT, PSD, IND, NWELL = (1, 0), (6, 0), (14, 0), (27, 0), (31, 0)
METAL = {"Metal1": (8, 0), "Metal2": (10, 0), "Metal3": (30, 0), "Metal4": (50, 0), "TopMetal2": (134, 0)}

NUMBER = r"([-\d.]+)"
LINE = re.compile(rf"^(\S+)\s+(\S+)\s+(?:space {NUMBER} um at )?"
                  rf"\({NUMBER}, {NUMBER}\) to \({NUMBER}, {NUMBER}\) um")


# ---- helpers ------------------------------------------------------------------------------------
def draw(folder: Path, boxes: list[tuple], name: str = "TOP") -> Path:
    layout = db.Layout()
    layout.dbu = 0.001
    cell = layout.create_cell(name)
    for layer, x1, y1, x2, y2 in boxes:
        cell.shapes(layout.layer(*layer)).insert(db.DBox(x1, y1, x2, y2))
    path = folder / f"{name.lower()}.gds"
    layout.write(str(path))
    return path


def tie(x: float, y: float, contact: bool = True) -> list[tuple]:
    boxes = [(ACTIV, x, y, x + 1, y + 1), (PSD, x - 0.1, y - 0.1, x + 1.1, y + 1.1)]
    return boxes + [(CONT, x + 0.42, y + 0.42, x + 0.58, y + 0.58)] if contact else boxes


def pair(layer: str, y: float, width_a: float, width_b: float, gap: float, length: float,
         shift: float = 0) -> list[tuple]:
    top = y + width_a + gap
    return [(METAL[layer], 0, y, length, y + width_a), (METAL[layer], shift, top, shift + length, top + width_b)]


def run(path: Path, *options: str) -> subprocess.CompletedProcess:
    result = subprocess.run([sys.executable, str(SCRIPT), str(path), *options], capture_output=True, text=True,
                            timeout=120)
    print(result.stdout, result.stderr)
    return result


def violations(result: subprocess.CompletedProcess, rule: str) -> list[tuple]:
    found = []
    for line in result.stdout.splitlines():
        match = LINE.match(line)
        if match and match.group(1) == rule:
            space = float(match.group(3)) if match.group(3) else None
            found.append((match.group(2), space, *map(float, match.groups()[3:])))
    return found


def summary(result: subprocess.CompletedProcess, rule: str) -> tuple[int, int]:
    match = re.search(rf"^rule {re.escape(rule)}: (\d+) violations \((\d+) ", result.stdout, re.MULTILINE)
    assert match, f"no summary for {rule}"
    return int(match.group(1)), int(match.group(2))


# ---- LU.b ---------------------------------------------------------------------------------------
def test_tie_reach_passes_at_15_um(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, 16, 0, 17, 1)]
    # add an N+ in n-well 39 um from the tie, which LU.b must ignore
    boxes += [(NWELL, 39, -1, 43, 2), (ACTIV, 40, 0, 41, 1)]
    result = run(draw(tmp_path, boxes))

    assert result.returncode == 0
    assert summary(result, "LU.b") == (0, 1)


def test_tie_reach_fails_25_um_away_and_on_the_far_part_of_a_strip(tmp_path):
    boxes = tie(0, 0) + [(ACTIV, 26, 0, 27, 1), (ACTIV, 3, 3, 31, 4)]
    # place a P+ in n-well beside the far N+ to check that it is not taken for a tie
    boxes += [(NWELL, 23, -1, 25.5, 2), (ACTIV, 24, 0, 25, 1), (PSD, 23.9, -0.1, 25.1, 1.1)]
    result = run(draw(tmp_path, boxes))

    assert result.returncode == 1
    assert summary(result, "LU.b") == (2, 2)
    single, strip = sorted(violations(result, "LU.b"), key=lambda v: v[3])
    # check the strip's far part begins 20 um from the tie's corner (1, 1), at its top edge y = 4
    assert strip[2] == pytest.approx(1 + (20**2 - 3**2) ** 0.5, abs=0.02)
    assert strip[4] == pytest.approx(31)
    assert single[2:] == pytest.approx((26, 0, 27, 1))


def test_a_tie_without_a_contact_is_not_a_tie(tmp_path):
    # place a contact beside the bare tie, off its Activ, which must not make it a tie either
    boxes = tie(0, 0, contact=False) + [(CONT, 1.3, 0.42, 1.46, 0.58), (ACTIV, 16, 0, 17, 1)]
    failing = run(draw(tmp_path, boxes, "FAIL"))
    passing = run(draw(tmp_path, tie(0, 0) + [(ACTIV, 16, 0, 17, 1)], "PASS"))

    assert failing.returncode == 1
    assert summary(failing, "LU.b") == (1, 1)
    assert violations(failing, "LU.b")[0][2:] == pytest.approx((16, 0, 17, 1))
    assert "0 substrate ties (1 P+ areas without a contact" in failing.stdout
    assert passing.returncode == 0
    assert summary(passing, "LU.b") == (0, 1)


# ---- wide-metal spacing -------------------------------------------------------------------------
def test_metal1_wide_line_space(tmp_path):
    passing = run(draw(tmp_path, pair("Metal1", 0, 0.5, 0.2, 0.25, 2), "PASS"))
    failing = run(draw(tmp_path, pair("Metal1", 0, 0.5, 0.2, 0.2, 2), "FAIL"))

    assert passing.returncode == 0
    assert summary(passing, "M1.e")[0] == 0
    assert failing.returncode == 1
    assert violations(failing, "M1.e") == [("Metal1", 0.2, 0, 0.5, 2, 0.7)]


def test_metal1_narrow_lines_and_short_runs_are_not_wide_line_spaces(tmp_path):
    boxes = pair("Metal1", 0, 0.2, 0.2, 0.2, 2)
    boxes += [(METAL["Metal1"], 0, 10, 5, 10.5), (METAL["Metal1"], 2, 10.7, 2.8, 10.9)]
    # add two narrow lines that end 0.2 um from a wide line and run side by side, 0.2 um apart
    boxes += [(METAL["Metal1"], 0, 20, 5, 20.5), (METAL["Metal1"], 1, 20.7, 1.2, 22.7),
              (METAL["Metal1"], 1.4, 20.7, 1.6, 22.7)]
    result = run(draw(tmp_path, boxes))

    assert result.returncode == 0
    assert summary(result, "M1.e")[0] == 0


def test_metal3_wide_line_space(tmp_path):
    # add a narrow pair and a run of 0.8 um, both spaced 0.22 um
    boxes = pair("Metal3", 0, 0.5, 0.2, 0.25, 2) + pair("Metal3", 10, 0.3, 0.3, 0.22, 2)
    boxes += [(METAL["Metal3"], 0, 20, 5, 20.5), (METAL["Metal3"], 2, 20.72, 2.8, 20.92)]
    passing = run(draw(tmp_path, boxes, "PASS"))
    failing = run(draw(tmp_path, pair("Metal3", 0, 0.5, 0.2, 0.22, 2), "FAIL"))

    assert passing.returncode == 0
    assert summary(passing, "M3.e")[0] == 0
    assert failing.returncode == 1
    assert violations(failing, "M3.e") == [("Metal3", 0.22, 0, 0.5, 2, 0.72)]
    assert summary(failing, "M2.e")[0] == summary(failing, "M4.e")[0] == 0


def notched(notch: float, pitch: float = 0.9, depth: float = 0.05) -> list[tuple]:
    # cut notches into the top edge of a 5 um line of 0.5 um, 0.2 um below a neighbour
    boxes = [(METAL["Metal1"], 0, 0, 5, 0.5 - depth), (METAL["Metal1"], 0, 0.7, 5, 0.9)]
    left = 0.0
    while left < 5:
        right = min(left + pitch - notch, 5)
        boxes.append((METAL["Metal1"], left, 0.5 - depth, right, 0.5))
        left = right + notch
    return boxes


@pytest.mark.parametrize("notch", [0.05, 0.21])
def test_a_notched_wide_line_runs_its_whole_length(tmp_path, notch):
    # bridge notches narrower than the space, although no piece of the line's edge is over 0.85 um
    result = run(draw(tmp_path, notched(notch)))

    assert result.returncode == 1
    assert violations(result, "M1.e") == [("Metal1", 0.2, 0, 0.5, 5, 0.7)]
    assert "run 5.000 um" in result.stdout


@pytest.mark.parametrize("notch", [0.22, 0.3])
def test_a_notch_as_wide_as_the_space_ends_the_run(tmp_path, notch):
    result = run(draw(tmp_path, notched(notch)))

    assert result.returncode == 0
    assert summary(result, "M1.e") == (0, 1)


@pytest.mark.parametrize("near_first", [True, False])
def test_a_run_reports_its_smallest_space(tmp_path, near_first):
    # step the neighbour from 0.20 to 0.21 um along one run, in both orders
    near, far = (0, 2.5), (2.5, 5)
    if not near_first:
        near, far = far, near
    boxes = [(METAL["Metal1"], 0, 0, 5, 0.5), (METAL["Metal1"], near[0], 0.7, near[1], 0.9),
             (METAL["Metal1"], far[0], 0.71, far[1], 0.91)]
    result = run(draw(tmp_path, boxes))

    assert result.returncode == 1
    assert violations(result, "M1.e") == [("Metal1", 0.2, 0, 0.5, 5, 0.71)]


def test_two_wide_lines_facing_each_other(tmp_path):
    # report one gap once, judged on the run that the lines share
    boxes = pair("Metal2", 0, 0.5, 0.5, 0.22, 3)
    failing = run(draw(tmp_path, boxes + pair("Metal2", 10, 0.5, 0.5, 0.22, 3, 1.9), "FAIL"))
    passing = run(draw(tmp_path, pair("Metal2", 0, 0.5, 0.5, 0.24, 3) + pair("Metal2", 10, 0.5, 0.5, 0.22, 3, 2.1),
                       "PASS"))

    assert failing.returncode == 1
    assert sorted(violations(failing, "M2.e")) == [("Metal2", 0.22, 0, 0.5, 3, 0.72),
                                                   ("Metal2", 0.22, 1.9, 10.5, 3, 10.72)]
    assert passing.returncode == 0
    assert summary(passing, "M2.e") == (0, 4)


@pytest.mark.parametrize("layer, rule", [("Metal1", "M1.f"), ("Metal4", "M4.f")])
def test_very_wide_line_space(tmp_path, layer, rule):
    # add lines below the width and lines with a run of 8 um, both spaced 0.5 um
    boxes = pair(layer, 0, 12, 12, 0.65, 12) + pair(layer, 40, 8, 8, 0.5, 12) + pair(layer, 80, 12, 12, 0.5, 12, 4)
    passing = run(draw(tmp_path, boxes, "PASS"))
    failing = run(draw(tmp_path, pair(layer, 0, 12, 12, 0.5, 12), "FAIL"))

    assert passing.returncode == 0
    assert summary(passing, rule) == (0, 4)
    assert failing.returncode == 1
    assert violations(failing, rule) == [(layer, 0.5, 0, 12, 12, 12.5)]


def test_topmetal2_wide_line_space(tmp_path):
    # add lines below the width and lines with a run of 40 um, both spaced 4 um
    boxes = pair("TopMetal2", 0, 6, 6, 5.5, 60) + pair("TopMetal2", 40, 4, 4, 4, 60)
    boxes += pair("TopMetal2", 80, 6, 6, 4, 60, 20)
    passing = run(draw(tmp_path, boxes, "PASS"))
    failing = run(draw(tmp_path, pair("TopMetal2", 0, 6, 6, 4, 60), "FAIL"))

    assert passing.returncode == 0
    assert summary(passing, "TM2.bR")[0] == 0
    assert failing.returncode == 1
    assert violations(failing, "TM2.bR") == [("TopMetal2", 4.0, 0, 6, 60, 10)]


def test_topmetal2_inside_an_inductor_is_not_checked(tmp_path):
    boxes = pair("TopMetal2", 0, 6, 6, 4, 60) + [(IND, -1, -1, 61, 17)]
    result = run(draw(tmp_path, boxes))

    assert result.returncode == 0
    assert summary(result, "TM2.bR") == (0, 0)


# ---- inputs that can't be checked ---------------------------------------------------------------
def test_missing_file_exits_2(tmp_path):
    result = run(tmp_path / "missing.gds")
    assert result.returncode == 2
    assert "no such layout file" in result.stderr


def test_garbled_and_truncated_files_exit_2(tmp_path):
    garbled = tmp_path / "garbled.gds"
    garbled.write_bytes(bytes(range(256)) * 8)
    whole = draw(tmp_path, pair("Metal1", 0, 0.5, 0.2, 0.25, 2)).read_bytes()
    truncated = tmp_path / "truncated.gds"
    truncated.write_bytes(whole[: len(whole) // 2])

    for path in (garbled, truncated):
        result = run(path)
        assert result.returncode == 2
        assert "cannot read" in result.stderr


def test_missing_cell_or_layers_exit_2(tmp_path):
    metal = draw(tmp_path, pair("Metal1", 0, 0.5, 0.2, 0.25, 2))
    wells = draw(tmp_path, [(NWELL, 0, 0, 5, 5)], "WELLS")

    assert run(metal, "--cell", "OTHER").returncode == 2
    assert run(wells).returncode == 2
