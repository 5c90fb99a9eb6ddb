"""Tests of code records read from waveforms."""

import numpy as np
import pytest

from quotameter import records
from quotameter.spectrum import RecordError

from dout import PERIOD, VDD, dout_waveform


def test_codes_read_back_in_order():
    counts = np.array([0, 7, 3, 4, 1, 6, 2, 5])
    time, bits = dout_waveform(counts)
    codes = records.dout_codes(time, bits, PERIOD, 100e-9, len(counts), VDD)
    assert np.allclose(codes, (2 * counts - 7) / 7)


def test_swapped_clock_edge_reads_other_codes():
    counts = np.array([0, 7, 3, 4, 1, 6, 2, 5])
    time, bits = dout_waveform(counts)
    shifted = records.dout_codes(time, bits, PERIOD, 100e-9 + PERIOD / 2, len(counts) - 1, VDD)
    assert not np.allclose(shifted, (2 * counts[:-1] - 7) / 7)
    assert np.allclose(shifted, (2 * counts[1:] - 7) / 7)


def test_inverted_bits_read_inverted_codes():
    counts = np.array([1, 2, 3, 4])
    time, bits = dout_waveform(counts)
    inverted = [VDD - bit for bit in bits]
    codes = records.dout_codes(time, inverted, PERIOD, 100e-9, len(counts), VDD)
    assert np.allclose(codes, -(2 * counts - 7) / 7)


def test_truncated_waveform_fails():
    counts = np.arange(8) % 8
    time, bits = dout_waveform(counts)
    keep = time < time[-1] / 2
    with pytest.raises(RecordError, match="truncated"):
        records.dout_codes(time[keep], [bit[keep] for bit in bits], PERIOD, 100e-9, len(counts), VDD)


def test_midlevel_bit_fails():
    counts = np.array([1, 2, 3, 4])
    time, bits = dout_waveform(counts)
    bits[1] = np.full_like(bits[1], 0.5 * VDD)
    with pytest.raises(RecordError, match="undecided"):
        records.dout_codes(time, bits, PERIOD, 100e-9, len(counts), VDD)


def test_garbled_file_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("time v(dout0)\n0 0\n1e-9 zz\n")
    with pytest.raises(RecordError, match="unparsed"):
        records.read_wrdata(path, ["v(dout0)"])


def test_missing_column_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("time v(dout0)\n0 0\n1e-9 1.2\n")
    with pytest.raises(RecordError, match="no column"):
        records.read_wrdata(path, ["v(dout1)"])


def test_non_finite_column_fails(tmp_path):
    path = tmp_path / "dout.txt"
    path.write_text("time v(dout0)\n0 0\n1e-9 nan\n2e-9 1.2\n")
    with pytest.raises(RecordError, match="non-finite value in column v\\(dout0\\)"):
        records.read_wrdata(path, ["v(dout0)"])


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        records.read_wrdata(tmp_path / "absent.txt", ["v(dout0)"])


@pytest.mark.parametrize("order", [(0.12, 0.05), (0.05, 0.12)])
def test_peak_swing_takes_larger_side_in_either_order(order):
    time = np.linspace(0, 1e-6, 101)
    positive = 0.6 + order[0] * np.sin(2 * np.pi * 3e6 * time)
    negative = 0.6 - order[1] * np.sin(2 * np.pi * 3e6 * time)
    swing = records.peak_swing(time, positive, negative, 0.6)
    assert swing == pytest.approx(max(order), rel=0.02)
