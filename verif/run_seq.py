"""Sequencer logic bench"""
from __future__ import annotations

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
BENCH_FIGURES = ("failures", "checks")
RESET_FIGURES = ("unknown_outputs",)
FIGURES = BENCH_FIGURES + RESET_FIGURES
VIEWS = ("rtl", "gate")


class FigureError(Exception):
    pass


def parse_figures(text: str, names: tuple[str, ...]) -> dict[str, int]:
    """Read each named count from lines 'name = N'; a missing, repeated or garbled one is an error."""
    found: dict[str, int] = {}
    for line in text.splitlines():
        match = re.match(r"\s*(\w+)\s*=\s*(.*?)\s*$", line)
        if not match or match.group(1) not in names:
            continue
        name, value = match.groups()
        if not re.fullmatch(r"\d+", value):
            raise FigureError(f"garbled figure line: {line.strip()!r}")
        if name in found:
            raise FigureError(f"figure {name} printed twice")
        found[name] = int(value)
    missing = [name for name in names if name not in found]
    if missing:
        raise FigureError(f"figure(s) missing: {', '.join(missing)}")
    return found


def worst(views: dict[str, dict[str, int]]) -> dict[str, int]:
    """Failures and unknown outputs add up over the views; the checks are those of the view with fewest."""
    if not views:
        raise FigureError("no view was simulated")
    for view, figures in views.items():
        missing = [name for name in FIGURES if name not in figures]
        if missing:
            raise FigureError(f"{view}: figure(s) missing: {', '.join(missing)}")
    return {
        "failures": sum(figures["failures"] for figures in views.values()),
        "checks": min(figures["checks"] for figures in views.values()),
        "unknown_outputs": sum(figures["unknown_outputs"] for figures in views.values()),
    }


def sources(view: str) -> list[str]:
    if view == "rtl":
        return [str(ROOT / "rtl/hb_seq.sv")]
    kit = os.environ.get("PDK_ROOT")
    if not kit:
        raise FigureError("PDK_ROOT is not set: the gate-level run needs the kit's cell models")
    models = Path(kit) / "ihp-sg13g2/libs.ref/sg13g2_stdcell/verilog"
    files = [ROOT / "build/syn/hb_seq.v", models / "sg13g2_stdcell.v", models / "sg13g2_udp.v"]
    for path in files:
        if not path.is_file():
            raise FigureError(f"missing {path} (the gate netlist comes from 'make seq')")
    return [str(path) for path in files]


def simulate(view: str, bench: str, folder: Path) -> str:
    """Compile and run one testbench on one view; return what the simulation printed."""
    name = f"{view}_{bench}"
    image = folder / f"{name}.vvp"
    testbench = ROOT / f"verif/{bench}.sv"
    # The kit's models draw 'sorry' notes about their specify blocks, which the zero-delay run ignores
    compile_log = folder / f"{name}.iverilog.log"
    with open(compile_log, "w") as log:
        status = subprocess.run(["iverilog", "-g2012", "-o", str(image), str(testbench), *sources(view)],
                                stdout=log, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FigureError(f"{name}: iverilog failed (exit {status}); see {compile_log}")

    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True)
    sim_log = folder / f"{name}.log"
    sim_log.write_text(run.stdout + run.stderr)
    if run.returncode != 0:
        raise FigureError(f"{name}: vvp failed (exit {run.returncode}); see {sim_log}")
    reported = sum(1 for line in run.stdout.splitlines() if line.startswith(("FAIL", "UNKNOWN")))
    print(f"{name}: finished, {reported} mismatch line(s) in {sim_log}", flush=True)
    return run.stdout


def main() -> int:
    folder = Path(os.environ.get("SIGNOFF_DIR") or ROOT / "build/verif")
    folder.mkdir(parents=True, exist_ok=True)
    views: dict[str, dict[str, int]] = {}
    try:
        for view in VIEWS:
            figures = parse_figures(simulate(view, "hb_seq_tb", folder), BENCH_FIGURES)
            figures.update(parse_figures(simulate(view, "hb_seq_reset_tb", folder), RESET_FIGURES))
            views[view] = figures
        overall = worst(views)
    except (FigureError, OSError) as error:
        print(f"seq bench error: {error}", file=sys.stderr)
        return 1

    # Each view under its own name, then the worst of both
    for view, figures in views.items():
        for name in FIGURES:
            print(f"{view}_{name} = {figures[name]}")
    for name in FIGURES:
        print(f"{name} = {overall[name]}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
