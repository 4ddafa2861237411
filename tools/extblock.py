#!/usr/bin/env python3
"""EXTBlock over rppd"""
import sys
from pathlib import Path

import klayout.db as db

# Magic writes rppd without EXTBlock (111/0); the kit's PCell draws it exactly on SalBlock (28/0).
SALBLOCK = (28, 0)
EXTBLOCK = (111, 0)


def main(argv: list[str]) -> int:
    if len(argv) != 1 or not Path(argv[0]).is_file():
        print("extblock: usage: extblock.py LAYOUT.gds (an existing file)", file=sys.stderr)
        return 2
    path = argv[0]
    layout = db.Layout()
    layout.read(path)
    top = layout.top_cell()
    salblock = db.Region(top.begin_shapes_rec(layout.layer(*SALBLOCK))).merged()
    top.shapes(layout.layer(*EXTBLOCK)).insert(salblock)
    layout.write(path)
    print(f"extblock: {salblock.count()} EXTBlock shapes added to {path}")
    return 0


if __name__ == "__main__":
    sys.exit(main(sys.argv[1:]))
