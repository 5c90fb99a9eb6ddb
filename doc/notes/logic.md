# dvoe_logic notes

## Reset test counted known outputs as unknown

The first reset test reported 7 unknown output bits while every output printed as 0 or 1. The count used `$isunknown` on single bit-selects inside an automatic task, which returned true for known bits in Icarus 13. The bench now tests each bit against `1'b0` and `1'b1` with `!==`, and the count is 0.

## Unit controls showed the previous even pattern after STE

The first cut selected the unit controls with `U = (STE && !DSEL) ? even : odd`. When STE rose, the select moved at once while the even registers had not yet loaded, so for one clock-to-output delay U showed the previous period's even pattern, and a bit could change twice at one strobe. The zero-delay RTL bench never saw it, because it sampled U only at fixed times.

U is now the XOR of two registers. The even word is loaded at STE with the new even pattern XOR the odd word, and the odd word at STO with the complemented odd pattern XOR the even word. Each strobe loads only its own word while the other holds, so every bit of U changes at most once, one clock-to-output delay after its strobe. The odd pattern is presented at STO rather than at the injection phase, so the DSEL input was removed.

The testbench now watches every output bit continuously. A bit of U may change once per strobe and only within 1 ns of it, a bit of DOUT or RST_INT once per clock edge. The bench also runs a second pass on the yosys netlist with a 0.1 ns clock-to-output delay on every flip-flop. A select like the first cut's, with STO in place of DSEL, fails both passes.

## Wake counter counted from the first synchroniser stage

The counter was enabled by the first synchroniser flip-flop rather than by the synchronised release, and it was sized to 24 clocks. It is now enabled by the synchronised release. RST_INT rises on the clock edge that releases the logic and falls exactly WAKE_PERIODS clocks later. WAKE_PERIODS is 8 (0.4 µs at 20 MHz), which covers the bias start measured by the bias testbench (about 0.17 µs at the slow corner) with margin. The testbench measures the length after each of three releases.

## Odd code never reached the top clip

Random codes almost never gave an even count plus ones(O) of 12 or more, so a design without the top clip passed. The testbench now applies directed codes at both speeds: six that reach the top clip, eight that reach the bottom clip, and three that sit just inside the range. It fails when fewer than 12 top clips or 16 bottom clips were reached. Without the top clip, the bench reports failures in both passes.

## Gated clock in the testbench

The logic is clocked by Q1CLK, which is gated by PD, so in power-down no clock edge reaches the reset flip-flops. The testbench therefore starts PD unknown and raises it at time zero, which gives the asynchronous reset an edge. It models the gate as CLK = pad clock AND NOT PD, so an assertion or a release of PD in the clock's high half truncates or starts a clock pulse as the receiver does. Both cases are run.

## Ports through d_cosim

d_cosim maps one input vector and one output vector by position. In the netlist the first node of each vector is its most significant bit.

| vector | bits | signal |
|---|---|---|
| din | 0 | CLK (Q1CLK) |
| din | 1 | PD |
| din | 2 | STE |
| din | 3 | STO |
| din | 10:4 | E7..E1 |
| din | 17:11 | O7..O1 |
| dout | 6:0 | U7..U1 |
| dout | 9:7 | DOUT2..DOUT0 |
| dout | 10 | RST_INT |

A strobe's 50% crossing reaches the logic output's 50% crossing in 0.55 ns. The delay is split over the three XSPICE models as follows.

| model | setting | what it does |
|---|---|---|
| adc_bridge (input) | rise_delay = fall_delay = 0.1 ns | The digital event follows the first time point at which the input has crossed VDD/2 by this delay. |
| d_cosim | delay = 0.4 ns | Every output change of the Icarus model reaches the digital output node this long after the input event that caused it. |
| dac_bridge (output) | t_rise = t_fall = 100 ps | The analog output ramps linearly over this time, starting at the digital event, so its 50% point lands 50 ps later. |

The cosim testbench measures the delay after STE, after STO and after both clock edges. At tt it reads 0.56, 0.59, 0.55 and 0.56 ns. The extra 10 to 40 ps is the input bridge's detection, which waits for the first time point past the threshold.
