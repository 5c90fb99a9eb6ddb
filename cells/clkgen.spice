* Clock phase generator

* Phases follow the timing table, each complement right after its phase.
* The OTA CMFB phases are taken from DCHGN (CM1) and DSUMN (CM2).
.subckt clkgen CLK PD VDD VSS Q1CLK RSN RSNB RSF RSFB BSEL TRKN_A TRKN_B TRKF_A TRKF_AB TRKF_B TRKF_BB STE Q2CLK STO DCHGN DCHGF DCHGFB SUMN_A SUMN_B DSUMN SUMF_A SUMF_AB SUMF_B SUMF_BB DSEL

* Gate the clock at the receiver
XMN1 PDB PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ light load
XMP2 PDB PD VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load
XMN3 CKB CLK RXM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one gate delay from the pad
XMN4 RXM PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one gate delay from the pad
XMP5 CKB CLK VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one gate delay from the pad
XMP6 CKB PDB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ one gate delay from the pad
XMN7 CK CKB VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives the delay line and eleven gates
XMP8 CK CKB VDD VDD sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ drives the delay line and eleven gates
XMN9 Q1CLK CKB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP10 Q1CLK CKB VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps
XCW_CK CK VSS cparasitic c=5f

* Delay CK to 0.5 ns
XR1 CK DL1 VSS rppd w=0.5u l=1.5u $ 0.3 ns after CK
XC1 DL1 VSS cap_cmim w=5u l=5u $ 0.3 ns after CK
XMN11 D05B DL1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the RC node
XMP12 D05B DL1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the RC node
XMN13 D05 D05B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives the flip-flop and six gates
XMP14 D05 D05B VDD VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ drives the flip-flop and six gates
XCW_D05 D05 VSS cparasitic c=5f

* Delay to 1 ns, inverted
XR2 D05 DL2 VSS rppd w=0.5u l=10u $ 0.6 ns step
XC2 DL2 VSS cap_cmim w=6u l=6u $ 0.6 ns step
XMN15 D1B DL2 VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives six gates
XMP16 D1B DL2 VDD VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ drives six gates
XCW_D1B D1B VSS cparasitic c=5f

* Delay to 2.5 ns
XR3 D1B DL3 VSS rppd w=0.5u l=23u $ 1.3 ns step
XC3 DL3 VSS cap_cmim w=8u l=8u $ 1.3 ns step
XMN17 D25 DL3 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the next stage
XMP18 D25 DL3 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives the next stage
XMN19 D25B D25 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one gate
XMP20 D25B D25 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one gate

* Delay to 4.5 ns for Q2CLK
XR4 D25 DL4 VSS rppd w=0.5u l=22u $ 2 ns step
XC4 DL4 VSS cap_cmim w=10u l=10u $ 2 ns step
XMN21 D45B DL4 VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ sharpens the edge into the Q2CLK driver
XMP22 D45B DL4 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ sharpens the edge into the Q2CLK driver
XMN23 Q2CLK D45B VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ drives a 150 fF switch load in 300 ps
XMP24 Q2CLK D45B VDD VDD sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ drives a 150 fF switch load in 300 ps

* Delay to 6.5 ns for STO
XR5 Q2CLK DL5 VSS rppd w=0.5u l=23u $ 2 ns step
XC5 DL5 VSS cap_cmim w=10u l=10u $ 2 ns step
XMN25 D65B DL5 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the RC node
XMP26 D65B DL5 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the RC node
XMN27 STO D65B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP28 STO D65B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps

* Delay to 8.5 ns
XR6 STO DL6 VSS rppd w=0.5u l=24.5u $ 2 ns step
XC6 DL6 VSS cap_cmim w=10u l=10u $ 2 ns step
XMN29 D85B DL6 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the RC node
XMP30 D85B DL6 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the RC node
XMN31 D85 D85B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one gate and the next stage
XMP32 D85 D85B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one gate and the next stage

* Delay to 8.7 ns
XR7 D85 DL7 VSS rppd w=0.5u l=2u $ 0.25 ns step
XC7 DL7 VSS cap_cmim w=5u l=5u $ 0.25 ns step
XMN33 D87B DL7 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the RC node
XMP34 D87B DL7 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the RC node
XMN35 D87 D87B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives one gate and the next stage
XMP36 D87 D87B VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives one gate and the next stage

* Delay to 9 ns, inverted
XR8 D87 DL8 VSS rppd w=0.5u l=4u $ 0.4 ns step
XC8 DL8 VSS cap_cmim w=6u l=6u $ 0.4 ns step
XMN37 D9B DL8 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives three gates
XMP38 D9B DL8 VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives three gates

* Delay to 9.3 ns, inverted
XR9 D9B DL9 VSS rppd w=0.5u l=4u $ 0.35 ns step
XC9 DL9 VSS cap_cmim w=6u l=6u $ 0.35 ns step
XMN39 D93 DL9 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ small load on the RC node
XMP40 D93 DL9 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small load on the RC node
XMN41 D93B D93 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives three gates
XMP42 D93B D93 VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives three gates

* Divide by two for bank select
XR10 D05 DLF VSS rppd w=0.5u l=3u $ delays the flip-flop clock 0.25 ns
XC10 DLF VSS cap_cmim w=5u l=5u $ delays the flip-flop clock 0.25 ns
XMN43 FCKB DLF VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ flip-flop clock only
XMP44 FCKB DLF VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ flip-flop clock only
XMN45 FCK FCKB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ flip-flop clock only
XMP46 FCK FCKB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ flip-flop clock only
XMN47 BQ FCKB MS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMP48 BQ FCK MS VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMN49 MQ MS VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ internal node
XMN50 MQ PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ internal node
XMP51 FFM MS VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ internal node
XMP52 MQ PD FFM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ internal node
XMN53 MF MQ VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak feedback
XMP54 MF MQ VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ weak feedback
XMN55 MF FCK MS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMP56 MF FCKB MS VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMN57 MQ FCK SS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMP58 MQ FCKB SS VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMN59 BQB SS FFS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the bank gates
XMN60 FFS PDB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the bank gates
XMP61 BQB SS VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the bank gates
XMP62 BQB PDB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ drives the bank gates
XMN63 BQ BQB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ feedback and one gate
XMP64 BQ BQB VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ feedback and one gate
XMN65 BQ FCKB SS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMP66 BQ FCK SS VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ minimum transmission gate
XMN67 BSEL BQB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load
XMP68 BSEL BQB VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light load

* Form bank disables, both high in power-down
XMN69 OFFA BQB OAM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives eight gates
XMN70 OAM PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives eight gates
XMP71 OFFA BQB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives eight gates
XMP72 OFFA PDB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives eight gates
XMN73 OFFB BQ OBM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives eight gates
XMN74 OBM PDB VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ drives eight gates
XMP75 OFFB BQ VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives eight gates
XMP76 OFFB PDB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives eight gates
XCW_OFFA OFFA VSS cparasitic c=3f
XCW_OFFB OFFB VSS cparasitic c=3f

* Drive residue phases
XMN77 RSN CK VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ sized for a 300 ps edge into 150 fF
XMN78 RSN PD VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ sized for a 300 ps edge into 150 fF
XMP79 RSNM CK VDD VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ sized for a 300 ps edge into 150 fF
XMP80 RSN PD RSNM VDD sg13_lv_pmos w=19.6u l=0.2u ad=6.664p as=6.664p pd=39.88u ps=39.88u $ long channel, four times less leakage in power-down
XMN81 RSNB RSN VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP82 RSNB RSN VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps
XMN83 RSF CK RSFN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN84 RSFN D05 VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN85 RSF PD VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP86 RSFP CK VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP87 RSFP D05 VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP88 RSF PD RSFP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN89 RSFB RSF VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP90 RSFB RSF VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps

* Drive logic strobes
XMN91 STE CKB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load
XMN92 STE D25B VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load
XMP93 STEM CKB VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ light load
XMP94 STE D25B STEM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ light load
XMN95 DSEL D05 DSELN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light load
XMN96 DSELN D93B VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light load
XMN97 DSEL PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ light load
XMP98 DSELP D05 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ light load
XMP99 DSELP D93B VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ light load
XMP100 DSEL PD DSELP VDD sg13_lv_pmos w=5.6u l=0.2u ad=1.904p as=1.904p pd=11.88u ps=11.88u $ long channel, four times less leakage in power-down

* Drive DAC charge and injection
XMN101 DCHGN D1B VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ sized for a 300 ps edge into 150 fF
XMN102 DCHGN D85 VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ sized for a 300 ps edge into 150 fF
XMP103 DCNM D1B VDD VDD sg13_lv_pmos w=19.6u l=0.2u ad=6.664p as=6.664p pd=39.88u ps=39.88u $ long channel, four times less leakage in power-down
XMP104 DCHGN D85 DCNM VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ sized for a 300 ps edge into 150 fF
XMN105 DCHGF D1B VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ sized for a 300 ps edge into 150 fF
XMN106 DCHGF D87 VSS VSS sg13_lv_nmos w=5u l=0.13u ad=1.7p as=1.7p pd=10.68u ps=10.68u $ sized for a 300 ps edge into 150 fF
XMP107 DCFM D1B VDD VDD sg13_lv_pmos w=19.6u l=0.2u ad=6.664p as=6.664p pd=39.88u ps=39.88u $ long channel, four times less leakage in power-down
XMP108 DCHGF D87 DCFM VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ sized for a 300 ps edge into 150 fF
XMN109 DCHGFB DCHGF VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP110 DCHGFB DCHGF VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps
XMN111 DSUMN CK DSMN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN112 DSMN D9B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN113 DSUMN PD VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP114 DSMP CK VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP115 DSMP D9B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP116 DSUMN PD DSMP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down

* Drive bank A, tracking while BSEL is low
XMN117 TRKN_A CK TNAN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN118 TNAN D1B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN119 TRKN_A OFFA VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP120 TNAP CK VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP121 TNAP D1B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP122 TRKN_A OFFA TNAP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN123 TRKF_A D05 TFAN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN124 TFAN D1B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN125 TRKF_A OFFA VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP126 TFAP D05 VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP127 TFAP D1B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP128 TRKF_A OFFA TFAP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN129 TRKF_AB TRKF_A VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP130 TRKF_AB TRKF_A VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps
XMN131 SUMN_A CK SNAN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN132 SNAN D9B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN133 SUMN_A OFFB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP134 SNAP CK VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP135 SNAP D9B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP136 SUMN_A OFFB SNAP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN137 SUMF_A D05 SFAN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN138 SFAN D93B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN139 SUMF_A OFFB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP140 SFAP D05 VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP141 SFAP D93B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP142 SUMF_A OFFB SFAP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN143 SUMF_AB SUMF_A VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP144 SUMF_AB SUMF_A VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps

* Drive bank B, tracking while BSEL is high
XMN145 TRKN_B CK TNBN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN146 TNBN D1B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN147 TRKN_B OFFB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP148 TNBP CK VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP149 TNBP D1B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP150 TRKN_B OFFB TNBP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN151 TRKF_B D05 TFBN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN152 TFBN D1B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN153 TRKF_B OFFB VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP154 TFBP D05 VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP155 TFBP D1B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP156 TRKF_B OFFB TFBP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN157 TRKF_BB TRKF_B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP158 TRKF_BB TRKF_B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps
XMN159 SUMN_B CK SNBN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN160 SNBN D9B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN161 SUMN_B OFFA VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP162 SNBP CK VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP163 SNBP D9B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP164 SUMN_B OFFA SNBP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN165 SUMF_B D05 SFBN VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN166 SFBN D93B VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ sized for a 300 ps edge into 150 fF
XMN167 SUMF_B OFFA VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ sized for a 300 ps edge into 150 fF
XMP168 SFBP D05 VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP169 SFBP D93B VDD VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ sized for a 300 ps edge into 150 fF
XMP170 SUMF_B OFFA SFBP VDD sg13_lv_pmos w=25.2u l=0.2u ad=8.568p as=8.568p pd=51.08u ps=51.08u $ long channel, four times less leakage in power-down
XMN171 SUMF_BB SUMF_B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives a 150 fF switch load in 300 ps
XMP172 SUMF_BB SUMF_B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ drives a 150 fF switch load in 300 ps

.ends clkgen
