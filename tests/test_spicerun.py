"""Known answers of the command benches' deck helpers"""
from __future__ import annotations

import shutil
import sys
from pathlib import Path

import pytest

ROOT = Path(__file__).resolve().parents[1]
sys.path.insert(0, str(ROOT / "tools"))
import spicerun  # noqa: E402


def test_deck_body_drops_title_and_end_and_swaps(tmp_path, monkeypatch):
    monkeypatch.setattr(spicerun, "ROOT", tmp_path)
    (tmp_path / "bench.sp").write_text("* title\n.include $ROOT/a.spice\nR1 a 0 1k\n.end\n")
    text = spicerun.deck_body("bench.sp", {"R1 a 0 1k": "R1 a 0 2k"})
    assert text == f".include {tmp_path}/a.spice\nR1 a 0 2k\n"
    with pytest.raises(spicerun.RunError):
        spicerun.deck_body("bench.sp", {"R9": "R8"})


@pytest.mark.parametrize("line, fails", [("wrdata out.dat v(a)", False), ("wrdata out.dat nowhere", True)])
def test_run_fails_on_an_error_in_the_log(tmp_path, line, fails):
    if shutil.which("ngspice") is None:
        pytest.fail("ngspice is not on PATH")
    deck = tmp_path / "small.sp"
    deck.write_text(f"* small\nV1 a 0 1\nR1 a 0 1k\n.control\nop\n{line}\n.endc\n.end\n")
    if fails:
        with pytest.raises(spicerun.RunError):
            spicerun.run(deck)
    else:
        spicerun.run(deck)
        assert float((tmp_path / "out.dat").read_text().split()[1]) == pytest.approx(1.0)
    assert deck.with_suffix(".log").is_file()
