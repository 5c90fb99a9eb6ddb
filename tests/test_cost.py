"""Tests of the simulation cost figures."""

import numpy as np
import pytest

from quotameter import cost
from quotameter.spectrum import RecordError


def write_stats(path, iterations, accepted, rejected, cpu):
    path.write_text(f"Transient iterations = {iterations}\n\nAccepted timepoints = {accepted}\n\n"
                    f"Rejected timepoints = {rejected}\nCPU seconds = {cpu}\n")


def test_growth_is_divided_by_the_clocks(tmp_path):
    write_stats(tmp_path / "a.txt", 1000, 300, 100, 10.0)
    write_stats(tmp_path / "b.txt", 7000, 2700, 700, 46.0)
    figures = cost.per_clock(cost.read_stats(tmp_path / "a.txt"), cost.read_stats(tmp_path / "b.txt"), 12)
    assert figures == pytest.approx({"iterations": 500, "accepted": 200, "rejected": 50, "cpu_s": 3.0})


@pytest.mark.parametrize("order", [("a.txt", "b.txt"), ("b.txt", "a.txt")])
def test_counters_that_fall_fail(tmp_path, order):
    write_stats(tmp_path / "a.txt", 1000, 300, 100, 10.0)
    write_stats(tmp_path / "b.txt", 7000, 2700, 700, 46.0)
    start, end = (cost.read_stats(tmp_path / name) for name in order)
    if order[0] == "a.txt":
        assert cost.per_clock(start, end, 12)["cpu_s"] == pytest.approx(3.0)
    else:
        with pytest.raises(RecordError, match="fell"):
            cost.per_clock(start, end, 12)


def test_missing_cpu_line_fails(tmp_path):
    (tmp_path / "a.txt").write_text("Transient iterations = 10\nAccepted timepoints = 5\nRejected timepoints = 0\n")
    with pytest.raises(RecordError, match="cpu_s"):
        cost.read_stats(tmp_path / "a.txt")


def test_missing_file_fails(tmp_path):
    with pytest.raises(RecordError, match="cannot read"):
        cost.read_stats(tmp_path / "absent.txt")


def edge_waves(instants, period=50e-9, clocks=12, vdd=1.2):
    """One square wave for each instant: it rises there in every clock and falls 20 ns later."""
    time = np.linspace(0, clocks * period, 200001)
    phase = time % period
    return time, [vdd * ((phase >= at) & (phase < at + 20e-9)) for at in instants]


def test_instants_are_counted():
    time, waves = edge_waves([1e-9, 9e-9, 12e-9])
    assert cost.count_instants(time, waves, 0.6, 0.5e-9, 12 * 50e-9 - 1e-9) == 72


def test_edges_within_the_gap_count_once():
    time, waves = edge_waves([1e-9, 1.1e-9, 9e-9])
    assert cost.count_instants(time, waves, 0.6, 0.5e-9, 12 * 50e-9 - 1e-9) == 48


def test_short_run_fails():
    time, waves = edge_waves([1e-9])
    with pytest.raises(RecordError, match="before the window end"):
        cost.count_instants(time, waves, 0.6, 0.0, 1e-6)
