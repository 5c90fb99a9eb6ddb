#!/usr/bin/env python3
"""DVOE logic bench in Icarus, on the RTL and on its synthesised gates."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
DESIGN = "rtl/dvoe_logic.sv"
BENCH = "tb/logic_tb.sv"
FIGURES = ("failures", "unknown_outputs")

# Clock-to-output delay of every flip-flop in the gate-level pass, in ns. A stale pattern or a
# second change of U after a strobe then lasts long enough for the bench to see it.
CLOCK_TO_Q_NS = 0.1


def run_bench(label, sources, work):
    image = work / f"logic_tb_{label}.vvp"

    # Build the bench
    print(f"logic_bench: compiling the {label} pass from", " ".join(str(s) for s in sources), flush=True)
    build = subprocess.run(["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(s) for s in sources],
                           capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        print(f"logic_bench: {label} build failed", flush=True)
        return None

    # Run it
    print("logic_bench: running", image, flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"logic_bench: vvp exited with {run.returncode}", flush=True)
        return None

    found = dict(re.findall(r"^RESULT (\w+) (\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print(f"logic_bench: {label} pass ended without", ", ".join(missing), flush=True)
        return None
    return {name: int(found[name]) for name in FIGURES}


def synthesise(work):
    netlist = work / "dvoe_logic_gates.v"

    # Map the RTL to generic gates
    print("logic_bench: synthesising", DESIGN, "with yosys", flush=True)
    script = f"read_slang {ROOT / DESIGN}; synth -top dvoe_logic; write_verilog -noattr {netlist}"
    synth = subprocess.run(["yosys", "-q", "-p", script], capture_output=True, text=True)
    sys.stdout.write(synth.stdout + synth.stderr)
    if synth.returncode != 0 or not netlist.exists():
        print("logic_bench: synthesis failed", flush=True)
        return None

    # Delay the flip-flop outputs
    # yosys writes every flip-flop as a process with nonblocking assignments and every gate as a
    # continuous assignment, so the delay goes on each nonblocking assignment.
    text = netlist.read_text()
    delayed, count = re.subn(r"<=\s", f"<= #{CLOCK_TO_Q_NS} ", text)
    if count == 0:
        print("logic_bench: no flip-flop found in the netlist", flush=True)
        return None
    netlist.write_text("`timescale 1ns/1ps\n" + delayed)
    print(f"logic_bench: {count} flip-flop assignments delayed by {CLOCK_TO_Q_NS} ns", flush=True)
    return netlist


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)

    # Run the RTL with zero delays
    results = [run_bench("rtl", [ROOT / DESIGN, ROOT / BENCH], work)]

    # Run the gates with delayed flip-flops
    netlist = synthesise(work)
    results.append(run_bench("gates", [netlist, ROOT / BENCH], work) if netlist else None)

    # Report the figures only when both passes finished
    if None in results:
        return 1
    for label, result in zip(("rtl", "gates"), results):
        print(f"logic_bench: {label} pass", ", ".join(f"{k} {v}" for k, v in result.items()), flush=True)
    for name in FIGURES:
        print(f"{name} = {sum(result[name] for result in results)}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
