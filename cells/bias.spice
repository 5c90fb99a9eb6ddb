* Bias cell

.subckt bias VDD VSS PD SPEED
+ IB1 ; current flows out of this pin into OTA1, about 8 uA at the fast speed
+ IB2 ; current flows out of this pin into OTA2, 3/5 of IB1
+ VCMI

* beta multiplier core
XM1 ng ng VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; long for matching
XM3 pg pdb dm VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; stacks XM2 in power-down, where its leakage would dominate
XM2 dm ng rs VSS sg13_lv_nmos w=16u l=1u ng=4 ad=3.04p as=4.24p pd=17.52u ps=26.12u ; 4x XM1
XP1 ng pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; unit fingers as the output legs
XP2 pg pg VDD VDD sg13_lv_pmos w=4u l=1u ng=4 ad=0.76p as=1.06p pd=5.52u ps=8.12u ; matches XP1
XR1 rs VSS VSS rppd w=0.5u l=76u ; about 1.6 uA in each core branch at tt

* start-up
XPS kick PD VDD VDD sg13_lv_pmos w=0.3u l=20u ad=0.102p as=0.102p pd=1.28u ps=1.28u ; weak load, about 0.5 uA once running
XMS1 kick ng VSS VSS sg13_lv_nmos w=4u l=0.5u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; pulls kick low once the core conducts
XMS2 pg kick ng VSS sg13_lv_nmos w=1u l=0.5u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; injects current while kick is high
XMS3 kick PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the start-up off in power-down

* power-down
XPI pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives two gates
XMI pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives two gates
XPU pg pdb VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; holds the core off
XMD ng PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; minimum pull-down

* output legs, a quarter on at SPEED = 0
XPO1 IB1 pg VDD VDD sg13_lv_pmos w=5u l=1u ng=5 ad=1.1p as=1.1p pd=8.2u ps=8.2u ; slow-speed share of IB1
XPO2 o1 pg VDD VDD sg13_lv_pmos w=15u l=1u ng=15 ad=3p as=3p pd=22u ps=22u ; the other three quarters
XMO1 IB1 SPEED o1 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; speed switch
XPO3 IB2 pg VDD VDD sg13_lv_pmos w=3u l=1u ng=3 ad=0.72p as=0.72p pd=5.44u ps=5.44u ; IB2 is 3/5 of IB1
XPO4 o2 pg VDD VDD sg13_lv_pmos w=9u l=1u ng=9 ad=1.86p as=1.86p pd=13.72u ps=13.72u ; the other three quarters of IB2
XMO2 IB2 SPEED o2 VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; speed switch

* VCMI divider
XPV vt PD VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; opens the divider in power-down
XR2 vt VCMI VSS rhigh w=0.5u l=40u ; VCMI tracks VDD/4, which keeps the tail headroom at 1.08 V
XR3 VCMI VSS VSS rhigh w=0.5u l=13u
XC1 VCMI VSS cap_cmim w=50u l=50u ; 3.8 pF against the switched near plates

* wire loads
XCW1 pg VSS cparasitic c=3f
XCW2 VCMI VSS cparasitic c=5f
.ends bias
