"""Sequencer logic bench figures"""
from __future__ import annotations

import sys
from pathlib import Path

import pytest

sys.path.insert(0, str(Path(__file__).resolve().parent.parent / "verif"))
import run_seq  # noqa: E402
from run_seq import FigureError, parse_figures, worst  # noqa: E402

BENCH_LOG = """\
directed: normal mode
FAIL at 201.025 us, after rising TCK, TEST_EN 1, edge 1: {TM,S1P,S1N,S2P,S2N} = 10000, expected 00000
random: 1500 cycles, seed 4b1d2e07
failures = 17
checks = 3853
verif/hb_seq_tb.sv:158: $finish called at 43250130671 (1ps)
"""

RESET_LOG = """\
power-up: TEST_EN unknown, then low
UNKNOWN at 1.005 us, power-up, TEST_EN low: {TM,S1P,S1N,S2P,S2N} = 0xxxx
samples = 136
unknown_outputs = 4
"""


# ---- Reading the simulator's figures ----------------------------------------------------------
def test_bench_log_gives_its_counts():
    assert parse_figures(BENCH_LOG, run_seq.BENCH_FIGURES) == {"failures": 17, "checks": 3853}


def test_reset_log_gives_its_unknowns_and_not_its_samples():
    assert parse_figures(RESET_LOG, run_seq.RESET_FIGURES) == {"unknown_outputs": 4}


def test_missing_figure_fails():
    text = BENCH_LOG.replace("checks = 3853\n", "")
    with pytest.raises(FigureError, match="checks"):
        parse_figures(text, run_seq.BENCH_FIGURES)
    with pytest.raises(FigureError):
        parse_figures("", run_seq.RESET_FIGURES)


@pytest.mark.parametrize("line", ["failures = x", "failures = -1", "failures = 2.5", "failures = ", "failures = 3 4"])
def test_garbled_figure_fails(line):
    text = BENCH_LOG.replace("failures = 17", line)
    with pytest.raises(FigureError):
        parse_figures(text, run_seq.BENCH_FIGURES)


def test_repeated_figure_fails():
    with pytest.raises(FigureError, match="twice"):
        parse_figures(BENCH_LOG + "failures = 0\n", run_seq.BENCH_FIGURES)


# ---- Worst over the RTL and the gate netlist --------------------------------------------------
CLEAN = {"failures": 0, "checks": 3853, "unknown_outputs": 0}
BROKEN = {"failures": 5, "checks": 3000, "unknown_outputs": 2}


@pytest.mark.parametrize("views", [{"rtl": CLEAN, "gate": BROKEN}, {"rtl": BROKEN, "gate": CLEAN}])
def test_worst_takes_the_bad_view_in_either_order(views):
    assert worst(views) == {"failures": 5, "checks": 3000, "unknown_outputs": 2}


def test_worst_adds_failures_and_unknowns_of_both_views():
    rtl = {"failures": 2, "checks": 400, "unknown_outputs": 1}
    gate = {"failures": 3, "checks": 300, "unknown_outputs": 4}
    assert worst({"rtl": rtl, "gate": gate}) == {"failures": 5, "checks": 300, "unknown_outputs": 5}
    assert worst({"gate": gate, "rtl": rtl}) == {"failures": 5, "checks": 300, "unknown_outputs": 5}


def test_worst_needs_every_figure_of_every_view():
    with pytest.raises(FigureError, match="gate"):
        worst({"rtl": CLEAN, "gate": {"failures": 0, "checks": 3853}})
    with pytest.raises(FigureError):
        worst({})
