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

RESULTS_TABLE

## Setting up

The project needs the tools of this machine image: ngspice 45 with the IHP SG13G2 models under
$PDK_ROOT, Icarus Verilog, Python 3 with the packages in requirements.txt, and `signoff`, the
sign-off command. Only the last line of `signoff run`, SIGNOFF PASS, is a sign-off.

Run the main job (install, build, tests, the whole sign-off and the list of open items):

    bash .ci/run

Run the tests alone:

    make test

While designing, run one testbench at one corner, for example `make sim-dc CORNER=slow`.
