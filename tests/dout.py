"""DOUT waveforms as a whole-modulator testbench writes them."""

import numpy as np

PERIOD = 50e-9
VDD = 1.2


def dout_waveform(codes, period=PERIOD, first_rise=100e-9, delay=1e-9, step=0.25e-9):
    """Bits of DOUT: each count of ones after its clock edge plus a delay, least significant first."""
    half = period / 2
    changes = first_rise + half + half * np.arange(len(codes)) + delay
    end = changes[-1] + period
    time = np.arange(0.0, end, step)
    index = np.searchsorted(changes, time, side="right") - 1
    counts = np.where(index >= 0, np.take(codes, np.clip(index, 0, None)), 0)
    bits = [VDD * ((counts >> bit) & 1) for bit in range(3)]
    return time, bits


def write_record(path, time, bits, states=None):
    """Write a wrdata file with DOUT and, where given, the four integrator outputs."""
    names = ["time", "v(dout0)", "v(dout1)", "v(dout2)"]
    columns = [time, *bits]
    if states is not None:
        names += ["v(xdut.v1p)", "v(xdut.v1n)", "v(xdut.v2p)", "v(xdut.v2n)"]
        columns += list(states)
    data = np.column_stack(columns)
    with open(path, "w") as handle:
        handle.write(" ".join(names) + "\n")
        np.savetxt(handle, data, fmt="%.9g")
