"""Model bench: block runs at the corner, the fit, and the model against the transistors"""
from __future__ import annotations

import os
import sys
import time
from pathlib import Path

ROOT = Path.cwd()
sys.path.insert(0, str(ROOT))
sys.path.insert(0, str(ROOT / "tools"))

import spicerun  # noqa: E402
from meas import MeasurementError  # noqa: E402
from meas.wrdata import emit  # noqa: E402
from model import fit  # noqa: E402

# decks run in this order: the blocks for the fit, then the macro's nonlinearity sweep
DECKS = (
    ("model_core", "benches/model/core_dc.sp", ""),
    ("model_gm", "benches/model/gm_dc.sp", ""),
    ("model_sub", "benches/model/sub_dc.sp", ""),
    ("model_out", "benches/model/out_ac.sp", ""),
    ("model_nonlin", "benches/nonlin.sp",
     "let byv = v(xdut.by)\nlet vcpv = v(xdut.vcp)\nlet g2v = v(xdut.xcore.g2)\nlet x2v = v(xdut.x2)\n"
     "let bxv = v(xdut.bx)\nwrdata model_macro_bias.dat byv vcpv g2v x2v bxv\n"),
)


def fail(message: str) -> None:
    print(f"model: {message}", file=sys.stderr)
    sys.exit(1)


def body(path: str, extra: str) -> str:
    """The deck's body with extra lines placed before its last .endc."""
    lines = spicerun.deck_body(path).splitlines()
    if extra:
        ends = [k for k, l in enumerate(lines) if l.strip().lower() == ".endc"]
        if not ends:
            fail(f"{path} has no .endc for the extra lines")
        lines[ends[-1]:ends[-1]] = extra.rstrip("\n").splitlines()
    return "\n".join(lines) + "\n"


def run(folder: Path, name: str, path: str, extra: str) -> None:
    deck = folder / f"{name}.sp"
    deck.write_text(spicerun.header(f"{name}: {path} for the model") + body(path, extra) + ".end\n")
    t0 = time.time()
    try:
        spicerun.run(deck)
    except spicerun.RunError as e:
        fail(str(e))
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
