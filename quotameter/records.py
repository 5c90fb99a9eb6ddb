"""Code records read from ngspice waveforms."""

import numpy as np

from .spectrum import RecordError

LEVELS = 7


def read_wrdata(path, names):
    """Read an ngspice wrdata file written with wr_singlescale and wr_vecnames.

    Returns the time vector and a dict of the named columns.
    """
    try:
        with open(path) as handle:
            header = handle.readline().split()
            rows = [line.split() for line in handle if line.strip()]
    except OSError as error:
        raise RecordError(f"cannot read {path}: {error}") from error
    if not header or header[0] != "time":
        raise RecordError(f"{path}: no 'time' header")
    try:
        data = np.array(rows, dtype=float)
    except ValueError as error:
        raise RecordError(f"{path}: unparsed line ({error})") from error
    if data.ndim != 2 or data.shape[1] != len(header):
        raise RecordError(f"{path}: rows do not match the header")
    if not np.all(np.isfinite(data)):
        row, column = np.argwhere(~np.isfinite(data))[0]
        raise RecordError(f"{path}: non-finite value in column {header[column]}, row {row + 1}")
    lowered = [name.lower() for name in header]
    columns = {}
    for name in names:
        if name.lower() not in lowered:
            raise RecordError(f"{path}: no column {name}")
        columns[name] = data[:, lowered.index(name.lower())]
    time = data[:, 0]
    if np.any(np.diff(time) < 0):
        raise RecordError(f"{path}: time runs backwards")
    return time, columns


def sample_bits(time, waves, instants, vdd):
    """Logic levels of each wave at each instant; a level between 20% and 80% of vdd is an error."""
    instants = np.asarray(instants, dtype=float)
    if instants.size == 0:
        raise RecordError("no sampling instants")
    if instants[-1] > time[-1] or instants[0] < time[0]:
        raise RecordError(
            f"waveform ends at {time[-1]:.4g} s, sample wanted at {instants[-1]:.4g} s (truncated)")
    bits = []
    for wave in waves:
        level = np.interp(instants, time, wave) / vdd
        unsure = np.flatnonzero((level > 0.2) & (level < 0.8))
        if unsure.size:
            at = instants[unsure[0]]
            raise RecordError(f"undecided logic level {level[unsure[0]]:.2f} x vdd at {at:.4g} s")
        bits.append(level > 0.5)
    return np.array(bits)


def dout_codes(time, dout_bits, period, first_rise, count, vdd, margin=0.1):
    """Codes in units of full scale from the DOUT bits, least significant first.

    DOUT changes after both clock edges: the even code after the falling edge and the odd
    code after the rising one. Each code is read `margin` of a period before the next edge, so
    the even code of period k and then its odd code come out in time order. `first_rise` is the
    rising edge that opens the first period recorded.
    """
    if count < 1:
        raise RecordError("no codes asked for")
    half = period / 2
    edges = first_rise + period + half * np.arange(count)
    instants = edges - margin * period
    bits = sample_bits(time, dout_bits, instants, vdd)
    counts = sum(bit.astype(int) << index for index, bit in enumerate(bits))
    if np.any(counts > LEVELS):
        raise RecordError(f"code count {counts.max()} above {LEVELS}")
    return (2 * counts - LEVELS) / LEVELS


def peak_swing(time, positive, negative, common, start=0.0):
    """Largest excursion of either side of a differential pair from `common` after `start`."""
    keep = time >= start
    if not np.any(keep):
        raise RecordError("no samples after the start time")
    excursions = (np.max(np.abs(positive[keep] - common)), np.max(np.abs(negative[keep] - common)))
    return max(excursions)
