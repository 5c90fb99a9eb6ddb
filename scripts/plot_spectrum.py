#!/usr/bin/env python3
"""Spectrum plot of a sine record for the datasheet."""

import argparse
import sys

import matplotlib
matplotlib.use("Agg")
import matplotlib.pyplot as plt
import numpy as np
from scipy.signal import windows

sys.path.insert(0, __file__.rsplit("/scripts/", 1)[0])
from quotameter import post, records, spectrum  # noqa: E402


def main():
    parser = argparse.ArgumentParser(description=__doc__)
    parser.add_argument("dout", help="dout.txt written by the sine testbench")
    parser.add_argument("png", help="output picture")
    parser.add_argument("--vdd", type=float, default=1.2)
    parser.add_argument("--label", default="")
    args = parser.parse_args()

    # Read the record as the sine post-processing does
    print(f"plot_spectrum: reading {args.dout}", flush=True)
    time, columns = records.read_wrdata(args.dout, post.DOUT)
    bits = [columns[name] for name in post.DOUT]
    period = post.FAST_PERIOD
    codes = records.dout_codes(time, bits, period, post.SINE_FIRST_CLOCK * period, post.SINE_CODES, args.vdd)
    rate = 2 / period
    sndr = spectrum.sndr_db(codes, rate, 625e3, tone_bin=post.SINE_TONE_BIN)

    # Scale the spectrum to dBFS
    window = windows.hann(codes.size, sym=False)
    power = np.abs(np.fft.rfft((codes - codes.mean()) * window)) ** 2
    power /= (np.sum(window) / 2) ** 2
    frequency = np.arange(power.size) * rate / codes.size

    # Draw it
    figure, axis = plt.subplots(figsize=(6, 3.4), dpi=100)
    axis.semilogx(frequency[1:], 10 * np.log10(power[1:] + 1e-20), linewidth=0.8)
    axis.axvline(625e3, color="grey", linestyle="--", linewidth=0.8)
    axis.set_xlabel("frequency (Hz)")
    axis.set_ylabel("dBFS")
    axis.set_ylim(-140, 5)
    axis.set_title(f"{args.label} SNDR {sndr:.1f} dB in 625 kHz, {codes.size} codes")
    axis.grid(True, which="both", linewidth=0.3)
    figure.tight_layout()
    figure.savefig(args.png)
    print(f"plot_spectrum: SNDR {sndr:.2f} dB, wrote {args.png}", flush=True)


if __name__ == "__main__":
    main()
