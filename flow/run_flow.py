"""hb_seq through the stock OpenROAD flow"""
from __future__ import annotations

import json
import math
import os
import re
import shutil
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "hb_seq"
PLATFORM = "ihp-sg13g2"
CORNERS = {
    "slow": "sg13g2_stdcell_slow_1p08V_125C.lib",
    "fast": "sg13g2_stdcell_fast_1p32V_m40C.lib",
}
TIMING_FIGURES = {
    "setup_ns": float,
    "hold_ns": float,
    "slew_violations": int,
    "capacitance_violations": int,
    "fanout_violations": int,
}
# Counts of what the flow found wrong, by the stage that last reports each
VIOLATION_METRICS = {
    "3_4_place_resized": ["placeopt__timing__drv__floating__nets", "placeopt__timing__drv__floating__pins"],
    "3_5_place_dp": ["detailedplace__design__violations"],
    "4_1_cts": ["cts__design__violations"],
    "5_1_grt": ["globalroute__design__violations", "globalroute__antenna__violating__nets"],
    "5_2_route": ["detailedroute__route__drc_errors", "detailedroute__antenna__violating__nets"],
    "5_3_fillcell": ["design__violations"],
    "6_report": [
        "finish__timing__drv__max_slew",
        "finish__timing__drv__max_cap",
        "finish__timing__drv__max_fanout",
        "finish__timing__drv__setup_violation_count",
        "finish__timing__drv__hold_violation_count",
    ],
}
# A slack this large means that no path was timed
NO_PATH_NS = 1e6


class FlowError(Exception):
    pass


def parse_timing(text: str) -> dict[str, float]:
    """Read the figures that timing.tcl prints; a missing, repeated or garbled one is an error."""
    found: dict[str, float] = {}
    for line in text.splitlines():
        match = re.match(r"(\w+) = (.*)$", line.strip())
        if not match or match.group(1) not in TIMING_FIGURES:
            continue
        name, value = match.groups()
        kind = TIMING_FIGURES[name]
        try:
            number = kind(value)
        except ValueError:
            raise FlowError(f"garbled timing line: {line.strip()!r}") from None
        if not math.isfinite(number):
            raise FlowError(f"timing figure {name} is not a number: {value}")
        if name in found:
            raise FlowError(f"timing figure {name} printed twice")
        found[name] = number
    missing = [name for name in TIMING_FIGURES if name not in found]
    if missing:
        raise FlowError(f"timing figure(s) missing: {', '.join(missing)}")
    for name in ("setup_ns", "hold_ns"):
        if abs(found[name]) >= NO_PATH_NS:
            raise FlowError(f"{name} = {found[name]:g}: no path was timed")
    return found


def corner_slack(figures: dict[str, float]) -> float:
    """The worse of setup and hold slack at one corner."""
    return min(figures["setup_ns"], figures["hold_ns"])


def count_violations(metrics: dict[str, dict]) -> int:
    """Sum the flow's violation counts; a stage or count that is missing is an error."""
    total = 0
    for stage, keys in VIOLATION_METRICS.items():
        if stage not in metrics:
            raise FlowError(f"no metrics from stage {stage}")
        for key in keys:
            if key not in metrics[stage]:
                raise FlowError(f"stage {stage} has no metric {key}")
            value = metrics[stage][key]
            if isinstance(value, bool) or not isinstance(value, int) or value < 0:
                raise FlowError(f"stage {stage}: {key} is not a count: {value!r}")
            total += value
    return total


def read_metrics(log_dir: Path) -> dict[str, dict]:
    metrics = {}
    for stage in VIOLATION_METRICS:
        path = log_dir / f"{stage}.json"
        if path.is_file():
            try:
                metrics[stage] = json.loads(path.read_text())
            except json.JSONDecodeError as error:
                raise FlowError(f"{path} is not JSON: {error}") from None
    return metrics


def run_logged(command: list[str], log: Path, cwd: Path, env: dict[str, str] | None = None) -> str:
    with open(log, "w") as stream:
        status = subprocess.run(command, cwd=cwd, env=env, stdout=stream, stderr=subprocess.STDOUT).returncode
    if status != 0:
        raise FlowError(f"{command[0]} failed (exit {status}); see {log}")
    return log.read_text()


def main() -> int:
    run_dir = (Path(os.environ["SIGNOFF_DIR"]) / "flow") if os.environ.get("SIGNOFF_DIR") else ROOT / "build/flow"
    run_dir = run_dir.resolve()
    run_dir.mkdir(parents=True, exist_ok=True)
    try:
        flow_home = os.environ.get("FLOW_HOME")
        kit = os.environ.get("PDK_ROOT")
        if not flow_home or not kit:
            raise FlowError("FLOW_HOME and PDK_ROOT must be set")
        netlist = ROOT / "build/syn/hb_seq.v"
        if not netlist.is_file():
            raise FlowError(f"missing {netlist} (the gate netlist comes from 'make seq')")

        # Start from an empty run folder, since the flow's make skips stages whose results exist
        for folder in ("logs", "objects", "reports", "results"):
            shutil.rmtree(run_dir / folder, ignore_errors=True)

        # Route with the stock flow
        cores = len(os.sched_getaffinity(0))
        print(f"flow: {DESIGN} on {PLATFORM}, {cores} cores, in {run_dir}", flush=True)
        start = time.monotonic()
        # Keep an outer make's flags and variables out of the flow's own make
        flow_env = {name: value for name, value in os.environ.items()
                    if name not in ("MAKEFLAGS", "MFLAGS", "MAKELEVEL", "MAKEOVERRIDES")}
        run_logged(["make", "-f", f"{flow_home}/Makefile", f"DESIGN_CONFIG={ROOT}/flow/config.mk",
                    f"WORK_HOME={run_dir}", f"NUM_CORES={cores}", "finish"], run_dir / "flow.log", run_dir, flow_env)
        seconds = time.monotonic() - start
        print(f"flow: routed in {seconds:.0f} s", flush=True)

        results = run_dir / f"results/{PLATFORM}/{DESIGN}/base"
        violations = count_violations(read_metrics(run_dir / f"logs/{PLATFORM}/{DESIGN}/base"))

        # Time each corner in a session of its own
        timing = {}
        for corner, lib in CORNERS.items():
            env = dict(os.environ, FLOW_RESULTS=str(results), FLOW_SDC=str(ROOT / "flow/hb_seq.sdc"),
                       FLOW_LIB=f"{kit}/ihp-sg13g2/libs.ref/sg13g2_stdcell/lib/{lib}")
            text = run_logged(["openroad", "-exit", "-no_init", str(ROOT / "flow/timing.tcl")],
                              run_dir / f"timing_{corner}.log", run_dir, env)
            timing[corner] = parse_timing(text)
            print(f"flow: {corner} corner timed", flush=True)
    except (FlowError, OSError) as error:
        print(f"flow bench error: {error}", file=sys.stderr)
        return 1

    # Each corner's parts, then the figures
    for corner, figures in timing.items():
        print(f"{corner}_setup_ns = {figures['setup_ns']:.4f}")
        print(f"{corner}_hold_ns = {figures['hold_ns']:.4f}")
        electrical = sum(int(figures[name]) for name in TIMING_FIGURES if name.endswith("_violations"))
        print(f"{corner}_electrical_violations = {electrical}")
        violations += electrical
    print(f"flow_seconds = {seconds:.0f}")
    print(f"violations = {violations}")
    for corner, figures in timing.items():
        print(f"slack_{corner}_ns = {corner_slack(figures):.4f}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
