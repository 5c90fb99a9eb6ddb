#!/usr/bin/env python3
"""Switching instants of the clock phase generator."""

import re
import sys
from pathlib import Path

import numpy as np

sys.path.insert(0, str(Path(__file__).resolve().parent.parent))
from quotameter.cost import INSTANT_GAP as GAP, crossing_times as crossings  # noqa: E402

CELL = "clkgen"
INSTANCE = "xcg"
INPUTS = {"clk", "pd", "vdd", "vss"}


def read_raw(path):
    data = Path(path).read_bytes()
    split = data.index(b"Binary:\n")
    header = data[:split].decode().splitlines()
    count = int(next(line for line in header if line.startswith("No. Variables")).split(":")[1])
    points = int(next(line for line in header if line.startswith("No. Points")).split(":")[1])
    first = header.index("Variables:") + 1
    names = [header[first + index].split()[1].lower() for index in range(count)]
    values = np.frombuffer(data[split + 8:], dtype=np.float64, count=count * points)
    values = values.reshape(points, count)
    return {name: values[:, index] for index, name in enumerate(names)}


def cell_nets(path):
    text = Path(path).read_text().lower()
    body = re.search(rf"^\.subckt {CELL} (.*?)$(.*?)^\.ends", text, re.M | re.S)
    ports = body.group(1).split()
    nets = set()
    for line in body.group(2).splitlines():
        words = line.split("$")[0].split()
        if not words or words[0][0] != "x":
            continue
        for word in words[1:]:
            if "=" in word or word.startswith(("sg13_", "rppd", "cap_cmim", "cparasitic")):
                break
            nets.add(word)
    return ports, sorted(nets - set(ports))


def voltage(vectors, name):
    return vectors.get(f"v({name})", vectors.get(name))


def main():
    raw = sys.argv[1] if len(sys.argv) > 1 else "clkgen_nodes.raw"
    netlist = sys.argv[2] if len(sys.argv) > 2 else "cells.spice"
    print(f"clkgen_instants: reading {raw} and the {CELL} nets of {netlist}", flush=True)
    vectors = read_raw(raw)
    ports, internal = cell_nets(netlist)
    nodes = [name for name in ports if name not in INPUTS]
    nodes += [f"{INSTANCE}.{name}" for name in internal]
    missing = [name for name in nodes if voltage(vectors, name) is None]
    if missing:
        print("clkgen_instants: nets not saved:", " ".join(missing), flush=True)

    # Find the clock periods from the pad
    time = vectors["time"]
    level = voltage(vectors, "vdd")[0] / 2
    edges = crossings(time, voltage(vectors, "clk"), level)
    rising = [edge for edge in edges if np.interp(edge + 1e-12, time, voltage(vectors, "clk")) > level]
    period = rising[1] - rising[0]

    # Cluster every crossing in the second and third periods
    counts, widest = [], 0.0
    for number, start in enumerate(rising[1:3], start=2):
        events = []
        for name in nodes:
            wave = voltage(vectors, name)
            if wave is None:
                continue
            for when in crossings(time, wave, level):
                if start - 1e-9 <= when < start + period - 1e-9:
                    events.append((when, name.replace(f"{INSTANCE}.", "")))
        events.sort()
        groups = []
        for event in events:
            if groups and event[0] - groups[-1][-1][0] <= GAP:
                groups[-1].append(event)
            else:
                groups.append([event])
        print(f"clkgen_instants: period {number}, {len(events)} crossings in {len(groups)} instants", flush=True)
        for group in groups:
            first, last = (group[0][0] - start) * 1e9, (group[-1][0] - start) * 1e9
            names = " ".join(sorted({name for _, name in group}))
            print(f"  {first:7.3f} to {last:7.3f} ns: {names}")
            widest = max(widest, last - first)
        counts.append(len(groups))

    print(f"instants = {max(counts)}")
    print(f"instant_span_ns = {widest:.3f}")
    print(f"unsaved_nets = {len(missing)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
