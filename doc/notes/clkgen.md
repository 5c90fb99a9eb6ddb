# clkgen notes

## Q2CLK and STO came out inverted

The 4.5 ns stage was fed from the inverted 2.5 ns node, so Q2CLK, STO and every later tap had the wrong polarity, and Q2CLK and STO stayed high in power-down. The stage is now fed from the true 2.5 ns node.

## DSUMN shorted to the inside of its own gate

The internal node of the DSUMN AOI gate was named DSUMN plus a suffix and collided with the output net, so DSUMN fell at 34 ns and the supply current was 430 uA instead of 120 uA. The internal nodes were renamed.

## Bank select toggled 90 ps after the far plates opened

With BSEL clocked straight from the 0.5 ns tap it toggled at 0.80 ns, only 90 ps after TRKF and SUMF fell. The flip-flop clock now passes through its own RC stage, which puts the toggle at 0.98 ns, in the middle of the 0.73 to 1.40 ns window in which every bank phase is low.

## Power-down leakage at the fast corner

The series PMOS of the output gates leaked 1.6 uA at ff, 105 C and 1.32 V with every phase held low. The PMOS gated by PD or by the bank enables is now 0.2 um long, which brought the leakage to 0.7 uA.

## Slow corner edges and delays

At the slow corner the whole delay line stretches by about 46% (injection at 13.6 ns instead of 9.3 ns), because rppd and the MIM capacitors are both at their high corner and the gates are slower. The event order holds and no near plate opens after the injection edge, but the integrators lose about 4.3 ns of settling time at 20 MHz. This is open.

The rising edges of TRKN and TRKF take 340 ps at tt and 480 ps at the slow corner, against 300 ps. Their pull-up passes through the long-channel PMOS and is driven from the heavily loaded 1 ns tap. Two fixes were tried and dropped. Moving the long PMOS to the supply side made the edges slower and let the bank phases glitch when BSEL toggled. A stronger buffer on the 1 ns tap moved that tap earlier than the BSEL toggle, so the bank phases glitched again. This is open.
