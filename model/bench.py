"""Model bench: block runs at the corner, the fit, and the model against the transistors"""
from __future__ import annotations

import os
import re
import subprocess
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))

from meas import MeasurementError  # noqa: E402
from meas.wrdata import emit  # noqa: E402
from model import fit  # noqa: E402

STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"

# decks run in this order: the blocks for the fit, then the macro's nonlinearity sweep
DECKS = (
    ("model_core", "benches/model/core_dc.sp", ""),
    ("model_gm", "benches/model/gm_dc.sp", ""),
    ("model_sub", "benches/model/sub_dc.sp", ""),
    ("model_out", "benches/model/out_ac.sp", ""),
    ("model_nonlin", "benches/nonlin.sp",
     "let byv = v(xdut.by)\nlet vcpv = v(xdut.vcp)\nlet g2v = v(xdut.ib2)\nlet x2v = v(xdut.x2)\n"
     "let bxv = v(xdut.bx)\nwrdata model_macro_bias.dat byv vcpv g2v x2v bxv\n"),
)

ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|no such vector|"
                   r"is not a valid|unable to find|timestep too small|operating point failed", re.I | re.M)


def fail(message: str) -> None:
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def body(path: str, extra: str) -> str:
    """The deck without its title and .end, $ROOT filled in, extra lines placed before its last .endc."""
    text = (ROOT / path).read_text().replace("$ROOT", str(ROOT))
    lines = [l for l in text.splitlines()[1:] if l.strip().lower() != ".end"]
    if extra:
        ends = [k for k, l in enumerate(lines) if l.strip().lower() == ".endc"]
        if not ends:
            fail(f"{path} has no .endc for the extra lines")
        lines[ends[-1]:ends[-1]] = extra.rstrip("\n").splitlines()
    return "\n".join(lines) + "\n"


def run(folder: Path, name: str, path: str, extra: str) -> None:
    head = [f"* {name}: {path} for the model", f".include {os.environ['SIGNOFF_HEADER']}",
            f".include {os.environ['SIGNOFF_NETLIST']}", f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}"]
    deck = folder / f"{name}.sp"
    deck.write_text("\n".join(head) + "\n" + body(path, extra) + ".end\n")
    t0 = time.time()
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=folder, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode or bad:
        fail(f"{deck.name}: {bad[0].strip() if bad else f'exit {done.returncode}'}; see {deck.with_suffix('.log')}")
    print(f"model: {name} ran in {time.time() - t0:.1f} s", flush=True)


def main() -> int:
    folder = Path(os.environ["SIGNOFF_DIR"])
    temp = float(os.environ["SIGNOFF_TEMP"])
    vdd = float(os.environ["SIGNOFF_VDD"])
    if "--fit-only" not in sys.argv:
        for name, path, extra in DECKS:
            run(folder, name, path, extra)
    try:
        figures = fit.fit_and_compare(folder, temp, vdd)
    except MeasurementError as e:
        fail(str(e))
    for name, value in figures.items():
        emit(name, value)
    return 0


if __name__ == "__main__":
    sys.exit(main())
