* residue quantiser
.subckt quant2 RESP RESN T23 T25 T27 T29 T31 T33 T35 T37 CLK O1 O2 O3 O4 O5 O6 O7 VDD VSS

* O(k) is set when RESP - RESN exceeds (k - 4.5) * 28.57 mV * 0.8
XC1 RESP RESN T23 T37 CLK O1 OB1 VDD VSS comparator2
XC2 RESP RESN T25 T35 CLK O2 OB2 VDD VSS comparator2
XC3 RESP RESN T27 T33 CLK O3 OB3 VDD VSS comparator2
XC4 RESP RESN T29 T31 CLK O4 OB4 VDD VSS comparator2
XC5 RESP RESN T31 T29 CLK O5 OB5 VDD VSS comparator2
XC6 RESP RESN T33 T27 CLK O6 OB6 VDD VSS comparator2
XC7 RESP RESN T35 T25 CLK O7 OB7 VDD VSS comparator2

* clock wiring
XCWC CLK VSS cparasitic c=5f

* output wiring
* O(k) comes straight from a latch node of its comparator, so OB(k) gets a dummy route of the same
* length to keep the two latch loads equal.
XCWO1 O1 VSS cparasitic c=2f
XCWO2 O2 VSS cparasitic c=2f
XCWO3 O3 VSS cparasitic c=2f
XCWO4 O4 VSS cparasitic c=2f
XCWO5 O5 VSS cparasitic c=2f
XCWO6 O6 VSS cparasitic c=2f
XCWO7 O7 VSS cparasitic c=2f
XCWB1 OB1 VSS cparasitic c=2f
XCWB2 OB2 VSS cparasitic c=2f
XCWB3 OB3 VSS cparasitic c=2f
XCWB4 OB4 VSS cparasitic c=2f
XCWB5 OB5 VSS cparasitic c=2f
XCWB6 OB6 VSS cparasitic c=2f
XCWB7 OB7 VSS cparasitic c=2f

.ends
