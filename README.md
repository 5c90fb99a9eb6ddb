# quotameter

quotameter is a second-order switched-capacitor delta-sigma modulator for the IHP SG13G2 process
at 1.2 V. It digitises supply-droop and current-sense telemetry on a large digital die. The loop
uses digital virtual oversampling enhancement (DVOE): a second flash quantiser predicts the odd
output from the first integrator, so codes leave at twice the clock rate and the noise shaping acts
as if the oversampling ratio were 32 instead of 16. It has two speeds, a power-down input and a
wake-up sequence that resets both integrators after the bias has settled.

| speed | SPEED | clock | band | code rate |
|---|---|---|---|---|
| fast | 1 | 20 MHz | 625 kHz | 40 MS/s |
| slow | 0 | 2.5 MHz | 78.1 kHz | 5 MS/s |

## Block diagram

```
            +------+     +------+      V2      +--------+  E1..E7
  XP,XN --->| int1 |-V1->| int2 |------------->| quant1 |----------+
            +------+  |  +------+              +--------+          |
               ^      |                                            v
               |      |  +---------+  RESP/N   +--------+  O1..O7 +------------+  DOUT[2:0]
               |      +->| residue |---------->| quant2 |-------->| dvoe_logic |----------->
               |         +---------+           +--------+         +------------+
               |                                                     | U1..U7, RST_INT
               +---------------- drivers <---------------------------+
  bias (IB1, IB2, VCMI)   ladder (taps)   clkgen (phases from CLK)
```

Every analog block is a hand-written SPICE subcircuit on sg13_lv devices in cells/. The logic is
SystemVerilog in rtl/ and acts in ngspice through d_cosim and Icarus Verilog.

## Results

Every figure below comes from `bash .ci/run` on a clean clone, which runs `signoff run
signoff/quotameter.toml` on schematics: transistors with junction areas and estimated wire loads,
no extraction. The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V,
105 C). Rows not met or not built are listed, with their reasons, in signoff/pending. The figures
are from the run on commit 11a7518 (7330 s of wall time on 8 cores and 490.4 core-minutes, with the
sine record in the sign-off). The run on commit 7f30f54, with the sine record outside CI, passed in
2602 s and 297.5 core-minutes as .ci/run printed them, with the same dc figures. The run on commit
d1d48b1 passed with the same worst-corner figure for every row below (SIGNOFF OPEN); its 3446 s and
355.2 core-minutes are high because another CI run shared the machine for its first 21 minutes.

Every one of the fifteen clocked runs of the sign-off (twelve dc runs and three wake runs) ran
through: no run stopped. The whole-modulator testbenches hold their time steps short in a window
around every clock and PD edge (design notes, 'Solver stops').

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| dc_fast, error of the 256-code mean at -0.5, 0, +0.5 FS (mV) | 2 | 0.45, 0.00, 0.45 | 2.23 (missed), 0.00, 1.34 | 0.45, 0.00, 0.45 |
| dc_slow, +0.5 FS at the slow speed (mV) | 2 | 0.45 | 4.02 (missed) | 0.45 |
| power_fast (mW) | 2.5 | 1.07 | | |
| power_slow (mW) | 0.7 | 0.31 | | |
| wake, codes 80-207 against 208-335 after the second release (mV) | 3 | 0.89 | 0.00 | 0.89 |
| wake_settled, codes 208-335 against the input (mV) | 3 | 0.00 | 1.79 | 0.00 |
| sine_tt, 1024 codes, -3 dBFS near 625 kHz (dB), outside CI | 66 | 64.88 (missed; sign-off run on 11a7518) | | |
| powerdown_current (uA), analog plus the logic | 5 | | | missed: analog 1.88, and the logic, simulated as the kit's cells, leaks more than the 1.8 estimate and takes the total over 5 |
| sampled_noise, .noise estimate (uV rms in band) | 60 | | | 48.6 |
| ota1_phase_margin / cm (deg) | 60 / 45 | 100.2 / 90.1 | 103.8 / 95.2 | 89.2 / 86.4 |
| ota2_phase_margin / cm (deg) | 45 / 45 | 93.9 / 62.9 | 106.9 / 69.5 | 88.3 / 65.8 |
| bias_startup (us) | 1 | 0.134 | 0.170 | 0.112 |
| logic_bench, logic_reset (count) | 0, 0 | 0, 0 | | |
| near-plate and overlap violations of clkgen (count) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| quant1 and quant2 wrong decisions (count) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| logic through d_cosim, wrong unit controls and codes (count) | 0 | 0 | 0 | 0 |
| model rows, flow rows | | not built yet | | |

The sine record's spectrum (schematic, tt, Hann window for the SNDR and for the plot) is below.
Its in-band floor rises at low frequencies, and the loop's record shows int2 adding an offset every
clock and the quantisers' thresholds off their nominal spacing (design notes, 'Loop read from its
record'); these are still to be mended. The V1 and V2 swings of the record are 0.17 and 0.30 V a
side.

![Spectrum of the 1024-code sine record at tt, schematic](doc/sine_spectrum.png)

At the slow corner dc_fast at -0.5 FS and dc_slow miss by a gain error of about 1.1% and 2.2% that
tt and fast do not show, and at the fast speed the loop there falls far short of 66 dB SNDR for a
-3 dBFS tone near 625 kHz, and the step control alone moves these means by a code. The dc runs also
print the peak swing of each integrator output from VCM, per side. Before the second release of
the wake testbench both integrator outputs sit within 0.2 mV of VSS. The pd testbench also prints
the current at its operating point with PD high (op_current_ua, 1.83 uA at the fast corner), where
quant1's latches now rest at their power-down level.

The 1024-code sine record runs outside CI, by `make sine-record` (records/sine.toml). It costs about
75 minutes of one thread, and with it in the sign-off the CI run on a clean clone of 11a7518 took
7330 s on 8 cores and 490 core-minutes, over CI's 120 minutes; its 64.88 dB above comes from that
run. .ci/run starts `signoff run` with one job a core, so that each clocked run has a core of its own.

## Design figures

The modulator holds 797 MOSFETs against a budget of 900 (`make mosfets`, counted through the
hierarchy of cells/):

| block | MOSFETs |
|---|---|
| int2 with OTA2 | 196 |
| quant1 | 154 |
| clkgen | 110 |
| int1 with OTA1 | 110 |
| quant2 | 91 |
| residue | 59 |
| drivers | 56 |
| bias | 20 |
| ladder | 1 |

The cost of one clock period of the whole modulator comes from `make cost` (12 clocks of the dc
testbench at +0.5 FS, schematic, gear, reltol 2e-3, vntol 10 uV, abstol 1 nA, xtrtol 1, with the
step window of benches/pads.inc). The fast-speed rows at tt, slow and fast were repeated on commit
831681d with 1813, 1760 and 1776 iterations. These runs shared the machine with five other ngspice runs, which
inflates the CPU seconds by up to about 20%; the time points and iterations repeat exactly from run
to run.

| corner, speed | accepted / rejected points | Newton iterations | CPU (s of one thread) | switching instants |
|---|---|---|---|---|
| tt, fast | 426 / 138 | 1813 | 7.8 | 9 |
| tt, slow | 521 / 144 | 2013 | 8.9 | 9.1 |
| slow, fast | 416 / 133 | 1760 | 8.1 | 13 |
| slow, slow | 522 / 143 | 2000 | 9.2 | 13.2 |
| fast, fast | 424 / 133 | 1776 | 8.4 | 9.4 |
| fast, slow | 527 / 141 | 2005 | 9.1 | 9.4 |
| budget | | 600 | 3 (fast), 4 (slow) | 12 |

The budget is missed after three recorded attempts (design notes, 'Whole-modulator simulation
cost'), and so is the 1500 iterations a fast clock that would have let the sine record run in
CI; both are listed in signoff/pending. The step window keeps a slow clock within 1.1 times the
cost of a fast one.

The same testbench reads the latch nodes of all fourteen comparators over its 12 clocks at the fast
speed, and every comparator decides within its strobe at every corner (`make cost`, schematic, on
commit 831681d):

| corner | quant1 slowest decision (ns) | least slack to STE (ns) | quant2 slowest decision (ns) | least slack to STO (ns) | late decisions |
|---|---|---|---|---|---|
| tt | 0.32 | 1.21 | 0.45 | 3.61 | 0 |
| slow | 0.39 | 1.86 | 0.62 | 3.61 | 0 |
| fast | 0.42 | 0.72 | 0.39 | 3.70 | 0 |

The ideal DVOE loop (quotameter/loop.py, every error at zero) gives 74.0 dB SQNR for a -3 dBFS
tone in bin 157 of a 12288-point FFT at 40 MS/s (tests/test_loop.py). The reference paper, "Oversampling Enhancement in Sigma Delta Modulators", reports 62.08 dB
for a 3-bit Q2 and a 9 dB gain, quoted as context only.

## Setting up

The project needs the tools of this machine image: ngspice 45 with the IHP SG13G2 models under
$PDK_ROOT, Icarus Verilog, Yosys (the logic testbench also runs the synthesised gates), Python 3
with the packages in requirements.txt, and `signoff`, the sign-off command. Only the last line of
`signoff run`, SIGNOFF PASS, is a sign-off.

Run the main job (install, build, tests, the whole sign-off and the list of open items):

    bash .ci/run

Run the tests alone (this installs the Python packages in requirements.txt first):

    make test

While designing, run one testbench at one corner, for example `make sim-dc CORNER=slow`. These
targets run longer jobs outside CI:

| target | what it runs |
|---|---|
| `make cost CORNER=tt SPEED=1` | 12 clocks of the dc testbench, printing time points, Newton iterations, CPU seconds and switching instants per clock |
| `make mosfets` | the MOSFET count of every block of the top level |
| `make solver-check` | the dc testbench at the slow corner (-0.5, 0 and +0.5 FS) and the wake testbench, each against the same testbench at reltol 1e-4 |
