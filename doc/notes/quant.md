# Quantiser chain design notes

These notes record the failures met while the comparator, ladder, quant1, residue and quant2 cells were brought up on the comparator and quant testbenches.

## Taps

The ladder is a string of 70 equal rppd segments of 5.714 mV between VREFN and VREFP, and every tap is named by its segment index counted from VREFN (VCM is index 35). A differential threshold is the difference of the two taps on the REFP and REFN inputs of a comparator.

| block | comparator k | REFP | REFN | threshold (mV) |
|---|---|---|---|---|
| quant1 | 1 to 7 | T20, T25, T30, T35, T40, T45, T50 | T50, T45, T40, T35, T30, T25, T20 | (k - 4) * 57.14 |
| quant2 | 1 to 7 | T23, T25, T27, T29, T31, T33, T35 | T37, T35, T33, T31, T29, T27, T25 | (k - 4.5) * 28.57 * 0.8 |

The ladder port order is VREFP VREFN PD T20 T23 T25 T27 T29 T30 T31 T33 T35 T37 T40 T45 T50 VSS. The quant1 taps are T20 T25 T30 T35 T40 T45 T50, and the quant2 taps are T23 T25 T27 T29 T31 T33 T35 T37.

## Comparator memory offset

The first comparator tripped 1.5 mV early or late depending on its previous decision. The NAND SR latch loaded OA and OB differently in its two held states, because the gate capacitance of the NAND devices depends on the voltages at their drains. OA and OB now drive the bottom NMOS of each NAND stack and the NAND PMOS are at minimum width. The memory offset fell to 0.38 mV.

## Comparator output drive

The 0.15 um NAND PMOS could not drive a logic input and three reference inverters (about 15 fF). OUTP is now an inverter driven from OUTN, so OUTP keeps its meaning and OUTN must stay lightly loaded.

## Comparator offset

A mismatch run over seeds 1 to 11 gave a standard deviation of about 10 mV, twice the 5 mV target. The 2 um² input pairs account for about 5.5 mV and most of the rest came from the minimum-length latch NMOS. The latch NMOS were lengthened to 0.4 um, which should bring the offset near 7 mV (not yet confirmed by a mismatch run). The delay at 10 mV overdrive rose from 460 ps to 600 ps at tt.

## Residue kickback on quant2

The residue node floats, and when quant2 strobes, the channels of its seven input devices form. With 59 fF a side the node dropped by 0.23 V in common mode and its differential fell to about half, and quant2 made 23 wrong decisions at tt. These changes fixed it:

- The residue units are 20 fF, so the node is 14 units (280 fF) a side. The ballast to VCM is trimmed so that the node is 14 units in the held state, because the DAC charge is shared at that moment. The channels formed later scale the V1 term and the DAC term by the same factor.
- quant2 uses comparator2, which has input pairs of 1 um² instead of 2 um². The residue then keeps about 0.8 of its held value at the decision and drops about 60 mV in common mode at tt.
- The quant2 taps are scaled by 0.8 (odd segments from index 30). Centring them at index 30, 29 mV below VCM, puts the threshold pair near the common mode that the residue reaches at the decision. With the taps centred at VCM the signal pair ran at a lower gm than the threshold pair and the outer thresholds grew at ff, while centring them 57 mV below VCM overcorrected.

The trim depends on the quant2 input capacitance and must be redone if comparator2 changes.

## Residue at the slow corner

At ss, 1.08 V and 0 C the V1 gain was 1.097 and the offset -14 mV. The NMOS of each unit reference inverter could not pass VCM while RSF was high, so half the bottom plates floated and followed the top plates while V1 was tracked. A PMOS across each P and N bottom-plate pair, on while RSF is high, ties the floating plate to its partner, which always sits on a PMOS path to VCM. The track gates were also widened for the larger node.

## Ladder tap kickback

Every quant1 strobe pulled the taps down by up to 0.2 V, and the taps recovered through the 80 kOhm string over tens of ns. A 0.5 pF cap_cmim on every tap removed all quant1 errors.

## Corner results

The comparator testbench gives these decision delays at 10 mV overdrive with 15 fF on OUTP.

| corner | comparator (ps) | comparator2 (ps) |
|---|---|---|
| tt | 600 | 656 |
| slow | 927 | 1022 |

The quant testbench gives these results. The gains are taken before the quant2 strobe (held) and 0.1 ns after it (decision).

| corner | alpha held | V1 gain held | alpha decision | V1 gain decision | offset (mV) | quant1 errors | residue errors |
|---|---|---|---|---|---|---|---|
| tt | 1.015 | 1.014 | 0.820 | 0.828 | -0.10 | 0 | 0 |
| slow | 1.022 | 1.010 | 0.864 | 0.840 | -0.17 | 0 | 0 |
| fast | 1.006 | 1.019 | 0.784 | 0.829 | -0.14 | 0 | 0 |
