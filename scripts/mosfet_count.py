#!/usr/bin/env python3
"""MOSFETs of the modulator by block, counted through the hierarchy of cells/."""

import re
import sys
from collections import Counter
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
TOP = "quotameter"
DEVICES = ("sg13_lv_nmos", "sg13_lv_pmos")


def read_cells():
    """Each subcircuit's own MOSFETs and the subcircuits it instantiates."""
    cells = {}
    for path in sorted((ROOT / "cells").glob("*.spice")):
        name = None
        lines = path.read_text().splitlines()
        joined = []
        for line in lines:
            if line.startswith("+") and joined:
                joined[-1] += " " + line[1:]
            else:
                joined.append(line)
        for line in joined:
            words = line.split()
            if not words or words[0].startswith("*"):
                continue
            if words[0].lower() == ".subckt":
                name = words[1]
                cells[name] = {"devices": 0, "children": []}
            elif words[0].lower().startswith(".ends"):
                name = None
            elif name and words[0][0] in "Xx":
                model = next((w for w in words[1:] if "=" not in w and w in DEVICES), None)
                if model:
                    cells[name]["devices"] += 1
                else:
                    plain = [w for w in words[1:] if "=" not in w]
                    cells[name]["children"].append(plain[-1])
    return cells


def total(cells, name):
    cell = cells.get(name)
    if cell is None:
        return 0
    return cell["devices"] + sum(total(cells, child) for child in cell["children"])


def main():
    cells = read_cells()
    if TOP not in cells:
        print(f"mosfet_count: no subcircuit {TOP} in cells/", file=sys.stderr)
        return 1
    blocks = Counter()
    for child in cells[TOP]["children"]:
        blocks[child] += total(cells, child)
    print("| block | MOSFETs |")
    print("|---|---|")
    for name, count in sorted(blocks.items(), key=lambda item: -item[1]):
        if count:
            print(f"| {name} | {count} |")
    print(f"| whole modulator | {total(cells, TOP)} |")
    return 0


if __name__ == "__main__":
    sys.exit(main())
