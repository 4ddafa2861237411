"""Decks of the command benches: the run's header, a bench deck's body, and a checked ngspice run"""
from __future__ import annotations

import os
import re
import subprocess
from pathlib import Path

ROOT = Path.cwd()
STDCELLS = "ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice"
ERROR = re.compile(r"^\s*(error|fatal)\b|simulation\(s\) aborted|interrupted due to error|no such vector|"
                   r"is not a valid|unable to find|timestep too small|operating point failed", re.I | re.M)


class RunError(Exception):
    """An ngspice run that stopped, or whose log names an error."""


def header(title: str) -> str:
    """Title line and the includes of signoff's run: models and corner, the cells, the kit's standard cells."""
    return "\n".join([f"* {title}", f".include {os.environ['SIGNOFF_HEADER']}",
                      f".include {os.environ['SIGNOFF_NETLIST']}",
                      f".include {Path(os.environ['PDK_ROOT']) / STDCELLS}"]) + "\n"


def deck_body(path: str, replace: dict[str, str] | None = None) -> str:
    """A bench deck without its title and .end, $ROOT filled in, then each text of replace swapped."""
    text = (ROOT / path).read_text().replace("$ROOT", str(ROOT))
    for old, new in (replace or {}).items():
        if old not in text:
            raise RunError(f"{path} does not contain {old}")
        text = text.replace(old, new)
    lines = text.splitlines()
    return "\n".join(l for l in lines[1:] if l.strip().lower() != ".end") + "\n"


def run(deck: Path) -> str:
    """Run ngspice on a deck in its own folder and keep its log beside it; a failed run raises RunError."""
    done = subprocess.run(["ngspice", "-b", deck.name], cwd=deck.parent, capture_output=True, text=True,
                          env={**os.environ, "ROOT": str(ROOT)})
    log = done.stdout + done.stderr
    deck.with_suffix(".log").write_text(log)
    bad = ERROR.search(log)
    if done.returncode or bad:
        raise RunError(f"{deck.name}: {bad[0].strip() if bad else f'exit {done.returncode}'}; "
                       f"see {deck.with_suffix('.log')}")
    return log
