"""Tests of the whole-modulator record figures."""

import numpy as np
import pytest

from quotameter import loop, post

from dout import VDD, dout_waveform, write_record

PERIOD = post.FAST_PERIOD


def counts_of(codes):
    return np.rint((np.asarray(codes) * 7 + 7) / 2).astype(int)


@pytest.fixture
def run_folder(tmp_path, monkeypatch):
    monkeypatch.setenv("SIGNOFF_DIR", str(tmp_path))
    monkeypatch.setenv("SIGNOFF_VDD", str(VDD))
    monkeypatch.setenv("SIGNOFF_VCM", "0.6")
    return tmp_path


def write_codes(folder, counts, first_clock, period=PERIOD, swing=(0.1, 0.2)):
    time, bits = dout_waveform(counts, period=period, first_rise=first_clock * period)
    wobble = np.sin(2 * np.pi * 1e6 * time)
    states = (0.6 + swing[0] * wobble, 0.6 - swing[0] * wobble,
              0.6 + swing[1] * wobble, 0.6 - swing[1] * wobble)
    write_record(folder / "dout.txt", time, bits, states)


def figures(capsys, *argv):
    assert post.main(list(argv)) == 0
    printed = capsys.readouterr().out
    return {line.split(" = ")[0]: float(line.split(" = ")[1]) for line in printed.splitlines()}


def test_dc_reads_mean_and_error(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SPEED", "1")
    monkeypatch.setenv("SIGNOFF_VIN_FS", "0.5")
    counts = np.tile([5, 5, 5, 6], post.DC_CODES // 4 + 4)
    write_codes(run_folder, counts, post.DC_FIRST_CLOCK)
    found = figures(capsys, "dc")
    assert found["transistor_mean_mv"] == pytest.approx(200.0, abs=1e-6)
    assert found["transistor_error_mv"] == pytest.approx(0.0, abs=1e-6)
    assert found["v1_swing_v"] == pytest.approx(0.1, rel=0.02)
    assert found["v2_swing_v"] == pytest.approx(0.2, rel=0.02)


def test_dc_inverted_input_shows_full_error(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SPEED", "1")
    monkeypatch.setenv("SIGNOFF_VIN_FS", "-0.5")
    counts = np.tile([5, 5, 5, 6], post.DC_CODES // 4 + 4)
    write_codes(run_folder, counts, post.DC_FIRST_CLOCK)
    assert figures(capsys, "dc")["transistor_error_mv"] == pytest.approx(400.0, abs=1e-6)


def test_dc_slow_speed_reads_its_own_period(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SPEED", "0")
    monkeypatch.setenv("SIGNOFF_VIN_FS", "0.5")
    counts = np.tile([5, 5, 5, 6], post.DC_CODES // 4 + 4)
    write_codes(run_folder, counts, post.DC_FIRST_CLOCK, period=post.SLOW_PERIOD)
    assert figures(capsys, "dc")["transistor_error_mv"] == pytest.approx(0.0, abs=1e-6)


def sine_counts():
    clocks = post.SINE_FIRST_CLOCK + post.SINE_CODES // 2 + 4
    n = np.arange(clocks + 1)
    tone = 13 / (512 * PERIOD)
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * tone * (n - post.SINE_FIRST_CLOCK) * PERIOD)
    codes = loop.run_dvoe(x)
    return counts_of(codes[2 * post.SINE_FIRST_CLOCK:])


def test_sine_reads_the_loop_sndr(run_folder, capsys):
    write_codes(run_folder, sine_counts(), post.SINE_FIRST_CLOCK)
    assert figures(capsys, "sine")["transistor_sndr_db"] > 60


def test_sine_with_swapped_edges_fails_to_reach_it(run_folder, capsys):
    counts = sine_counts()
    swapped = counts[: counts.size // 2 * 2].reshape(-1, 2)[:, ::-1].ravel()
    write_codes(run_folder, counts, post.SINE_FIRST_CLOCK)
    good = figures(capsys, "sine")["transistor_sndr_db"]
    write_codes(run_folder, swapped, post.SINE_FIRST_CLOCK)
    bad = figures(capsys, "sine")["transistor_sndr_db"]
    assert good - bad > 10


def test_wake_compares_windows(run_folder, capsys):
    counts = np.tile([5, 5, 5, 6], post.WAKE_WINDOW[2] // 4 + 4)
    counts[80:100] = 7
    write_codes(run_folder, counts, post.WAKE_RELEASE)
    found = figures(capsys, "wake")
    assert found["late_mean_mv"] == pytest.approx(200.0, abs=1e-6)
    assert found["early_mean_mv"] == pytest.approx((20 * 400 + 108 * 200) / 128, abs=1e-6)
    assert found["transistor_error_mv"] == pytest.approx(31.25, abs=1e-6)
    assert found["settled_error_mv"] == pytest.approx(0.0, abs=1e-6)


def test_truncated_record_fails(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SPEED", "1")
    monkeypatch.setenv("SIGNOFF_VIN_FS", "0.5")
    write_codes(run_folder, np.full(100, 5), post.DC_FIRST_CLOCK)
    assert post.main(["dc"]) == 1
    assert "truncated" in capsys.readouterr().err


def test_nan_column_fails(run_folder, monkeypatch, capsys):
    monkeypatch.setenv("SIGNOFF_SPEED", "1")
    monkeypatch.setenv("SIGNOFF_VIN_FS", "0.5")
    counts = np.tile([5, 5, 5, 6], post.DC_CODES // 4 + 4)
    write_codes(run_folder, counts, post.DC_FIRST_CLOCK)
    text = (run_folder / "dout.txt").read_text().splitlines()
    fields = text[500].split()
    fields[2] = "nan"
    text[500] = " ".join(fields)
    (run_folder / "dout.txt").write_text("\n".join(text) + "\n")
    assert post.main(["dc"]) == 1
    assert "non-finite" in capsys.readouterr().err


def test_non_coherent_sine_fails(run_folder, capsys):
    clocks = post.SINE_FIRST_CLOCK + post.SINE_CODES // 2 + 4
    n = np.arange(clocks + 1)
    tone = 13.25 / (512 * PERIOD)
    x = 10 ** (-3 / 20) * np.sin(2 * np.pi * tone * n * PERIOD)
    write_codes(run_folder, counts_of(loop.run_dvoe(x)[2 * post.SINE_FIRST_CLOCK:]), post.SINE_FIRST_CLOCK)
    assert post.main(["sine"]) == 1
    assert "not coherent" in capsys.readouterr().err


def test_missing_environment_fails(run_folder, monkeypatch, capsys):
    monkeypatch.delenv("SIGNOFF_VCM")
    assert post.main(["wake"]) == 1
    assert "SIGNOFF_VCM" in capsys.readouterr().err
