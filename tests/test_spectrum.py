"""Tests of the SNDR and mean measurements."""

import numpy as np
import pytest

from quotameter import loop, spectrum
from quotameter.spectrum import RecordError

RATE = 40e6
BAND = 625e3


def tone_with_noise(points, tone_bin, amplitude, noise_rms, seed=7):
    rng = np.random.default_rng(seed)
    n = np.arange(points)
    return amplitude * np.sin(2 * np.pi * tone_bin * n / points + 0.4) + rng.normal(0, noise_rms, points)


def expected_sndr(points, amplitude, noise_rms):
    band_bins = int(BAND / RATE * points)
    in_band_noise = noise_rms ** 2 * band_bins / (points / 2)
    return 10 * np.log10(amplitude ** 2 / 2 / in_band_noise)


@pytest.mark.parametrize("points,tone_bin", [(1024, 13), (12288, 157)])
def test_known_sndr(points, tone_bin):
    amplitude, noise_rms = 0.7, 2e-3
    record = tone_with_noise(points, tone_bin, amplitude, noise_rms)
    measured = spectrum.sndr_db(record, RATE, BAND, tone_bin=tone_bin)
    assert measured == pytest.approx(expected_sndr(points, amplitude, noise_rms), abs=1.5)


def test_factor_of_two_in_noise_is_seen():
    points, tone_bin = 12288, 157
    quiet = spectrum.sndr_db(tone_with_noise(points, tone_bin, 0.7, 1e-3), RATE, BAND, tone_bin=tone_bin)
    loud = spectrum.sndr_db(tone_with_noise(points, tone_bin, 0.7, 2e-3), RATE, BAND, tone_bin=tone_bin)
    assert quiet - loud == pytest.approx(6.0, abs=0.8)


def test_ideal_loop_matches_published_context():
    points = 12288
    tone_bin = 157
    frequency = tone_bin * RATE / points
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * frequency * np.arange(points // 2 + 41) / 20e6)
    codes = loop.run_dvoe(x)[80:80 + points]
    assert spectrum.sndr_db(codes, RATE, BAND, tone_bin=tone_bin) > 72


def test_swapped_edge_order_spoils_record():
    points, tone_bin = 12288, 157
    frequency = tone_bin * RATE / points
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * frequency * np.arange(points // 2 + 41) / 20e6)
    codes = loop.run_dvoe(x)[80:80 + points]
    swapped = codes.reshape(-1, 2)[:, ::-1].ravel()
    good = spectrum.sndr_db(codes, RATE, BAND, tone_bin=tone_bin)
    bad = spectrum.sndr_db(swapped, RATE, BAND, tone_bin=tone_bin)
    assert good - bad > 10


@pytest.mark.parametrize("offset", [0.25, 0.5])
def test_non_coherent_tone_fails(offset):
    points, tone_bin = 12288, 187
    n = np.arange(points)
    record = 0.7 * np.sin(2 * np.pi * (tone_bin + offset) * n / points) + 1e-4 * np.cos(n)
    with pytest.raises(RecordError, match="not coherent"):
        spectrum.sndr_db(record, RATE, BAND, tone_bin=tone_bin)


def test_inverted_sign_moves_mean():
    record = np.full(256, 0.5)
    assert spectrum.code_mean_mv(record) == pytest.approx(200.0)
    assert spectrum.code_mean_mv(-record) == pytest.approx(-200.0)


def test_truncated_record_fails():
    record = tone_with_noise(1000, 13, 0.7, 1e-3)
    with pytest.raises(RecordError, match="1000 codes"):
        spectrum.sndr_db(record, RATE, BAND, points=1024, tone_bin=13)


@pytest.mark.parametrize("bad", [np.array([]), np.array([0.1, np.nan])])
def test_garbled_mean_fails(bad):
    with pytest.raises(RecordError):
        spectrum.code_mean_mv(bad)


def test_constant_record_fails():
    with pytest.raises(RecordError, match="constant"):
        spectrum.sndr_db(np.zeros(1024), RATE, BAND, tone_bin=13)
