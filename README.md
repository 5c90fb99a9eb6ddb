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

Every figure below comes from one run of `bash .ci/run` on a clean clone (85 minutes on 8 cores),
which runs `signoff run signoff/quotameter.toml`, on schematics: transistors with junction areas and estimated wire loads, no extraction.
The corners are tt (1.2 V, 27 C), slow (ss, 1.08 V, 0 C) and fast (ff, 1.32 V, 105 C). Rows not
met or not built are listed, with their reasons, in signoff/pending.

| row | limit | tt | slow | fast |
|---|---|---|---|---|
| dc_fast, error of the 256-code mean at -0.5, 0, +0.5 FS (mV) | 2 | 0.00, 0.00, 0.00 | 0.45, 0.00, run stopped (timestep too small) | 0.45, 0.00, 0.45 |
| dc_slow, +0.5 FS at the slow speed (mV) | 2 | 0.00 | 1.34 | 0.89 |
| power_fast, power_slow (mW) | 2.5, 0.7 | 1.09, 0.31 | | |
| wake, codes 80-207 against 208-335 (mV) | 3 | 0.00 | 0.89 | 0.89 |
| wake_settled, codes 208-335 against the input (mV) | 3 | 0.00 | 1.79 | 0.89 |
| powerdown_current (uA), analog plus a 1.8 uA logic estimate | 5 | | | 4.05 (2.25 + 1.8) |
| sampled_noise, .noise estimate (uV rms in band) | 60 | | | 48.6 |
| ota1_phase_margin / cm (deg) | 60 / 45 | 100.2 / 90.1 | 103.8 / 95.2 | 89.2 / 86.4 |
| OTA1 tail Vsd (V) | 0.1 at slow | 0.44 | 0.32 | 0.58 |
| ota2_phase_margin / cm (deg) | 45 / 45 | 93.9 / 62.9 | 106.9 / 69.6 | 88.3 / 65.9 |
| bias_startup (us) | 1 | 0.134 | 0.170 | 0.112 |
| logic_bench, logic_reset (count) | 0, 0 | 0, 0 | | |
| near-plate and overlap violations of clkgen (count) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| quant1 and quant2 wrong decisions (count) | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| logic through d_cosim, wrong unit controls and codes (count) | 0 | 0 | 0 | 0 |
| sine_tt (dB) | 66 | not measured: the record does not fit CI | | |
| model rows, flow rows | | not built yet | | |


## Design figures

| item | value |
|---|---|
| MOSFETs in the whole modulator | 936 (clkgen 172, quant1 and quant2 322, int2 with OTA2 196, int1 with OTA1 110, residue 59, drivers 56, bias 20, ladder 1) |
| cost of one fast-speed clock period, whole modulator at tt | about 14 s of one thread, 400 to 650 accepted time points (gear, reltol 2e-3, KLU; runs of benches/sine.sp to 3.6 us and of benches/dc.sp, schematic) |
| ideal DVOE loop, -3 dBFS near the band edge, 12288 codes | 75 dB SQNR (quotameter/loop.py, model with every error at zero); the reference paper reports 62.08 dB for a 3-bit Q2 and a 9 dB gain, given as context only |

## Setting up

The project needs the tools of this machine image: ngspice 45 with the IHP SG13G2 models under
$PDK_ROOT, Icarus Verilog, Yosys (the logic testbench also runs the synthesised gates), Python 3
with the packages in requirements.txt, and `signoff`, the sign-off command. Only the last line of
`signoff run`, SIGNOFF PASS, is a sign-off.

Run the main job (install, build, tests, the whole sign-off and the list of open items):

    bash .ci/run

Run the tests alone:

    make test

While designing, run one testbench at one corner, for example `make sim-dc CORNER=slow`. These
targets run longer jobs outside CI:

| target | what it runs |
|---|---|
| `make cost CORNER=tt SPEED=1` | 12 clocks of the dc testbench, printing time points, Newton iterations, CPU seconds and switching instants per clock |
| `make mosfets` | the MOSFET count of every block of the top level |
| `make sine-record` | the whole 1024-code sine record at tt (about 80 minutes of one thread) |
| `make solver-check` | the dc testbench at tt and +0.5 FS against the same record at reltol 1e-4 |
