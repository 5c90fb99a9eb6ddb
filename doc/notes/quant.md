# Quantiser chain design notes

These notes record the failures met while the comparator, ladder, quant1, residue and quant2 cells were brought up on the comparator and quant testbenches.

## Comparators

quant1 and quant2 each hold seven StrongARM comparators with a signal pair and a threshold pair. They differ in what follows the latch.

| cell | used in | MOSFETs | output | while CLK is low |
|---|---|---|---|---|
| comparator | quant1 | 21 | OUTP from an inverter behind a NAND SR latch | holds the last decision |
| comparator2 | quant2 | 13 | OUTP, a latch node | VDD |

quant1's E drives the residue's unit inverters and int2's even-DAC level inverters until the next decision, so comparator keeps a hold stage. The logic samples quant2's O outputs only at STO, while Q2CLK is still high, so comparator2 needs nothing after its latch.

The comparator testbench times the decisions at 10 mV overdrive, with 15 fF on quant1's OUTP and 2 fF on each output of comparator2. The decision delay runs from the clock edge to the output's crossing of VDD/2, and the larger of the two directions is reported. For the trip point the input is ramped up through the threshold in 0.02 mV steps and then down again. The memory offset is half the difference between the trip points of the falling and the rising ramp, so it is the shift caused by the previous decision.

## Taps

The ladder is a string of 70 equal rppd segments of 5.714 mV between VREFN and VREFP, and every tap is named by its segment index counted from VREFN (VCM is index 35). A differential threshold is the difference of the two taps on the REFP and REFN inputs of a comparator.

| block | comparator k | REFP | REFN | threshold (mV) |
|---|---|---|---|---|
| quant1 | 1 to 7 | T20, T25, T30, T35, T40, T45, T50 | T50, T45, T40, T35, T30, T25, T20 | (k - 4) * 57.14 |
| quant2 | 1 to 7 | T23, T25, T27, T29, T31, T33, T35 | T37, T35, T33, T31, T29, T27, T25 | (k - 4.5) * 28.57 * 0.8 |

The ladder port order is VREFP VREFN PD T20 T23 T25 T27 T29 T30 T31 T33 T35 T37 T40 T45 T50 VSS. The quant1 taps are T20 T25 T30 T35 T40 T45 T50, and the quant2 taps are T23 T25 T27 T29 T31 T33 T35 T37.

## Comparator memory offset

The first comparator tripped 1.5 mV early or late depending on its previous decision. The NAND SR latch loaded OA and OB differently in its two held states, because the gate capacitance of the NAND devices depends on the voltages at their drains. OA and OB now drive the bottom NMOS of each stack and the NAND PMOS are at minimum width. The memory offset fell to 0.38 mV at tt.

## Comparator output drive

The 0.15 um NAND PMOS could not drive a logic input and three reference inverters (about 15 fF). OUTP is now an inverter driven from OUTN, so OUTP keeps its meaning and OUTN must stay lightly loaded.

## Comparator offset

A mismatch run over seeds 1 to 11 gave a standard deviation of about 10 mV, twice the 5 mV target. The 2 um² input pairs account for about 5.5 mV and most of the rest came from the minimum-length latch NMOS. The latch NMOS were lengthened to 0.4 um, and the delay at 10 mV overdrive rose from 460 ps to 600 ps at tt.

A later mismatch run at tt over seeds 1 to 12, with 0.5 mV steps, gave these standard deviations. Twelve seeds fix a deviation to about 20%, so the two versions of each cell do not differ measurably. The 5 mV target is still missed.

| cell | first cut (mV) | current (mV) |
|---|---|---|
| comparator | 7.9 | 6.8 |
| comparator2 | 9.7 | 9.1 |

## Hold stage of the quant1 comparator

The SR latch and its output inverter (10 MOSFETs) were the first place to save devices, and two smaller hold stages failed.

- Taking E straight from the NAND output QP, with the QP-side devices widened to drive 15 fF, removed the inverter. The minimum-width PMOS gated by OA must then lift the whole E load before the latch feeds back, so E rose 0.67 to 0.73 ns after the clock edge at tt. The heavy QP node also raised the memory offset at the fast corner to between 0.61 and 0.71 mV. Bottom NMOS of 1 um brought it to 0.48 mV but delayed E to 0.73 ns.
- A ratioed latch (cross-coupled inverters set by the two minimum PMOS) with the inverter behind it took 1.0 ns at tt and had a memory offset of 0.75 mV. Its low node is held only by a weak NMOS, which the minimum set PMOS must overpower.

The NAND SR latch and the inverter were kept. The two devices came out of the core instead: XA and XB lost their reset PMOS and now charge through the latch NMOS to a threshold below VDD. This leaves the offset unchanged (table above) and shortens the delay by about 20 ps. Without those devices the memory offset rose to 0.53 mV at the fast corner, so the bottom NMOS of the NAND stacks were widened from 0.4 um to 0.8 um, which lowered it to 0.42 mV. The output inverter was cut from 2 um and 1 um to 1.2 um and 0.8 um, which lightens OUTN and moves the falling decision 30 ps earlier at tt.

A set PMOS with its source on the opposite latch node instead of VDD was also tried, because it stays off while OA and OB fall together. It passed current from the held high node into the winning latch node and kept the previous decision across the whole 4 mV ramp, so it was dropped.

## Output load balance on comparator2

comparator2 has no latch behind it, so its latch nodes are light and any difference between their loads acts as an input offset. With 2 fF on each output, 0.1 fF more on OUTP moved the threshold by about 4 mV and 0.5 fF moved it by 19 mV. quant2 therefore gives every OB(k) a 2 fF route that matches the 2 fF route of O(k) to the logic. When the layout is drawn, you must route OB(k) alongside O(k) and end it on a dummy gate like the logic input, or buffer both nodes (four more MOSFETs per comparator).

The winning node dips before it returns to VDD. At 10 mV overdrive it falls to 0.53 VDD at tt and to 0.50 VDD at the slow corner, so the logic's input bridge, at VDD/2, can see a short low pulse within 0.4 ns of Q2CLK. This is harmless because the logic samples O(k) only at STO.

## Residue kickback on quant2

The residue node floats, and when quant2 strobes, the channels of its seven input devices form. With 59 fF a side the node dropped by 0.23 V in common mode and its differential fell to about half, and quant2 made 23 wrong decisions at tt. These changes fixed it:

- The residue units are 20 fF, so the node is 14 units (280 fF) a side. The ballast to VCM is trimmed so that the node is 14 units in the held state, because the DAC charge is shared at that moment. The channels formed later scale the V1 term and the DAC term by the same factor.
- quant2 uses comparator2, which has input pairs of 1 um² instead of 2 um². The residue then keeps about 0.8 of its held value at the decision and drops about 60 mV in common mode at tt.
- The quant2 taps are scaled by 0.8 (odd segments from index 30). Centring them at index 30, 29 mV below VCM, puts the threshold pair near the common mode that the residue reaches at the decision. With the taps centred at VCM the signal pair ran at a lower gm than the threshold pair and the outer thresholds grew at ff, while centring them 57 mV below VCM overcorrected.

The trim depends on the quant2 input capacitance and must be redone if the input pairs of comparator2 change. Removing the SR latch of comparator2 left that capacitance as it was. With the same timing at tt, the first-cut comparator2 gave a decision alpha of 0.8205 and a decision V1 gain of 0.8282, and the current one gives 0.8206 and 0.8281.

## Residue at the slow corner

At ss, 1.08 V and 0 C the V1 gain was 1.097 and the offset -14 mV. The NMOS of each unit reference inverter could not pass VCM while RSF was high, so half the bottom plates floated and followed the top plates while V1 was tracked. A PMOS across each P and N bottom-plate pair, on while RSF is high, ties the floating plate to its partner, which always sits on a PMOS path to VCM. The track gates were also widened for the larger node.

## Residue settling before the earlier quant2 strobe

With Q2CLK at 4.0 ns instead of 4.5 ns, the held V1 gain at the slow corner rose from 1.010 to 1.065 and the offset from -0.17 mV to -1.55 mV. The first-cut comparators give 1.079 and -1.15 mV on the same timing, so the cause is the shorter settling after E switches the residue DAC, not the comparators. At the slow corner the gain is still falling when quant2 strobes (1.078 at 3.8 ns, 1.054 at 4.0 ns). The quant testbench places the phases at their tt times at every corner, while clkgen stretches its delay line at the slow corner, so in the modulator the strobe comes later and this figure is pessimistic. quant2 made no wrong decision. This is open until clkgen's slow-corner Q2CLK time is known.

## Ladder tap kickback

Every quant1 strobe pulled the taps down by up to 0.2 V, and the taps recovered through the 80 kOhm string over tens of ns. A 0.5 pF cap_cmim on every tap removed all quant1 errors.

## Falling decision timed at the wrong node

The first comparator testbench timed the falling decision at OUTN, ahead of the output inverter, so it read 599 ps at tt while E crossed VDD/2 at 616 ps. The testbench now times both directions at the output that the next block sees.

## Corner results

The comparator testbench gives these figures.

| corner | comparator delay (ps) | comparator memory offset (mV) | comparator2 delay (ps) | comparator2 memory offset (mV) | E lost during reset |
|---|---|---|---|---|---|
| tt | 589 | 0.25 | 313 | 0.01 | 0 |
| slow | 904 | 0.30 | 397 | 0.01 | 0 |
| fast | 514 | 0.40 | 335 | 0.01 | 0 |

On the same testbench the first-cut comparator gave 616, 947 and 523 ps and memory offsets of 0.32, 0.32 and 0.49 mV.

The quant testbench runs with Q1CLK at 0.2 ns and Q2CLK at 4.0 ns from the clock edge. The gains are taken 0.1 ns before the quant2 strobe (held) and 0.1 ns after it (decision). quant2 is checked at STO (8.4 ns), and quant1 is checked at 3.0 ns and again just before the next strobe.

| corner | alpha held | V1 gain held | alpha decision | V1 gain decision | offset (mV) | quant1 errors | residue errors |
|---|---|---|---|---|---|---|---|
| tt | 1.015 | 1.014 | 0.821 | 0.828 | -0.11 | 0 | 0 |
| slow | 1.015 | 1.065 | 0.860 | 0.869 | -1.55 | 0 | 0 |
| fast | 1.006 | 1.019 | 0.784 | 0.829 | -0.14 | 0 | 0 |
