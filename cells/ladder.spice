* reference ladder
.subckt ladder VREFP VREFN PD T20 T23 T25 T27 T29 T30 T31 T33 T35 T37 T40 T45 T50 VSS

* power-down switch
* The n-well sits on VREFP because the ladder has no VDD pin. One switch at the top stops the string current. Its drop of about 1 mV shifts the taps by 0.5 mV in common mode and their spacing by 0.25%.
XMP N70 PD VREFP VREFP sg13_lv_pmos w=20u l=0.13u ad=6.8p as=6.8p pd=40.68u ps=40.68u

* 70 equal rppd segments of 5.714 mV, taps named by their index from VREFN
* Five segments make a quant1 step. The quant2 taps sit at odd segments from index 30, so the quant2 thresholds are scaled by 0.8 to match the residue gain at the moment quant2 decides. Index 30 lies 29 mV below VCM, where the residue common mode sits once the quant2 input channels have formed, so both input pairs of a quant2 comparator work at the same gm.
XR1 N1 VREFN VSS rppd w=1u l=4.1u
XR2 N2 N1 VSS rppd w=1u l=4.1u
XR3 N3 N2 VSS rppd w=1u l=4.1u
XR4 N4 N3 VSS rppd w=1u l=4.1u
XR5 N5 N4 VSS rppd w=1u l=4.1u
XR6 N6 N5 VSS rppd w=1u l=4.1u
XR7 N7 N6 VSS rppd w=1u l=4.1u
XR8 N8 N7 VSS rppd w=1u l=4.1u
XR9 N9 N8 VSS rppd w=1u l=4.1u
XR10 N10 N9 VSS rppd w=1u l=4.1u
XR11 N11 N10 VSS rppd w=1u l=4.1u
XR12 N12 N11 VSS rppd w=1u l=4.1u
XR13 N13 N12 VSS rppd w=1u l=4.1u
XR14 N14 N13 VSS rppd w=1u l=4.1u
XR15 N15 N14 VSS rppd w=1u l=4.1u
XR16 N16 N15 VSS rppd w=1u l=4.1u
XR17 N17 N16 VSS rppd w=1u l=4.1u
XR18 N18 N17 VSS rppd w=1u l=4.1u
XR19 N19 N18 VSS rppd w=1u l=4.1u
XR20 T20 N19 VSS rppd w=1u l=4.1u
XR21 N21 T20 VSS rppd w=1u l=4.1u
XR22 N22 N21 VSS rppd w=1u l=4.1u
XR23 T23 N22 VSS rppd w=1u l=4.1u
XR24 N24 T23 VSS rppd w=1u l=4.1u
XR25 T25 N24 VSS rppd w=1u l=4.1u
XR26 N26 T25 VSS rppd w=1u l=4.1u
XR27 T27 N26 VSS rppd w=1u l=4.1u
XR28 N28 T27 VSS rppd w=1u l=4.1u
XR29 T29 N28 VSS rppd w=1u l=4.1u
XR30 T30 T29 VSS rppd w=1u l=4.1u
XR31 T31 T30 VSS rppd w=1u l=4.1u
XR32 N32 T31 VSS rppd w=1u l=4.1u
XR33 T33 N32 VSS rppd w=1u l=4.1u
XR34 N34 T33 VSS rppd w=1u l=4.1u
XR35 T35 N34 VSS rppd w=1u l=4.1u
XR36 N36 T35 VSS rppd w=1u l=4.1u
XR37 T37 N36 VSS rppd w=1u l=4.1u
XR38 N38 T37 VSS rppd w=1u l=4.1u
XR39 N39 N38 VSS rppd w=1u l=4.1u
XR40 T40 N39 VSS rppd w=1u l=4.1u
XR41 N41 T40 VSS rppd w=1u l=4.1u
XR42 N42 N41 VSS rppd w=1u l=4.1u
XR43 N43 N42 VSS rppd w=1u l=4.1u
XR44 N44 N43 VSS rppd w=1u l=4.1u
XR45 T45 N44 VSS rppd w=1u l=4.1u
XR46 N46 T45 VSS rppd w=1u l=4.1u
XR47 N47 N46 VSS rppd w=1u l=4.1u
XR48 N48 N47 VSS rppd w=1u l=4.1u
XR49 N49 N48 VSS rppd w=1u l=4.1u
XR50 T50 N49 VSS rppd w=1u l=4.1u
XR51 N51 T50 VSS rppd w=1u l=4.1u
XR52 N52 N51 VSS rppd w=1u l=4.1u
XR53 N53 N52 VSS rppd w=1u l=4.1u
XR54 N54 N53 VSS rppd w=1u l=4.1u
XR55 N55 N54 VSS rppd w=1u l=4.1u
XR56 N56 N55 VSS rppd w=1u l=4.1u
XR57 N57 N56 VSS rppd w=1u l=4.1u
XR58 N58 N57 VSS rppd w=1u l=4.1u
XR59 N59 N58 VSS rppd w=1u l=4.1u
XR60 N60 N59 VSS rppd w=1u l=4.1u
XR61 N61 N60 VSS rppd w=1u l=4.1u
XR62 N62 N61 VSS rppd w=1u l=4.1u
XR63 N63 N62 VSS rppd w=1u l=4.1u
XR64 N64 N63 VSS rppd w=1u l=4.1u
XR65 N65 N64 VSS rppd w=1u l=4.1u
XR66 N66 N65 VSS rppd w=1u l=4.1u
XR67 N67 N66 VSS rppd w=1u l=4.1u
XR68 N68 N67 VSS rppd w=1u l=4.1u
XR69 N69 N68 VSS rppd w=1u l=4.1u
XR70 N70 N69 VSS rppd w=1u l=4.1u

* tap decoupling
* Every strobe pulls several fC from each tap, and the string alone would let a tap sag by 0.2 V and recover over tens of ns. About 0.5 pF per tap holds the sag near 10 mV and its tap-to-tap difference near 1 mV.
XCD20 T20 VSS cap_cmim w=18u l=18u
XCD23 T23 VSS cap_cmim w=18u l=18u
XCD25 T25 VSS cap_cmim w=18u l=18u
XCD27 T27 VSS cap_cmim w=18u l=18u
XCD29 T29 VSS cap_cmim w=18u l=18u
XCD30 T30 VSS cap_cmim w=18u l=18u
XCD31 T31 VSS cap_cmim w=18u l=18u
XCD33 T33 VSS cap_cmim w=18u l=18u
XCD35 T35 VSS cap_cmim w=18u l=18u
XCD37 T37 VSS cap_cmim w=18u l=18u
XCD40 T40 VSS cap_cmim w=18u l=18u
XCD45 T45 VSS cap_cmim w=18u l=18u
XCD50 T50 VSS cap_cmim w=18u l=18u

* tap wiring to the comparators
XCW20 T20 VSS cparasitic c=3f
XCW23 T23 VSS cparasitic c=3f
XCW25 T25 VSS cparasitic c=3f
XCW27 T27 VSS cparasitic c=3f
XCW29 T29 VSS cparasitic c=3f
XCW30 T30 VSS cparasitic c=3f
XCW31 T31 VSS cparasitic c=3f
XCW33 T33 VSS cparasitic c=3f
XCW35 T35 VSS cparasitic c=3f
XCW37 T37 VSS cparasitic c=3f
XCW40 T40 VSS cparasitic c=3f
XCW45 T45 VSS cparasitic c=3f
XCW50 T50 VSS cparasitic c=3f

.ends
