"""Ideal DVOE loop: the virtual second-order loop at twice the clock rate."""

import numpy as np

LEVELS = 7
STEP = 2.0 / LEVELS


def quantise(value):
    """Seven-element flash quantiser: count of ones, 0..7."""
    count = np.floor(value / STEP) + 4
    return int(min(max(count, 0), LEVELS))


def code_value(count):
    """Code in units of full scale for a count of ones."""
    return (2 * count - LEVELS) / LEVELS


def residue_count(residue, thresholds=None):
    """Quant2: count of the seven thresholds below the residue P1 - Ye."""
    if thresholds is None:
        thresholds = (np.arange(1, 8) - 4.5) * STEP / 2
    return int(np.sum(residue > np.asarray(thresholds)))


def run_dvoe(inputs):
    """Run the loop on the input samples X(k), one per clock; returns codes at twice the clock rate.

    Each clock takes the states at the start of its period. Ye comes from Q1 on P2; Q2 predicts the
    odd code from P1 - Ye, and the odd code is Ye moved by q steps of the quantiser.
    """
    x = np.asarray(inputs, dtype=float)
    p1 = p2 = 0.0
    codes = np.empty(2 * (x.size - 1))
    for k in range(x.size - 1):
        even = quantise(p2)
        ye = code_value(even)
        q = residue_count(p1 - ye) - 4
        odd = min(max(even + q, 0), LEVELS)
        yo = code_value(odd)
        p1, p2 = (p1 + (x[k] + x[k + 1]) / 2 - (ye + yo) / 2,
                  p2 + 4 * p1 + x[k] - 3 * ye - 2 * yo)
        codes[2 * k] = ye
        codes[2 * k + 1] = yo
    return codes


def run_conventional(inputs):
    """Run the conventional second-order loop at the clock rate."""
    p1 = p2 = 0.0
    codes = []
    for x in np.asarray(inputs, dtype=float):
        y = code_value(quantise(p2))
        p1, p2 = p1 + (x - y) / 2, p2 + 2 * (p1 - y)
        codes.append(y)
    return np.array(codes)
