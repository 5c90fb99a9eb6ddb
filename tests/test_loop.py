"""Tests of the ideal DVOE loop."""

import numpy as np
import pytest

from quotameter import loop, spectrum

RATE = 40e6
BAND = 625e3


def reference_dvoe(inputs):
    """The loop equations written out again, with the quantisers as explicit level tables."""
    step = 2 / 7
    q1_thresholds = (np.arange(1, 8) - 4) * step
    q2_thresholds = (np.arange(1, 8) - 4.5) * step / 2
    p1 = p2 = 0.0
    codes = []
    for now, later in zip(inputs[:-1], inputs[1:]):
        even = int(np.sum(p2 >= q1_thresholds))
        ye = (2 * even - 7) / 7
        q = int(np.sum(p1 - ye > q2_thresholds)) - 4
        odd = min(max(even + q, 0), 7)
        yo = (2 * odd - 7) / 7
        p1, p2 = p1 + (now + later) / 2 - (ye + yo) / 2, p2 + 4 * p1 + now - 3 * ye - 2 * yo
        codes += [ye, yo]
    return np.array(codes)


def sine_input(points=12288, tone_bin=157, level_db=-3):
    frequency = tone_bin * RATE / points
    return 10 ** (level_db / 20) * np.sin(2 * np.pi * frequency * np.arange(points // 2 + 41) / 20e6)


def test_codes_match_the_equations():
    x = sine_input()
    assert np.array_equal(loop.run_dvoe(x), reference_dvoe(x))


def test_q2_gain_error_changes_codes():
    x = sine_input()
    codes = loop.run_dvoe(x)
    thresholds = (np.arange(1, 8) - 4.5) * loop.STEP / 2 * 1.1
    original = loop.residue_count
    try:
        loop.residue_count = lambda residue, thresholds=thresholds: original(residue, thresholds)
        skewed = loop.run_dvoe(x)
    finally:
        loop.residue_count = original
    assert not np.array_equal(codes, skewed)


@pytest.mark.parametrize("level", [-0.5, 0.0, 0.5, 0.8])
def test_dc_mean_follows_input(level):
    codes = loop.run_dvoe(np.full(2000, level))[200:]
    assert codes.mean() == pytest.approx(level, abs=2e-3)


@pytest.mark.parametrize("level", [(0.5, -0.5), (-0.5, 0.5)])
def test_dc_sign_is_kept_in_either_order(level):
    first, second = (loop.run_dvoe(np.full(1000, value))[200:].mean() for value in level)
    assert np.sign(first) == np.sign(level[0]) and np.sign(second) == np.sign(level[1])


def test_ideal_sqnr_near_band_edge():
    codes = loop.run_dvoe(sine_input())[80:80 + 12288]
    assert spectrum.sndr_db(codes, RATE, BAND, tone_bin=157) == pytest.approx(74.0, abs=0.5)
