* StrongARM comparator for the residue
.subckt comparator2 INP INN REFP REFN CLK OUTP OUTN VDD VSS

* clocked tail, wide for a fast pull-down
XM0 TAIL CLK VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* signal and threshold pairs
* The pairs are half the area of the quant1 pairs. Their channels form on the floating residue node at every strobe and cut its signal by the ratio of the node capacitance before and after.
XM1 XA INP TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM2 XB INN TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM3 XA REFN TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM4 XB REFP TAIL VSS sg13_lv_nmos w=1u l=1u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* cross-coupled latch
* The NMOS are three times minimum length because at minimum length their mismatch alone gave about 8 mV of input offset.
XM5 OA OB XA VSS sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM6 OB OA XB VSS sg13_lv_nmos w=1u l=0.4u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM7 OA OB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XM8 OB OA VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset to VDD while CLK is low, small to limit clock load
XM9 OA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM10 OB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM11 XA CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XM12 XB CLK VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* NAND SR latch holds the decision through reset
* Keep OA and OB on the bottom NMOS of each stack and the PMOS at minimum width. Their load then hardly depends on the held state, which otherwise shows as a 1.5 mV memory offset.
XM13 QP OA VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM14 QP OUTN VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM15 QP OUTN SP VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM16 SP OA VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM17 OUTN OB VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM18 OUTN QP VDD VDD sg13_lv_pmos w=0.15u l=0.13u ad=0.051p as=0.051p pd=0.98u ps=0.98u
XM19 OUTN QP SN VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u
XM20 SN OB VSS VSS sg13_lv_nmos w=0.4u l=0.13u ad=0.136p as=0.136p pd=1.48u ps=1.48u

* output buffer
* OUTP is rebuilt from OUTN by an inverter because the 0.15 um latch PMOS cannot drive a logic input and three reference inverters (about 15 fF). OUTN stays unbuffered and must carry no more than a few fF.
XM21 OUTP OUTN VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XM22 OUTP OUTN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

.ends
