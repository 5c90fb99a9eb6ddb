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


# a coherent tone leaves nothing two bins away from it under a Hann window; a quarter-bin
# offset leaves about -24 dB there
LEAKAGE_LIMIT_DB = -40.0


def sndr_db(codes, f_sample, bandwidth, points=None, tone_bin=None, guard=1):
    """In-band SNDR of a coherent sine in a code record, by a Hann-windowed FFT.

    The signal power is the sum of the bins within `guard` of the tone; every other bin from
    the first above DC up to the band edge counts as noise and distortion. A tone that is not
    coherent with the record raises RecordError, since its leakage would read as noise.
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

    check_coherent(spectrum, tone_bin)
    low, high = max(tone_bin - guard, 1), tone_bin + guard
    signal = spectrum[low:high + 1].sum()
    in_band = spectrum[1:band_bin + 1].sum()
    noise = in_band - signal
    if noise <= 0:
        raise RecordError("no noise left in the band")
    return 10.0 * np.log10(signal / noise)


def check_coherent(spectrum, tone_bin):
    """Raise RecordError when the bins two away from the tone hold its leakage."""
    neighbours = [spectrum[b] for b in (tone_bin - 2, tone_bin + 2) if 1 <= b < spectrum.size]
    peak = spectrum[tone_bin]
    if peak <= 0 or not neighbours:
        raise RecordError(f"no tone in bin {tone_bin}")
    leakage = 10.0 * np.log10(max(max(neighbours), 1e-300) / peak)
    if leakage > LEAKAGE_LIMIT_DB:
        raise RecordError(
            f"tone in bin {tone_bin} is not coherent: {leakage:.1f} dB two bins away "
            f"(at most {LEAKAGE_LIMIT_DB:.0f} dB)")


def code_mean_mv(codes, full_scale_v=0.4):
    """Mean of a code record in mV, codes in units of full scale."""
    record = np.asarray(codes, dtype=float)
    if record.size == 0:
        raise RecordError("empty record")
    if not np.all(np.isfinite(record)):
        raise RecordError("record holds a non-finite value")
    return 1000.0 * full_scale_v * record.mean()
