#!/usr/bin/env python3
"""DVOE logic bench in Icarus."""

import os
import re
import subprocess
import sys
from pathlib import Path

ROOT = Path(__file__).resolve().parent.parent
SOURCES = ["rtl/dvoe_logic.sv", "tb/logic_tb.sv"]
FIGURES = ("failures", "unknown_outputs")


def main():
    work = Path(os.environ.get("SIGNOFF_DIR", ROOT / "build" / "logic"))
    work.mkdir(parents=True, exist_ok=True)
    image = work / "logic_tb.vvp"

    # Build the bench
    print("logic_bench: compiling", " ".join(SOURCES), flush=True)
    build = subprocess.run(
        ["iverilog", "-g2012", "-Wall", "-o", str(image)] + [str(ROOT / name) for name in SOURCES],
        capture_output=True, text=True)
    sys.stdout.write(build.stdout + build.stderr)
    if build.returncode != 0 or not image.exists():
        print("logic_bench: build failed", flush=True)
        return 1

    # Run it
    print("logic_bench: running", image, flush=True)
    run = subprocess.run(["vvp", "-n", str(image)], capture_output=True, text=True, timeout=600)
    sys.stdout.write(run.stdout + run.stderr)
    if run.returncode != 0:
        print(f"logic_bench: vvp exited with {run.returncode}", flush=True)
        return 1

    # Report the figures only when the bench finished
    found = dict(re.findall(r"^RESULT (\w+) (\d+)$", run.stdout, re.MULTILINE))
    missing = [name for name in FIGURES if name not in found]
    if missing:
        print("logic_bench: bench ended without", ", ".join(missing), flush=True)
        return 1
    for name in FIGURES:
        print(f"{name} = {int(found[name])}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
