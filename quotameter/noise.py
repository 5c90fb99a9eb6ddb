"""In-band sampled noise of the first integrator."""

import math
import os
import re
import subprocess
import sys

BOLTZMANN = 1.380649e-23
CLOCK_HZ = 20e6
BAND_HZ = 625e3
INPUTS_PER_CLOCK = 2
SWEEP = "dec 20 1 100g"
CHECK_CAP = 1e-12

FIGURE = re.compile(r"^\s*([A-Za-z_]\w*)\s*=\s*(\S+)\s*$")

INT1_PHASES = ["TRKN_A", "TRKF_A", "TRKF_AB", "SUMN_A", "SUMF_A", "SUMF_AB",
               "TRKN_B", "TRKF_B", "TRKF_BB", "SUMN_B", "SUMF_B", "SUMF_BB",
               "DCHGN", "DSUMN", "CM1", "CM2", "RST"]
COMPLEMENTS = {"TRKF_AB": "TRKF_A", "SUMF_AB": "SUMF_A", "TRKF_BB": "TRKF_B", "SUMF_BB": "SUMF_B"}

# bank A and the DAC inject, bank B tracks
INTEGRATING = {"TRKN_A": 0, "TRKF_A": 0, "SUMN_A": 1, "SUMF_A": 1,
               "TRKN_B": 1, "TRKF_B": 1, "SUMN_B": 0, "SUMF_B": 0,
               "DCHGN": 0, "DSUMN": 1, "CM1": 0, "CM2": 1, "RST": 0}

# the DAC charges while both banks track
# The holding bank would float on off switches alone and stop the operating point at tt.
CHARGING = {"TRKN_A": 1, "TRKF_A": 1, "SUMN_A": 0, "SUMF_A": 0,
            "TRKN_B": 1, "TRKF_B": 1, "SUMN_B": 0, "SUMF_B": 0,
            "DCHGN": 1, "DSUMN": 0, "CM1": 1, "CM2": 0, "RST": 0}


def dac_charge(side):
    far = " + ".join(f"v(xdut.df{side}{unit})" for unit in range(1, 8))
    return f"v(xdut.dn{side}) - ({far})/7"


# Each probe is the differential charge of a branch expressed as a voltage on Cs (7 Cu1).
# The integrating phase is measured by the charge that bank A and the DAC take away when they
# leave the summing node. The noise on the int1 output at that moment does not stay in the
# integrator, because the summing node conserves its charge, so that output is only reported.
TRACK = "v(xdut.bnp) - v(xdut.bfp) - v(xdut.bnn) + v(xdut.bfn)"
DAC = f"{dac_charge('p')} - ({dac_charge('n')})"
LEAVING = f"v(xdut.anp) - v(xdut.afp) - v(xdut.ann) + v(xdut.afn) + {DAC}"

CONFIGURATIONS = {
    "track": (INTEGRATING, TRACK),
    "dac": (CHARGING, DAC),
    "settle": (INTEGRATING, LEAVING),
}

BODY = """\
.option method=gear reltol=1e-4

* supplies, references and input at zero, each through 50 ohm
VDD vdd 0 {{vdd}}
VCM vcm_s 0 {{vcm}}
RCM vcm_s vcm 50
VRP vrefp_s 0 {{vrefp}}
RRP vrefp_s vrefp 50
VRN vrefn_s 0 {{vrefn}}
RRN vrefn_s vrefn 50
VXP xp_s 0 dc {{vcm}} ac 1
RXP xp_s xp 50
VXN xn_s 0 {{vcm}}
RXN xn_s xn 50
XDCP vrefp 0 cap_cmim w=60u l=60u
XDCN vrefn 0 cap_cmim w=60u l=60u
XDCM vcm 0 cap_cmim w=60u l=60u

* static control levels
VON on_s 0 {{vdd}}
RON on_s on 50
VOFF off_s 0 0
ROFF off_s off 50
VSP speed_s 0 {speed_level}
RSP speed_s speed 50
VPD pd_s 0 0
RPD pd_s pd 50

* bias
XBIAS vdd 0 pd speed ib1 ib2 vcmi bias

* first integrator in feedback, DAC at code 4
XDUT xp xn vrefp vrefn vcm vcmi
+ {phases}
+ on on on on off off off off off off off on on on
+ ib1 pd v1p v1n v1p v1n vdd 0 int1

* next stage integrating and tracking V1
XINT2 v1p v1n xp xn vrefp vrefn vcm vcmi
+ off off on on on off on on off off off on
+ off off on on on off on off
+ on on on on off off off off off off off on on on
+ on on on on off off off
+ ib2 pd v2p v2n v2p v2n vdd 0 int2
XRES v1p v1n on on on on off off off on off on off vcm vrefp vrefn resp resn vdd 0 residue
XWV1P v1p 0 cparasitic c=20f
XWV1N v1n 0 cparasitic c=20f
XWV2P v2p 0 cparasitic c=15f
XWV2N v2n 0 cparasitic c=15f
XWCMI vcmi 0 cparasitic c=20f

* DC anchors of the floating nodes
* The summing nodes and CMFB control nodes hold only charge. The inductors set their DC level.
* The noiseless resistors close them above a few hertz, because a node left floating in .noise
* integrates the leakage shot noise without limit. Each resistor sits behind a 1 F capacitor so
* that it adds no branch to the operating point, which then fails at the slow corner.
EA1P a1p 0 vol='v(vcmi) - 5*(v(v1p) - v(v1n))'
EA1N a1n 0 vol='v(vcmi) + 5*(v(v1p) - v(v1n))'
EA1C a1c 0 vol='v(ib1) + 0.5*(v(v1p) + v(v1n)) - v(vcm)'
EA2P a2p 0 vol='v(vcmi) - 5*(v(v2p) - v(v2n))'
EA2N a2n 0 vol='v(vcmi) + 5*(v(v2p) - v(v2n))'
EA2C a2c 0 vol='v(ib2) + 0.5*(v(v2p) + v(v2n)) - v(vcm)'
LA1P a1p xdut.sp 1e12
LA1N a1n xdut.sn 1e12
LA1C a1c xdut.xota.vctrl 1e12
LA2P a2p xint2.sp 1e12
LA2N a2n xint2.sn 1e12
LA2C a2c xint2.xota.vctrl 1e12
RA1P a1p d1p 1e8 noisy=0
CA1P d1p xdut.sp 1
RA1N a1n d1n 1e8 noisy=0
CA1N d1n xdut.sn 1
RA1C a1c d1c 1e8 noisy=0
CA1C d1c xdut.xota.vctrl 1
RA2P a2p d2p 1e8 noisy=0
CA2P d2p xint2.sp 1
RA2N a2n d2n 1e8 noisy=0
CA2N d2n xint2.sn 1
RA2C a2c d2c 1e8 noisy=0
CA2C d2c xint2.xota.vctrl 1

* operating point hint
* Without it the operating point fails in the charging configuration at the slow corner.
.nodeset v(vcmi)={vcmi:.3f} v(xdut.sp)={vcmi:.3f} v(xdut.sn)={vcmi:.3f} v(xint2.sp)={vcmi:.3f} v(xint2.sn)={vcmi:.3f}
.nodeset v(v1p)={{vcm}} v(v1n)={{vcm}} v(v2p)={{vcm}} v(v2n)={{vcm}}

* charge probe
EPROBE probe 0 vol='{probe}'
"""

# KLU gives wrong .noise results, so the default sparse solver stays.
CONTROL = """\
.control
set num_threads=1
noise v(probe) vxp {sweep}
echo noise_total_v = $&onoise_total
noise v(v1p, v1n) vxp {sweep}
echo output_total_v = $&onoise_total
.endc
.end
"""

SOURCES = """\
kit noise sources against kT/C
.include {header}

* poly resistors and a switch, each into an ideal capacitor
VB b 0 dc 0.3 ac 1
VG g 0 {{vdd}}
XR1 b r1 0 rppd w=1u l=10u
C1 r1 0 {cap}
XR2 b r2 0 rhigh w=0.5u l=10u
C2 r2 0 {cap}
XM1 m1 g b 0 sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
C3 m1 0 {cap}

.control
set num_threads=1
noise v(r1) vb {sweep}
echo rppd_v = $&onoise_total
noise v(r2) vb {sweep}
echo rhigh_v = $&onoise_total
noise v(m1) vb {sweep}
echo switch_v = $&onoise_total
.endc
.end
"""


class NoiseError(RuntimeError):
    """Raised when a noise run fails or its figures are missing."""


def phase_levels(phases):
    levels = []
    for name in INT1_PHASES:
        high = not phases[COMPLEMENTS[name]] if name in COMPLEMENTS else phases[name]
        levels.append("on" if high else "off")
    return " ".join(levels)


def deck(name, header, netlist, speed=1, vdd=1.2):
    phases, probe = CONFIGURATIONS[name]
    vcmi = vdd / 4
    speed_level = "{vdd}" if speed else "0"
    title = f"int1 sampled noise, {name} configuration\n"
    includes = f".include {header}\n.include {netlist}\n\n"
    body = BODY.format(speed_level=speed_level, phases=phase_levels(phases), probe=probe, vcmi=vcmi)
    return title + includes + body + "\n" + CONTROL.format(sweep=SWEEP)


def read_figures(text, names):
    """Positive finite figures printed as 'name = value', checked for errors first."""
    if re.search(r"^\s*error", text, re.IGNORECASE | re.MULTILINE):
        raise NoiseError("ngspice reported an error")
    figures = {}
    for line in text.splitlines():
        match = FIGURE.match(line)
        if match and match.group(1) in names:
            try:
                figures[match.group(1)] = float(match.group(2))
            except ValueError:
                raise NoiseError(f"garbled figure: {line.strip()}") from None
    for name in names:
        if name not in figures:
            raise NoiseError(f"no {name} in the output")
        value = figures[name]
        if not math.isfinite(value) or value <= 0:
            raise NoiseError(f"{name} = {value} is not a positive number")
    return figures


def combine(track_v, dac_v, settle_v):
    """Per-clock differential rms on Cs and the in-band input-referred noise, all in uV."""
    total = track_v ** 2 + dac_v ** 2 + settle_v ** 2
    band_share = BAND_HZ / (CLOCK_HZ / 2)
    inband = total / INPUTS_PER_CLOCK ** 2 * band_share
    return {
        "track_uv": 1e6 * track_v,
        "dac_uv": 1e6 * dac_v,
        "settle_uv": 1e6 * settle_v,
        "inband_uv": 1e6 * math.sqrt(inband),
    }


def simulate(name, text, folder):
    path = os.path.join(folder, f"noise_{name}.sp")
    log = os.path.join(folder, f"noise_{name}.log")
    with open(path, "w") as handle:
        handle.write(text)
    with open(log, "w") as handle:
        result = subprocess.run(["ngspice", "-b", path], cwd=folder, stdout=handle,
                                stderr=subprocess.STDOUT)
    if result.returncode != 0:
        raise NoiseError(f"ngspice exited with {result.returncode} on {path}")
    with open(log) as handle:
        return handle.read()


def check_sources(folder, header, temperature_c):
    """Fail when a poly resistor or a switch gives other than kT/C on a capacitor."""
    text = SOURCES.format(header=header, cap=CHECK_CAP, sweep="dec 20 1 10t")
    figures = read_figures(simulate("sources", text, folder), ["rppd_v", "rhigh_v", "switch_v"])
    expected = math.sqrt(BOLTZMANN * (temperature_c + 273.15) / CHECK_CAP)
    for name, value in figures.items():
        ratio = value / expected
        print(f"info: {name[:-2]} gives {ratio:.3f} of kT/C", flush=True)
        if not 0.85 < ratio < 1.15:
            raise NoiseError(f"{name[:-2]} noise is {ratio:.3f} of kT/C")


def main():
    try:
        folder = os.environ["SIGNOFF_DIR"]
        header = os.environ["SIGNOFF_HEADER"]
        netlist = os.environ["SIGNOFF_NETLIST"]
        temperature_c = float(os.environ["SIGNOFF_TEMP"])
        vdd = float(os.environ["SIGNOFF_VDD"])
    except KeyError as missing:
        print(f"noise: {missing.args[0]} is not set", file=sys.stderr)
        return 1
    speed = int(float(os.environ.get("SIGNOFF_SPEED", "1")))

    totals = {}
    try:
        print("info: checking the kit noise sources", flush=True)
        check_sources(folder, header, temperature_c)
        for name in CONFIGURATIONS:
            print(f"info: running the {name} configuration", flush=True)
            text = simulate(name, deck(name, header, netlist, speed, vdd), folder)
            figures = read_figures(text, ["noise_total_v", "output_total_v"])
            totals[name] = figures["noise_total_v"]
            print(f"info: {name} {1e6 * totals[name]:.1f} uV on Cs, int1 output "
                  f"{1e6 * figures['output_total_v']:.1f} uV", flush=True)
    except (NoiseError, OSError) as error:
        print(f"noise: {error}", file=sys.stderr)
        return 1

    figures = combine(totals["track"], totals["dac"], totals["settle"])
    for name in ("track_uv", "dac_uv", "settle_uv", "inband_uv"):
        print(f"{name} = {figures[name]:.4g}")
    return 0


if __name__ == "__main__":
    sys.exit(main())
