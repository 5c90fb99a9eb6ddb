"""Spectral measurements of modulator code records."""

import numpy as np
from scipy.signal import windows


class RecordError(ValueError):
    """Raised when a record cannot be measured."""


def coherent_bin(f_target, f_sample, points):
    """Return the odd FFT bin nearest to f_target, so the tone is coherent."""
    k = int(round(f_target / f_sample * points))
    if k % 2 == 0:
        k -= 1
    if k < 1:
        raise RecordError(f"tone at {f_target} Hz is below the first bin")
    return k


def sndr_db(codes, f_sample, bandwidth, points=None, tone_bin=None, guard=1):
    """In-band SNDR of a coherent sine in a code record, by a Hann-windowed FFT.

    The signal power is the sum of the bins within `guard` of the tone; every other bin from
    the first above DC up to the band edge counts as noise and distortion.
    """
    record = np.asarray(codes, dtype=float)
    if record.ndim != 1:
        raise RecordError("a record must be one-dimensional")
    if points is None:
        points = record.size
    if record.size < points:
        raise RecordError(f"record holds {record.size} codes, {points} needed")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a non-finite value")
    record = record[:points]
    if np.ptp(record) == 0:
        raise RecordError("record is constant")

    window = windows.hann(points, sym=False)
    spectrum = np.abs(np.fft.rfft((record - record.mean()) * window)) ** 2
    band_bin = int(np.floor(bandwidth / f_sample * points))
    if tone_bin is None:
        tone_bin = int(np.argmax(spectrum[1:band_bin + 1])) + 1
    if not 1 <= tone_bin <= band_bin:
        raise RecordError(f"tone bin {tone_bin} lies outside the band (1..{band_bin})")

    low, high = max(tone_bin - guard, 1), tone_bin + guard
    signal = spectrum[low:high + 1].sum()
    in_band = spectrum[1:band_bin + 1].sum()
    noise = in_band - signal
    if noise <= 0:
        raise RecordError("no noise left in the band")
    return 10.0 * np.log10(signal / noise)


def code_mean_mv(codes, full_scale_v=0.4):
    """Mean of a code record in mV, codes in units of full scale."""
    record = np.asarray(codes, dtype=float)
    if record.size == 0:
        raise RecordError("empty record")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a non-finite value")
    return 1000.0 * full_scale_v * record.mean()
