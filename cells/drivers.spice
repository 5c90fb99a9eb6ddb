* DAC unit drivers

.subckt drivers U1 U2 U3 U4 U5 U6 U7 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UN1 UN2 UN3 UN4 UN5 UN6 UN7 VDD VSS

* Buffer unit 1
XMN1 UB1 U1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP2 UB1 U1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN3 U1 VDD UD1 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP4 U1 VSS UD1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN5 UP1 UB1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP6 UP1 UB1 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN7 UN1 UD1 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP8 UN1 UD1 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP1 UP1 VSS cparasitic c=3f
XCWN1 UN1 VSS cparasitic c=3f

* Buffer unit 2
XMN9 UB2 U2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP10 UB2 U2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN11 U2 VDD UD2 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP12 U2 VSS UD2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN13 UP2 UB2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP14 UP2 UB2 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN15 UN2 UD2 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP16 UN2 UD2 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP2 UP2 VSS cparasitic c=3f
XCWN2 UN2 VSS cparasitic c=3f

* Buffer unit 3
XMN17 UB3 U3 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP18 UB3 U3 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN19 U3 VDD UD3 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP20 U3 VSS UD3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN21 UP3 UB3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP22 UP3 UB3 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN23 UN3 UD3 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP24 UN3 UD3 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP3 UP3 VSS cparasitic c=3f
XCWN3 UN3 VSS cparasitic c=3f

* Buffer unit 4
XMN25 UB4 U4 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP26 UB4 U4 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN27 U4 VDD UD4 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP28 U4 VSS UD4 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN29 UP4 UB4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP30 UP4 UB4 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN31 UN4 UD4 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP32 UN4 UD4 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP4 UP4 VSS cparasitic c=3f
XCWN4 UN4 VSS cparasitic c=3f

* Buffer unit 5
XMN33 UB5 U5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP34 UB5 U5 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN35 U5 VDD UD5 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP36 U5 VSS UD5 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN37 UP5 UB5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP38 UP5 UB5 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN39 UN5 UD5 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP40 UN5 UD5 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP5 UP5 VSS cparasitic c=3f
XCWN5 UN5 VSS cparasitic c=3f

* Buffer unit 6
XMN41 UB6 U6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP42 UB6 U6 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN43 U6 VDD UD6 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP44 U6 VSS UD6 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN45 UP6 UB6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP46 UP6 UB6 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN47 UN6 UD6 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP48 UN6 UD6 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP6 UP6 VSS cparasitic c=3f
XCWN6 UN6 VSS cparasitic c=3f

* Buffer unit 7
XMN49 UB7 U7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ drives one driver gate
XMP50 UB7 U7 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one driver gate
XMN51 U7 VDD UD7 VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMP52 U7 VSS UD7 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ always on, matches the inverter delay
XMN53 UP7 UB7 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP54 UP7 UB7 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XMN55 UN7 UD7 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ 60 fF in 300 ps at the slow corner
XMP56 UN7 UD7 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 60 fF in 300 ps at the slow corner
XCWP7 UP7 VSS cparasitic c=3f
XCWN7 UN7 VSS cparasitic c=3f

.ends drivers
