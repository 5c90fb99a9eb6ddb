"""Tests of the sampled-noise estimate."""

import math

import pytest

from quotameter import noise
from quotameter.noise import NoiseError

NAMES = ["noise_total_v", "output_total_v"]
GOOD_LOG = """\
Circuit: int1 sampled noise, track configuration
Doing analysis at TEMP = 105.000000 and TNOM = 27.000000
No. of Data Rows : 221
noise_total_v = 0.000165702
output_total_v = 0.000312400
"""


def test_known_answer():
    figures = noise.combine(300e-6, 400e-6, 0.0)
    # 500 uV per clock on Cs, halved for two inputs a clock, a quarter of it in band
    assert figures["inband_uv"] == pytest.approx(62.5, rel=1e-12)
    assert figures["track_uv"] == pytest.approx(300.0)
    assert figures["dac_uv"] == pytest.approx(400.0)
    assert figures["settle_uv"] == pytest.approx(0.0)


def test_factor_of_two_is_caught():
    single = noise.combine(160e-6, 0.0, 0.0)["inband_uv"]
    assert single == pytest.approx(20.0, rel=1e-12)
    assert not math.isclose(single, 40.0, rel_tol=0.1)
    assert not math.isclose(single, 10.0, rel_tol=0.1)


def test_parts_add_in_power():
    one = noise.combine(100e-6, 0.0, 0.0)["inband_uv"]
    three = noise.combine(100e-6, 100e-6, 100e-6)["inband_uv"]
    assert three == pytest.approx(math.sqrt(3) * one, rel=1e-12)


def test_figures_read_from_a_good_log():
    figures = noise.read_figures(GOOD_LOG, NAMES)
    assert figures["noise_total_v"] == pytest.approx(165.702e-6)
    assert figures["output_total_v"] == pytest.approx(312.4e-6)


@pytest.mark.parametrize("text", [
    "",
    GOOD_LOG.replace("noise_total_v = 0.000165702\n", ""),
    GOOD_LOG.replace("0.000165702", ""),
    GOOD_LOG.replace("0.000165702", "1.6x7e-04"),
    GOOD_LOG.replace("0.000165702", "nan"),
    GOOD_LOG.replace("0.000165702", "-1.0e-04"),
    GOOD_LOG.replace("0.000165702", "0"),
    "Error: The operating point could not be simulated successfully.\n" + GOOD_LOG,
], ids=["empty", "missing", "blank", "garbled", "nan", "negative", "zero", "error"])
def test_bad_log_raises(text):
    with pytest.raises(NoiseError):
        noise.read_figures(text, NAMES)


def test_deck_includes_header_and_netlist_first():
    text = noise.deck("settle", "/runs/header.spice", "/runs/cells.spice", speed=1, vdd=1.32)
    lines = text.splitlines()
    assert lines[1] == ".include /runs/header.spice"
    assert lines[2] == ".include /runs/cells.spice"
    assert "set num_threads=1" in text
    assert "klu" not in text.lower()


def test_deck_phases_follow_configuration():
    integrating = noise.phase_levels(noise.INTEGRATING).split()
    charging = noise.phase_levels(noise.CHARGING).split()
    index = noise.INT1_PHASES.index
    assert integrating[index("SUMN_A")] == "on" and integrating[index("SUMF_AB")] == "off"
    assert integrating[index("DSUMN")] == "on" and integrating[index("DCHGN")] == "off"
    assert charging[index("DCHGN")] == "on" and charging[index("DSUMN")] == "off"
    assert charging[index("CM1")] == "on" and charging[index("CM2")] == "off"


def test_main_fails_on_garbled_run(monkeypatch, tmp_path, capsys):
    for name, value in [("DIR", str(tmp_path)), ("HEADER", "h.spice"), ("NETLIST", "c.spice"),
                        ("TEMP", "105"), ("VDD", "1.32")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(noise, "check_sources", lambda *args: None)
    monkeypatch.setattr(noise, "simulate", lambda *args: "noise_total_v = 1.6e-4\noutput_total_v =\n")
    assert noise.main() != 0
    assert "inband_uv" not in capsys.readouterr().out


def test_main_prints_every_figure(monkeypatch, tmp_path, capsys):
    for name, value in [("DIR", str(tmp_path)), ("HEADER", "h.spice"), ("NETLIST", "c.spice"),
                        ("TEMP", "105"), ("VDD", "1.32")]:
        monkeypatch.setenv(f"SIGNOFF_{name}", value)
    monkeypatch.setattr(noise, "check_sources", lambda *args: None)
    monkeypatch.setattr(noise, "simulate", lambda *args: GOOD_LOG)
    assert noise.main() == 0
    out = capsys.readouterr().out
    for name in ("track_uv", "dac_uv", "settle_uv", "inband_uv"):
        assert f"{name} = " in out
