#!/usr/bin/env python3
"""Append the CPU seconds of the ngspice process above this one to a file.

ngspice's own rusage times are wall-clock here, so the cost testbench calls this from a
`shell` line: python3 scripts/cpu_seconds.py FILE
"""

import os
import sys


def main():
    if len(sys.argv) != 2:
        print("usage: cpu_seconds.py FILE", file=sys.stderr)
        return 2
    pid = os.getppid()
    ticks = os.sysconf("SC_CLK_TCK")
    while pid > 1:
        with open(f"/proc/{pid}/stat") as handle:
            stat = handle.read()
        name = stat[stat.index("(") + 1:stat.rindex(")")]
        fields = stat[stat.rindex(")") + 2:].split()
        if name.startswith("ngspice"):
            with open(sys.argv[1], "a") as handle:
                handle.write(f"CPU seconds = {(int(fields[11]) + int(fields[12])) / ticks:.2f}\n")
            return 0
        pid = int(fields[1])
    print("cpu_seconds: no ngspice process above this one", file=sys.stderr)
    return 1


if __name__ == "__main__":
    sys.exit(main())
