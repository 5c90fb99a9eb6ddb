"""Figures from the code records that the whole-modulator decks write.

Run after a deck, in the project root, with SIGNOFF_DIR naming the run folder:

    python3 -m quotameter.post sine
    python3 -m quotameter.post dc
    python3 -m quotameter.post wake
    python3 -m quotameter.post wake2
"""

import argparse
import os
import sys

import numpy as np

from . import records, spectrum
from .spectrum import RecordError

FULL_SCALE_V = 0.4
FAST_PERIOD = 50e-9
SLOW_PERIOD = 400e-9
DOUT = ["v(dout0)", "v(dout1)", "v(dout2)"]

# record layout, in clock periods from t = 0, shared with the decks
SINE_FIRST_CLOCK = 44
SINE_CODES = 1024
SINE_TONE_BIN = 13
DC_FIRST_CLOCK = 44
DC_CODES = 256
WAKE_RELEASE = {"wake": 4, "wake2": 50}
WAKE_WINDOW = (80, 208, 336)


def environment(name, default=None):
    value = os.environ.get(f"SIGNOFF_{name}", default)
    if value is None:
        raise RecordError(f"SIGNOFF_{name} is not set")
    return value


def read_codes(first_clock, count, period, vdd):
    folder = environment("DIR")
    path = os.path.join(folder, "dout.txt")
    time, columns = records.read_wrdata(path, DOUT)
    bits = [columns[name] for name in DOUT]
    return records.dout_codes(time, bits, period, first_clock * period, count, vdd)


def sine_figures(vdd):
    codes = read_codes(SINE_FIRST_CLOCK, SINE_CODES, FAST_PERIOD, vdd)
    rate = 2 / FAST_PERIOD
    sndr = spectrum.sndr_db(codes, rate, 625e3, points=SINE_CODES, tone_bin=SINE_TONE_BIN)
    return {"transistor_sndr_db": sndr}


def dc_figures(vdd):
    speed = int(float(environment("SPEED")))
    vin_fs = float(environment("VIN_FS"))
    period = FAST_PERIOD if speed else SLOW_PERIOD
    codes = read_codes(DC_FIRST_CLOCK, DC_CODES, period, vdd)
    mean_mv = spectrum.code_mean_mv(codes, FULL_SCALE_V)
    return {"transistor_mean_mv": mean_mv,
            "transistor_error_mv": abs(mean_mv - 1000 * FULL_SCALE_V * vin_fs)}


def wake_figures(vdd, release):
    vin_fs = float(environment("VIN_FS", "0.5"))
    first, middle, last = WAKE_WINDOW
    codes = read_codes(release, last, FAST_PERIOD, vdd)
    early = spectrum.code_mean_mv(codes[first:middle], FULL_SCALE_V)
    late = spectrum.code_mean_mv(codes[middle:last], FULL_SCALE_V)
    return {"early_mean_mv": early,
            "late_mean_mv": late,
            "transistor_error_mv": abs(early - late),
            "settled_error_mv": abs(late - 1000 * FULL_SCALE_V * vin_fs)}


def main(argv=None):
    parser = argparse.ArgumentParser(description=__doc__.splitlines()[0])
    parser.add_argument("record", choices=["sine", "dc", *WAKE_RELEASE])
    args = parser.parse_args(argv)
    try:
        vdd = float(environment("VDD"))
        if args.record in WAKE_RELEASE:
            figures = wake_figures(vdd, WAKE_RELEASE[args.record])
        else:
            figures = {"sine": sine_figures, "dc": dc_figures}[args.record](vdd)
    except RecordError as error:
        print(f"post {args.record}: {error}", file=sys.stderr)
        return 1
    for name, value in figures.items():
        print(f"{name} = {value:.6g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
