* Clock phase generator

.subckt clkgen CLK PD VDD VSS Q1CLK RSN RSNB RSF RSFB BSEL TRKN_A TRKN_B TRKF_A TRKF_AB TRKF_B TRKF_BB STE Q2CLK STO DCHGN DCHGF DCHGFB SUMN_A SUMN_B DSUMN SUMF_A SUMF_AB SUMF_B SUMF_BB DSEL

* Receive the clock, gated by PD
XM1 RSN_STACK PD VDD VDD sg13_lv_pmos w=30u l=0.2u ad=10.2p as=10.2p pd=60.68u ps=60.68u $ long channel, off in power-down
XM2 RSN CLK RSN_STACK VDD sg13_lv_pmos w=22u l=0.13u ad=7.48p as=7.48p pd=44.68u ps=44.68u $ 300 ps rise into 150 fF and the internal fan-out
XM3 RSN CLK VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ RSN opens within 0.1 ns of the pad
XM4 RSN PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds RSN low in power-down
XM5 RSNB RSN VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 300 ps edge into 150 fF
XM6 RSNB RSN VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps edge into 150 fF
XM7 Q1CLK_STACK PD VDD VDD sg13_lv_pmos w=28u l=0.2u ad=9.52p as=9.52p pd=56.68u ps=56.68u $ long channel, off in power-down
XM8 Q1CLK RSN Q1CLK_STACK VDD sg13_lv_pmos w=18u l=0.13u ad=6.12p as=6.12p pd=36.68u ps=36.68u $ 300 ps rise into 150 fF and three ramp resistors
XM9 Q1CLK RSN VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 300 ps fall into 150 fF
XM10 Q1CLK PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ holds Q1CLK low in power-down
XCW_RSN RSN VSS cparasitic c=8f
XCW_Q1CLK Q1CLK VSS cparasitic c=5f

* Gate the driver supply
* Every PMOS on VDD_GATED is off in power-down, so the header sees only the stack leakage.
XM11 VDD_GATED PD VDD VDD sg13_lv_pmos w=300u l=0.13u ad=102p as=102p pd=600.68u ps=600.68u $ keeps the rail within 80 mV while four phases rise together
XC1 VDD_GATED VSS cap_cmim w=25u l=25u $ local supply for the phase edges

* Ramp to I2, far-plate residue phase
* Each ramp is an RC from an earlier edge, cleared by an NMOS while the clock is low. The ramps
* have no positive feedback, because a snapping ramp stopped whole-modulator runs with 'timestep
* too small' at the loose tolerances that the clocked testbenches use. The first inverter after a
* long ramp carries a small capacitor: unloaded, it crossed half the supply within one 1 ns step
* at the slow corner and the next step never converged.
XR1 RSNB RAMP_I2 VSS rppd w=0.5u l=7u $ RSF falls 0.4 ns after RSNB rises
XC2 RAMP_I2 VSS cap_cmim w=4u l=4u $ with the RSF gate, sets the I2 delay
XM12 RAMP_I2 RSN VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ resets the ramp within 0.1 ns of RSN
XM13 RSF RAMP_I2 VSS VSS sg13_lv_nmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ wide, so RSF falls early on the ramp
XM14 RSF RAMP_I2 VDD_GATED VDD sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 300 ps rise into 150 fF and the internal fan-out
XM15 RSFB RSF VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 300 ps edge into 150 fF
XM16 RSFB RSF VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps edge into 150 fF
XCW_RSF RSF VSS cparasitic c=8f

* Ramp to I3, STE
XR2 Q1CLK RAMP_I3 VSS rppd w=0.5u l=47u $ 1.4 ns from Q1CLK, after the slowest quant1 decision
XC4 RAMP_I3 VSS cap_cmim w=6u l=6u $ with XR2, sets the STE delay
XM17 RAMP_I3 RSN VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ resets an 80 fF ramp within 0.1 ns
XCB3 RAMP_I3B VSS cap_cmim w=4u l=4u $ loads the slow inverter so the solver follows its edge
XM18 RAMP_I3B RAMP_I3 VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ threshold just below half the supply
XM19 RAMP_I3B RAMP_I3 VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ threshold just below half the supply
XM20 STE RAMP_I3B VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light load
XM21 STE RAMP_I3B VDD_GATED VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ feeds two ramp resistors and the feedback capacitor

* Ramp to I4
* RAMP_I4, RAMP_I7 and RAMP_I8 are cleared by RSF, after RSN and RSF have risen, so TRKFB,
* SUMFB and DCHGFB hold across the falling clock edge.
XR3 STE RAMP_I4 VSS rppd w=0.5u l=7u $ I4 follows STE by the logic delay
XC6 RAMP_I4 VSS cap_cmim w=4u l=4u $ I4 follows STE by the logic delay
XM22 RAMP_I4 RSF VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, so the ramp resets only after RSF has risen

* Ramp to I5, Q2CLK
XR4 Q1CLK RAMP_I5 VSS rppd w=0.5u l=58u $ 3.8 ns from Q1CLK, after the DAC kick on the references has settled
XM23 VSS RAMP_I5 VSS VSS sg13_lv_nmos w=6u l=3u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ gate capacitance, its corner offsets the rppd corner
XM24 RAMP_I5 RSN VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ resets a 200 fF ramp within 0.1 ns
XCB5 RAMP_I5B VSS cap_cmim w=4u l=4u $ loads the slow inverter so the solver follows its edge
XM25 RAMP_I5B RAMP_I5 VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives the Q2CLK driver from a slow ramp
XM26 RAMP_I5B RAMP_I5 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ drives the Q2CLK driver from a slow ramp
XM27 Q2CLK RAMP_I5B VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ 300 ps fall into 150 fF
XM28 Q2CLK RAMP_I5B VDD_GATED VDD sg13_lv_pmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ 300 ps rise into 150 fF and the feedback capacitor

* Ramp to I7, STO
XR5 Q1CLK RAMP_I7 VSS rppd w=0.5u l=70.3u $ 8.1 ns from Q1CLK
XM29 VSS RAMP_I7 VSS VSS sg13_lv_nmos w=8u l=4u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ gate capacitance, its corner offsets the rppd corner
XM30 RAMP_I7 RSF VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ resets a 300 fF ramp within 0.1 ns
XCB7 RAMP_I7B VSS cap_cmim w=4u l=4u $ loads the slow inverter so the solver follows its edge
XM31 RAMP_I7B RAMP_I7 VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ threshold just below half the supply
XM32 RAMP_I7B RAMP_I7 VDD VDD sg13_lv_pmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ threshold just below half the supply
XM33 STO RAMP_I7B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ light load
XM34 STO RAMP_I7B VDD_GATED VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ feeds the I8 ramp and the feedback capacitor

* Ramp to I8
XR6 STO RAMP_I8 VSS rppd w=0.5u l=19.7u $ I8 follows STO by the logic delay
XC9 RAMP_I8 VSS cap_cmim w=4u l=4u $ I8 follows STO by the logic delay
XM35 RAMP_I8 RSF VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ small, so the ramp resets only after RSF has risen

* Form the tracking phases, low while active
XM36 TRK_STACK RAMP_I4 VDD VDD sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ shared by both tracking phases
XM37 TRKNB RSN TRK_STACK VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ TRKNB rises within 0.1 ns of RSN
XM38 TRKNB RSN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds TRKNB low while the clock is low
XM39 TRKNB RAMP_I4 VSS VSS sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ wide, so TRKNB switches at the middle of the ramp
XM40 TRKFB RSF TRK_STACK VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ TRKFB rises within 0.1 ns of RSF
XM41 TRKFB RSF VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds TRKFB low while RSF is high
XM42 TRKFB RAMP_I4 VSS VSS sg13_lv_nmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ wide, so TRKFB switches at the middle of the ramp
XCW_TRKNB TRKNB VSS cparasitic c=3f
XCW_TRKFB TRKFB VSS cparasitic c=3f

* Form the injection phases, low while active
XM43 SUM_STACK RAMP_I8 VDD VDD sg13_lv_pmos w=16u l=0.13u ad=5.44p as=5.44p pd=32.68u ps=32.68u $ shared by both injection phases
XM44 SUMNB RSN SUM_STACK VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ SUMNB rises within 0.1 ns of RSN
XM45 SUMNB RSN VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds SUMNB low while the clock is low
XM46 SUMNB RAMP_I8 VSS VSS sg13_lv_nmos w=10u l=0.13u ad=3.4p as=3.4p pd=20.68u ps=20.68u $ wide, so SUMNB switches at the middle of the ramp
XM47 SUMFB RSF SUM_STACK VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ SUMFB rises within 0.1 ns of RSF
XM48 SUMFB RSF VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ holds SUMFB low while RSF is high
XM49 SUMFB RAMP_I8 VSS VSS sg13_lv_nmos w=1.5u l=0.13u ad=0.51p as=0.51p pd=3.68u ps=3.68u $ narrow, so the far plates close after the near plates
XCW_SUMNB SUMNB VSS cparasitic c=3f
XCW_SUMFB SUMFB VSS cparasitic c=3f

* Drive the DAC charge phases
XM50 STOB STO VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u $ light load
XM51 STOB STO VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ light load
XM52 DCHGFB RAMP_I4 DCHG_STACK VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 300 ps fall into 150 fF through two in series
XM53 DCHG_STACK STOB VSS VSS sg13_lv_nmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 300 ps fall into 150 fF through two in series
XM54 DCHGFB RAMP_I4 VDD VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ holds DCHGFB high after STOB rises, drives no edge
XM55 DCHGFB STOB VDD VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ DCHGFB rises at I7 into 150 fF and two drivers
XM56 DCHGN DCHGFB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ DCHGN opens first
XM57 DCHGN DCHGFB VDD_GATED VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 300 ps rise into 150 fF
XM58 DCHGF DCHGFB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ narrower, so DCHGF opens after DCHGN
XM59 DCHGF DCHGFB VDD_GATED VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ 300 ps rise into 150 fF

* Divide by two for bank select
* The slave is clocked by SUMFB and DSEL, so BSEL toggles only after the far plates have opened.
XM60 MASTER RSF BSELB VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ master transparent while RSF is high
XM61 MASTER RSFB BSELB VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ master transparent while RSF is high
XM62 MASTERB MASTER VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ writes the slave through XM67 and XM68
XM63 MASTERB MASTER VDD VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ writes the slave through XM67 and XM68
XM64 MASTER MASTERB VSS VSS sg13_lv_nmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper, loses to BSELB when the master opens
XM65 MASTER MASTERB VDD VDD sg13_lv_pmos w=0.5u l=2u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ weak keeper, loses to BSELB when the master opens
XM66 MASTER PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ sets BSEL low in power-down
XM67 BSELB SUMFB MASTERB VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ slave transparent from I2 to I8
XM68 BSELB DSEL MASTERB VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ slave transparent from I2 to I8
XM69 BSEL BSELB VSS VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u $ drives eight select gates
XM70 BSEL BSELB VDD_GATED VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u $ drives eight select gates
XM71 BSELB BSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper, overwritten through XM67 and XM68
XM72 BSELB BSEL VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ keeper, overwritten through XM67 and XM68
XCW_BSEL BSEL VSS cparasitic c=3f
XCW_BSELB BSELB VSS cparasitic c=3f

* Steer the phases to the banks
* Bank A tracks and bank B injects while BSEL is low.
* Near plates, tracking
XM73 TRKN_SHARED TRKNB VDD_GATED VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ carries one bank at a time
XM74 TRKN_A BSEL TRKN_SHARED VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM75 TRKN_A TRKNB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM76 TRKN_A BSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected
XM77 TRKN_B BSELB TRKN_SHARED VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM78 TRKN_B TRKNB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM79 TRKN_B BSELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected

* Far plates, tracking
XM80 TRKF_SHARED TRKFB VDD_GATED VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ carries one bank at a time
XM81 TRKF_A BSEL TRKF_SHARED VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM82 TRKF_A TRKFB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM83 TRKF_A BSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected
XM84 TRKF_B BSELB TRKF_SHARED VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM85 TRKF_B TRKFB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM86 TRKF_B BSELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected

* Near plates, injection, and DSUMN
XM87 DSUMN SUMNB VDD_GATED VDD sg13_lv_pmos w=30u l=0.13u ad=10.2p as=10.2p pd=60.68u ps=60.68u $ charges DSUMN and one bank together
XM88 DSUMN SUMNB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM89 SUMN_B BSEL DSUMN VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM90 SUMN_B SUMNB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM91 SUMN_B BSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected
XM92 SUMN_A BSELB DSUMN VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM93 SUMN_A SUMNB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM94 SUMN_A BSELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected

* Far plates, injection, and DSEL
XM95 DSEL SUMFB VDD_GATED VDD sg13_lv_pmos w=12u l=0.13u ad=4.08p as=4.08p pd=24.68u ps=24.68u $ charges DSEL and one bank together
XM96 DSEL SUMFB VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u $ 10 fF load
XM97 SUMF_B BSEL DSEL VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM98 SUMF_B SUMFB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM99 SUMF_B BSEL VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected
XM100 SUMF_A BSELB DSEL VDD sg13_lv_pmos w=14u l=0.13u ad=4.76p as=4.76p pd=28.68u ps=28.68u $ 300 ps rise into 150 fF in series with the phase PMOS
XM101 SUMF_A SUMFB VSS VSS sg13_lv_nmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps fall into 150 fF
XM102 SUMF_A BSELB VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u $ holds the bank that is not selected

* Drive far-plate complements
XM103 TRKF_AB TRKF_A VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 300 ps edge into 150 fF
XM104 TRKF_AB TRKF_A VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps edge into 150 fF
XM105 TRKF_BB TRKF_B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 300 ps edge into 150 fF
XM106 TRKF_BB TRKF_B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps edge into 150 fF
XM107 SUMF_AB SUMF_A VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 300 ps edge into 150 fF
XM108 SUMF_AB SUMF_A VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps edge into 150 fF
XM109 SUMF_BB SUMF_B VSS VSS sg13_lv_nmos w=3u l=0.13u ad=1.02p as=1.02p pd=6.68u ps=6.68u $ 300 ps edge into 150 fF
XM110 SUMF_BB SUMF_B VDD VDD sg13_lv_pmos w=6u l=0.13u ad=2.04p as=2.04p pd=12.68u ps=12.68u $ 300 ps edge into 150 fF

.ends clkgen
