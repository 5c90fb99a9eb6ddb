# Solver stops at STO

## Failure

With the time step limited to a fiftieth of the period (1 ns at the fast speed, 8 ns at the slow
speed), whole-modulator runs stopped with ngspice's 'timestep too small' (cause unrecorded, step
about 1e-21 s) 7.3 to 8.3 ns into a period: in the last CI attempt seven of the twelve dc runs and
the slow-corner wake run. The stops repeat to the time point, so each case can be studied alone.

The case used below is the dc testbench at the slow corner (ss, 1.08 V, 0 C), fast speed,
+0.5 FS, which stopped at 758.19 ns. Its last accepted point came after a step of 0.884 ns. There
STO was still at 6 mV, while the first inverter after the STO ramp (RAMP_I7B) was falling through
0.61 V, so STO was about to rise into the logic's bridge. The step then fell to the minimum and
stopped. 'cause unrecorded' means that no node failed the convergence test, so a device or an
XSPICE instance held the iteration back.

## Runs

Each run is the case above changed in one way, solved with gear, reltol 2e-3, vntol 10 uV,
abstol 1 nA and xtrtol 1, on the schematic. A run through to 7.95 us is the whole dc record.
Several changes were tried on three inputs (-0.5, 0 and +0.5 FS) for 4 us, which covers the
three slow-corner stops of the CI attempt (0.76, 1.61 and 1.91 us).

| change | result |
|---|---|
| none | stopped at 0.758 us |
| bridge input thresholds at 0.45 and 0.55 of VDD | stopped at 1.108 us |
| bridge input delays of 1 ps | stopped at 2.408 us |
| O1 to O7 kept from the logic | stopped at 3.208 us |
| Icarus time precision of 1 fs | stopped at 0.758 us |
| d_cosim delay 0.1 ns | stopped at 1.308 us |
| STE and STO buffered by two inverters before the bridge | ran past 0.758 us; -0.5 FS stopped at 2.358 us, and the slow speed at 24.41 us |
| reltol 1e-3 | -0.5 FS stopped at 2.558 us; 0 and +0.5 FS ran 4 us |
| STO kept from the logic | ran the whole record, and 4 us at all three inputs |
| d_cosim delay 1.2 ns | ran the whole record, but the error grew to 5.80 mV, since the odd unit controls then arrive at the injection |
| time step limit 0.3 ns | ran the whole record, error 1.79 mV |
| time step limit 0.45 ns | ran the whole record, error 1.79 mV |
| time step limit 0.4 ns | ran 4 us at all three inputs |

## Cause, as far as these runs show it

The stops need STO to reach the logic and a time step longer than about the d_cosim delay.
d_cosim (ngspice's code model for the Icarus link) cannot abandon a time step. When its output
falls more than its delay (0.4 ns) before the end of the step that it is called in, it cuts that
step short with a temporary breakpoint, and when that breakpoint would lie before the last
accepted point it walks the breakpoint forward in small steps. A step limit at the d_cosim delay
means that d_cosim never cuts a step. That this cut is what fails at STO was not traced inside
ngspice (its binary here has no symbols and d_cosim's trace is compiled out); it fits every run
above, and no other explanation tried does.

## A stop that the limit leaves

With the limit at 0.4 ns, the wake testbench at tt still stopped at 1.40764 us, 7.64 ns into a
period, near STO (step 5e-22 s, cause unrecorded); the wake runs at the slow
and fast corners ran through, and so did the dc runs except the one at tt and the slow speed,
which stopped at 27.6076 us, 7.6 ns into a period. On the wake case, run to 2 us:

| change | result |
|---|---|
| none (limit 0.4 ns, d_cosim delay 0.4 ns) | stopped at 1.40764 us |
| limit 0.35 ns | ran 2 us |
| limit 0.4 ns, d_cosim delay 0.45 ns and bridge input delays 0.05 ns (the same 0.55 ns from strobe to unit control) | ran 2 us |

A step exactly as long as the d_cosim delay may still end a hair beyond it in floating point, so the
limit should lie strictly below the delay. The last row keeps the logic's timing and the cost, and is the next
change to make; it was not run on the whole set of testbenches, so it is not taken here.

## Fix

The whole-modulator testbenches limit the time step to 0.4 ns, the d_cosim delay (benches/pads.inc),
and the top level says that the two go together. The price is in the quiet part of each period:
see the cost table of the README, from `make cost`. At the fast speed the limit adds about 7% of
Newton iterations; at the slow speed, whose period is 400 ns, it more than doubles the cost of a
clock. A limit only around STO would cost less at the slow speed, but ngspice has no step limit
that changes within a run, and breakpoints placed for it reset the integration order each time.
