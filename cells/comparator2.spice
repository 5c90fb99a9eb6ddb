* StrongARM comparator for the residue
.subckt comparator2 INP INN REFP REFN CLK OUTP OUTN VDD VSS

* clocked tail
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; wide for a fast pull-down

* signal and threshold pairs
* The pairs are half the area of the quant1 pairs. Their channels form on the floating residue node at
* every strobe and cut its signal by the ratio of the node capacitance before and after.
XM1 XA INP TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; 1 um2, sets the residue trim
XM2 XB INN TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM1
XM3 XA REFN TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM1
XM4 XB REFP TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM1

* cross-coupled latch, read at both nodes
* OUTP stays high when INP - INN exceeds REFP - REFN and falls otherwise, and both nodes sit at VDD
* while CLK is low. Load OUTP and OUTN alike: 0.1 fF more on one node shifts the threshold by about
* 4 mV, because the two nodes discharge together before the latch regenerates.
XM5 OUTN OUTP XA VSS sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; three times minimum length, since at minimum length their mismatch alone gave about 8 mV of offset
XM6 OUTP OUTN XB VSS sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM5
XM7 OUTN OUTP VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; fast regeneration
XM8 OUTP OUTN VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XM7

* reset to VDD while CLK is low
XM9 OUTN CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; small to limit clock load
XM10 OUTP CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches XM9
XM11 XA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches XM9
XM12 XB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; matches XM9

.ends
