# clkgen notes

## Design

The clock is received by a NOR with PD, so the gated clock Q1CLK and the residue phases RSN and RSNB follow the pad within 0.3 ns. Every later instant comes from a ramp, an rppd resistor charging a capacitor from an earlier edge, which an NMOS clears while the clock is low. The falling clock edge therefore resets every ramp at once instead of rippling through a delay line. A capacitor from each ramp's output stage back onto the ramp snaps it through the threshold, so the ramp and the gates after it switch in one instant. The long ramps (I5 and I7) run in parallel from Q1CLK and use NMOS gate capacitance, whose corner offsets the rppd corner. The short ramps to I4 and I8 start from STE and STO, so they follow the strobes by the logic's delay.

Four bank-free phases (TRKNB, TRKFB, SUMNB, SUMFB, low while active) are steered to the two banks by BSEL through one shared phase PMOS and one select PMOS per bank. The injection pair nodes double as DSUMN and DSEL. BSEL comes from a master-slave divider whose slave is clocked by SUMFB and DSEL, so it toggles only after the far plates have opened at I2. The drivers of every phase that is low in power-down sit on VDD_GATED, a supply cut off by a PMOS header in power-down, which replaces the long-channel PMOS of the first cut.

The cell has 110 MOSFETs (first cut: 172).

| instant | nets, in order | time at tt (ns) |
|---|---|---|
| I1 | RSN, Q1CLK, RSNB, TRKN, SUMN, DSUMN | 0.10 to 0.29 |
| I2 | RAMP_I2, RSF, RSFB, TRKF, SUMF, DSEL, complements, BSEL | 0.50 to 1.15 |
| I3 | RAMP_I3, STE | 1.50 to 1.72 |
| I4 | RAMP_I4, DCHGFB, TRKN, TRKF, DCHGN, DCHGF, complements | 2.02 to 2.50 |
| I5 | RAMP_I5, Q2CLK | 3.82 to 4.05 |
| I7 | RAMP_I7, STO, DCHGFB, DCHGN, DCHGF | 8.24 to 8.75 |
| I8 | RAMP_I8, DSUMN, DSEL, SUMN, SUMF, complements | 9.04 to 9.80 |
| I9 | RSN, Q1CLK, RSNB, RSF, STE, RSFB, Q2CLK, STO, ramp resets | 25.18 to 25.89 |

The testbench counts the 50% crossings of every net in the cell and starts a new instant wherever two crossings are more than 0.2 ns apart. The gaps inside each instant stay below 0.2 ns, but an instant whose phases pass through three gates (I2, I4, I7, I8) spans 0.3 to 0.8 ns.

## Results

| figure | tt | slow | fast | first cut, tt / fast |
|---|---|---|---|---|
| instants | 8 | 19 | 8 | 21 / - |
| injection_ns | 9.52 | 10.78 | 8.92 | 9.28 / 7.05 |
| settle_ns | 40.48 | 39.22 | 41.08 | 40.72 / 42.95 |
| near_plate_violations, overlap_violations | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| order_violations, glitch_violations | 0, 0 | 0, 0 | 0, 0 | 0, 0 |
| slowest_edge_ps | 419 | 522 | 344 | 339 / 280 |
| pd_supply_ua | 0.04 | 0.03 | 0.68 | 0.04 / 0.82 |
| run_supply_ua | 129 | 107 | 182 | 145 / 176 |

The first-cut column was measured with the present testbench. In the whole-modulator power-down testbench at the fast corner, the analog current fell from 2.25 uA to 2.01 uA. At the slow corner the first inverter after each long ramp switches later, so instants split there, which does not matter for the cost at tt.

Run on its own for five fast clock periods at tt (gear, reltol 2e-3), the cell takes about 1100 Newton iterations and 260 time points a period, against 1230 and 300 for the first cut, with 110 instead of 172 MOSFETs to evaluate.

## Q2CLK and STO came out inverted

The 4.5 ns stage was fed from the inverted 2.5 ns node, so Q2CLK, STO and every later tap had the wrong polarity, and Q2CLK and STO stayed high in power-down. The stage is now fed from the true 2.5 ns node.

## DSUMN shorted to the inside of its own gate

The internal node of the DSUMN AOI gate was named DSUMN plus a suffix and collided with the output net, so DSUMN fell at 34 ns and the supply current was 430 uA instead of 120 uA. The internal nodes were renamed.

## Bank select toggled 90 ps after the far plates opened

With BSEL clocked straight from the 0.5 ns tap it toggled at 0.80 ns, only 90 ps after TRKF and SUMF fell. The flip-flop clock now passes through its own RC stage, which puts the toggle at 0.98 ns, in the middle of the 0.73 to 1.40 ns window in which every bank phase is low.

## Power-down leakage at the fast corner

The series PMOS of the output gates leaked 1.6 uA at ff, 105 C and 1.32 V with every phase held low. The PMOS gated by PD or by the bank enables is now 0.2 um long, which brought the leakage to 0.7 uA.

## Slow corner edges and delays

At the slow corner the whole delay line stretches by about 46% (injection at 13.6 ns instead of 9.3 ns), because rppd and the MIM capacitors are both at their high corner and the gates are slower. The event order holds and no near plate opens after the injection edge, but the integrators lose about 4.3 ns of settling time at 20 MHz. Solved in the redesign: the injection is at 10.8 ns at the slow corner (see the ramp notes below).

The rising edges of TRKN and TRKF take 340 ps at tt and 480 ps at the slow corner, against 300 ps. Their pull-up passes through the long-channel PMOS and is driven from the heavily loaded 1 ns tap. Two fixes were tried and dropped. Moving the long PMOS to the supply side made the edges slower and let the bank phases glitch when BSEL toggled. A stronger buffer on the 1 ns tap moved that tap earlier than the BSEL toggle, so the bank phases glitched again. Solved at tt, where TRKN and TRKF now rise in under 300 ps. Still open at the slow corner, where they take 420 ps and 450 ps.

## MIM ramps stretched 27% at the slow corner

A ramp on cap_cmim was 27% slower at the slow corner and 21% faster at the fast corner, because rppd and the MIM capacitor both move to the same side. With NMOS gate capacitance (gate on the ramp, channel at VSS) the same ramp moved by less than 5%, because the charge the gate takes below the threshold shrinks as the NMOS threshold rises. The ramps to I5 and I7 use gate capacitance. The short ramps keep cap_cmim, where the spread costs less than 0.2 ns.

## Chained ramps stacked their inverter delays at the slow corner

With STE feeding the Q2CLK ramp and Q2CLK feeding the STO ramp, the injection came at 11.9 ns at the slow corner, because each first inverter after a slow ramp switches 0.3 to 0.9 ns late there. The I5 and I7 ramps now start from Q1CLK in parallel, which brought the injection to 10.4 to 10.8 ns.

## Ramp and inverter crossed half the supply 0.5 ns apart

A ramp that rises at 0.1 V/ns drives its first inverter with a small overdrive, so the inverter output crossed half the supply 0.4 to 0.5 ns after the ramp did, and each crossing counted as its own instant. The output stage now feeds back onto the ramp through a small capacitor, which pushes the ramp through the threshold once the output moves. The driver behind the first inverter was also made smaller in gate area (0.13 um PMOS on VDD_GATED instead of 0.2 um PMOS), since its gate load set how slowly the inverter moved.

## Bank select stalled at mid-supply at the slow corner

The master and slave keepers of the divider were about equally strong, so when the master opened at the falling edge the two fought through the master switch and BSELB settled at 0.55 V at the slow corner. BSEL then stopped toggling. The slave keeper is now a minimum-length inverter and the master keeper 2 um long, so the slave always wins. The master switch was also widened to 1 um, because in the period where MASTER had to rise it took 0.4 ns.

## Internal nodes of a three-input NOR crossed half the supply late

DCHGN was first a NOR of TRKNB, STO and RSN. Whenever the top PMOS of its stack turned off while the lower ones were on, the internal node discharged through PMOS into the low output and stalled near 0.5 V, so it crossed half the supply up to 0.5 ns after the other nets and added an instant at I7 or I9. DCHGFB is now a NAND of RAMP_I4 and STOB, whose series NMOS node stops near 0.75 V, above half the supply. RAMP_I7 is cleared by RSF so that STOB rises only after RAMP_I4 has fallen.

## DSEL closed before DSUMN at the fast corner

DSUMN carries 150 fF and DSEL 10 fF, so with equal bank-free gates DSEL rose first at the fast corner. The RAMP_I8 NMOS of SUMFB is 1.5 um against 10 um in SUMNB, which delays the far-plate injection phase by about 70 ps at tt and 30 ps at the fast corner.

## I1 and I2 merged into one instant

The TRKN shared node, which carried a feedback capacitor from RAMP_I4, fell at 0.31 ns, less than 0.2 ns before RAMP_I2 crossed. The capacitor was dropped (RAMP_I4 switches its gates without it) and RAMP_I2 is timed to cross at 0.50 ns.

## Gated supply drooped at I4

TRKN, TRKF, DCHGN and DCHGF rise together at I4 from VDD_GATED, which drooped by 80 mV behind a 120 um header and sagged STE, the source of the I4 and I5 ramps. The header is now 300 um wide with a 1 pF MIM capacitor on the rail, and the droop is 60 mV at tt.

## Power-down current window

The testbench averaged the supply from 250 ns to 310 ns, which is not a whole number of clock periods, so the clock's coupling into the receiver biased the figure (the first cut gave 0.73 uA at the fast corner, or 0.82 uA over a whole period). The window is now 255 ns to 305 ns.

## I8 lands 0.5 ns after STO plus the logic delay

The odd unit controls land at STO + 0.55 ns (8.98 ns at tt), but SUMN closes at 9.51 ns and SUMF at 9.63 ns. DCHGN and DCHGF need three gates after STO (STOB, DCHGFB, their drivers) and fall at 8.72 ns and 8.75 ns, so RAMP_I8 must cross 0.2 ns later to keep I7 and I8 apart, and the injection phases then need three more gates. The unit controls still join I8, since they change 60 ps before RAMP_I8 crosses. This is open. The injection stays below 11 ns at the slow corner (10.8 ns).

## Instants wider than 0.2 ns

The phase groups of I2, I4, I7, I8 and I9 pass through three or four gates each (the bank-free phase, the bank phase, its complement, and BSEL at I2), and each gate adds about 0.1 ns into 150 fF. Their outputs therefore spread over 0.26 ns (I4) to 0.55 ns (I9), and their internal nets over up to 0.8 ns, while consecutive crossings stay within 0.2 ns. This is open.

## Snapping ramps stopped the whole-modulator runs

The ramps first had a small capacitor from each ramp's output stage back onto the ramp, which
snapped the ramp through its threshold and kept each instant's edges within 0.2 ns. In the whole
modulator, with the loose tolerances of the clocked testbenches (reltol 2e-3, xtrtol=3), four of
twelve dc runs of the first CI attempt stopped with 'timestep too small' (cause unrecorded,
timestep 1e-21 s), each 3.6 to 4.7 ns or 7.3 to 8.4 ns into a period, where the Q2CLK and STO
ramps snap. The positive feedback leaves Newton two solutions at a large step. The feedback
capacitors were removed. The phases then came about 0.3 ns earlier, and the STE ramp resistor was
lengthened so that STE stays about 1.4 ns after Q1CLK, behind the slowest quant1 decision.

## Unloaded inverters after the long ramps

Without the feedback capacitors, every clocked testbench at the slow corner still stopped 7.3 to
7.5 ns into a period. The inverter after the STO ramp drives only two gates, and at the slow corner
its output crossed half the supply within one 1 ns solver step, after which ngspice could not
converge. A 24 fF cap_cmim now loads the inverters after the STE, Q2CLK and STO ramps. The phases
moved by about 0.1 to 0.2 ns (STE 1.80, Q2CLK 4.06, STO 8.11 ns, injection 9.12 ns at tt;
injection 10.52 ns at slow and 8.63 ns at fast, clkgen testbench), and every order, overlap and
near-plate check still reads 0 at all three corners. The capacitors ran the stopped case through,
but in the next CI run seven of the twelve dc runs stopped again, 7.3 to 8.3 ns into a period,
about 1 ns before STO, at every corner and most often at the slow one. This is open and listed in
signoff/pending.
