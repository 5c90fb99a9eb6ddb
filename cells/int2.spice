* second integrator
.subckt int2 V1P V1N XP XN VREFP VREFN VCM VCMI
+ TRKN_A TRKF_A TRKF_AB SUMN_A SUMF_A SUMF_AB
+ TRKN_B TRKF_B TRKF_BB SUMN_B SUMF_B SUMF_BB
+ DCHGN DCHGF DCHGFB DSUMN DSEL CM1 CM2 RST
+ UP1 UP2 UP3 UP4 UP5 UP6 UP7 UN1 UN2 UN3 UN4 UN5 UN6 UN7
+ E1 E2 E3 E4 E5 E6 E7
+ IB PD V2P V2N FBP FBN VDD VSS

* OTA2
XOTA SP SN V2P V2N FBP FBN VCM CM1 CM2 IB PD VDD VSS ota

* feedback Cf2 = 14 Cu2 per side
XCFP SP FBN cap_cmim w=8.0u l=8.0u
XCFN SN FBP cap_cmim w=8.0u l=8.0u

* P1 banks A and B, 56 Cu2 = 4 Cf2 each; int2 ratios are first-order shaped, so one plate a side
XCAP ANP AFP cap_cmim w=16.05u l=16.05u
XCAN ANN AFN cap_cmim w=16.05u l=16.05u
XCBP BNP BFP cap_cmim w=16.05u l=16.05u
XCBN BNN BFN cap_cmim w=16.05u l=16.05u

* X banks A and B, 7 Cu2 = Cf2/2 each
XCXAP XANP XAFP cap_cmim w=5.65u l=5.65u
XCXAN XANN XAFN cap_cmim w=5.65u l=5.65u
XCXBP XBNP XBFP cap_cmim w=5.65u l=5.65u
XCXBN XBNN XBFN cap_cmim w=5.65u l=5.65u

* main DAC, 2 Cu2 a unit
XCDP1 DNP DFP1 cap_cmim w=3.0u l=3.0u
XCDP2 DNP DFP2 cap_cmim w=3.0u l=3.0u
XCDP3 DNP DFP3 cap_cmim w=3.0u l=3.0u
XCDP4 DNP DFP4 cap_cmim w=3.0u l=3.0u
XCDP5 DNP DFP5 cap_cmim w=3.0u l=3.0u
XCDP6 DNP DFP6 cap_cmim w=3.0u l=3.0u
XCDP7 DNP DFP7 cap_cmim w=3.0u l=3.0u
XCDN1 DNN DFN1 cap_cmim w=3.0u l=3.0u
XCDN2 DNN DFN2 cap_cmim w=3.0u l=3.0u
XCDN3 DNN DFN3 cap_cmim w=3.0u l=3.0u
XCDN4 DNN DFN4 cap_cmim w=3.0u l=3.0u
XCDN5 DNN DFN5 cap_cmim w=3.0u l=3.0u
XCDN6 DNN DFN6 cap_cmim w=3.0u l=3.0u
XCDN7 DNN DFN7 cap_cmim w=3.0u l=3.0u

* even DAC, one Cu2 a unit, takes the extra -Ye of the second virtual step
XCEP1 ENP EFP1 cap_cmim w=2.1u l=2.1u
XCEP2 ENP EFP2 cap_cmim w=2.1u l=2.1u
XCEP3 ENP EFP3 cap_cmim w=2.1u l=2.1u
XCEP4 ENP EFP4 cap_cmim w=2.1u l=2.1u
XCEP5 ENP EFP5 cap_cmim w=2.1u l=2.1u
XCEP6 ENP EFP6 cap_cmim w=2.1u l=2.1u
XCEP7 ENP EFP7 cap_cmim w=2.1u l=2.1u
XCEN1 ENN EFN1 cap_cmim w=2.1u l=2.1u
XCEN2 ENN EFN2 cap_cmim w=2.1u l=2.1u
XCEN3 ENN EFN3 cap_cmim w=2.1u l=2.1u
XCEN4 ENN EFN4 cap_cmim w=2.1u l=2.1u
XCEN5 ENN EFN5 cap_cmim w=2.1u l=2.1u
XCEN6 ENN EFN6 cap_cmim w=2.1u l=2.1u
XCEN7 ENN EFN7 cap_cmim w=2.1u l=2.1u

* P1 bank A far plates: track V1 crossed, inject VCM
XMAP1 AFP TRKF_A V1N VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP2 AFP TRKF_AB V1N VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAP3 AFP SUMF_A VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP4 AFP SUMF_AB VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAN1 AFN TRKF_A V1P VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN2 AFN TRKF_AB V1P VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAN3 AFN SUMF_A VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN4 AFN SUMF_AB VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAP5 ANP TRKN_A VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP6 ANP SUMN_A SP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN5 ANN TRKN_A VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN6 ANN SUMN_A SN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* P1 bank B
XMBP1 BFP TRKF_B V1N VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP2 BFP TRKF_BB V1N VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBP3 BFP SUMF_B VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP4 BFP SUMF_BB VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBN1 BFN TRKF_B V1P VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN2 BFN TRKF_BB V1P VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBN3 BFN SUMF_B VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN4 BFN SUMF_BB VCM VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBP5 BNP TRKN_B VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP6 BNP SUMN_B SP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN5 BNN TRKN_B VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN6 BNN SUMN_B SN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* X bank A: track X crossed, inject VCM; 49 fF needs only small TGs
XMXAP1 XAFP TRKF_A XN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAP2 XAFP TRKF_AB XN VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXAP3 XAFP SUMF_A VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAP4 XAFP SUMF_AB VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXAN1 XAFN TRKF_A XP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAN2 XAFN TRKF_AB XP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXAN3 XAFN SUMF_A VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAN4 XAFN SUMF_AB VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXAP5 XANP TRKN_A VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAP6 XANP SUMN_A SP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAN5 XANN TRKN_A VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXAN6 XANN SUMN_A SN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* X bank B
XMXBP1 XBFP TRKF_B XN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBP2 XBFP TRKF_BB XN VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXBP3 XBFP SUMF_B VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBP4 XBFP SUMF_BB VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXBN1 XBFN TRKF_B XP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBN2 XBFN TRKF_BB XP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXBN3 XBFN SUMF_B VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBN4 XBFN SUMF_BB VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMXBP5 XBNP TRKN_B VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBP6 XBNP SUMN_B SP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBN5 XBNN TRKN_B VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMXBN6 XBNN SUMN_B SN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* main DAC far plates, same unit controls as int1
XMDP1P DFP1 UN1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP1N DFP1 UN1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP2P DFP2 UN2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP2N DFP2 UN2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP3P DFP3 UN3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP3N DFP3 UN3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP4P DFP4 UN4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP4N DFP4 UN4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP5P DFP5 UN5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP5N DFP5 UN5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP6P DFP6 UN6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP6N DFP6 UN6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP7P DFP7 UN7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP7N DFP7 UN7 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN1P DFN1 UP1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN1N DFN1 UP1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN2P DFN2 UP2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN2N DFN2 UP2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN3P DFN3 UP3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN3N DFN3 UP3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN4P DFN4 UP4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN4N DFN4 UP4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN5P DFN5 UP5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN5N DFN5 UP5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN6P DFN6 UP6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN6N DFN6 UP6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDN7P DFN7 UP7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN7N DFN7 UP7 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMDP8 DNP DCHGN VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP9 DNP DSUMN SP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN8 DNN DCHGN VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN9 DNN DSUMN SN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* even DAC levels: L = VREFN when E is high, else VREFP
XMLV1P L1 E1 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV1N L1 E1 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLV2P L2 E2 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV2N L2 E2 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLV3P L3 E3 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV3N L3 E3 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLV4P L4 E4 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV4N L4 E4 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLV5P L5 E5 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV5N L5 E5 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLV6P L6 E6 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV6N L6 E6 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMLV7P L7 E7 VREFP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMLV7N L7 E7 VREFN VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u

* even DAC P side: VCM while charging, L while injecting
XMEP1A EFP1 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP1B EFP1 DSEL L1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP1C EFP1 DSELB L1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP2A EFP2 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP2B EFP2 DSEL L2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP2C EFP2 DSELB L2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP3A EFP3 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP3B EFP3 DSEL L3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP3C EFP3 DSELB L3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP4A EFP4 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP4B EFP4 DSEL L4 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP4C EFP4 DSELB L4 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP5A EFP5 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP5B EFP5 DSEL L5 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP5C EFP5 DSELB L5 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP6A EFP6 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP6B EFP6 DSEL L6 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP6C EFP6 DSELB L6 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP7A EFP7 DCHGF VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP7B EFP7 DSEL L7 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEP7C EFP7 DSELB L7 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* even DAC N side: L while charging, VCM while injecting, so one level node serves both sides
XMEN1A EFN1 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN1B EFN1 DCHGF L1 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN1C EFN1 DCHGFB L1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN2A EFN2 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN2B EFN2 DCHGF L2 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN2C EFN2 DCHGFB L2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN3A EFN3 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN3B EFN3 DCHGF L3 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN3C EFN3 DCHGFB L3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN4A EFN4 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN4B EFN4 DCHGF L4 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN4C EFN4 DCHGFB L4 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN5A EFN5 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN5B EFN5 DCHGF L5 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN5C EFN5 DCHGFB L5 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN6A EFN6 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN6B EFN6 DCHGF L6 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN6C EFN6 DCHGFB L6 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN7A EFN7 DSEL VCM VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN7B EFN7 DCHGF L7 VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMEN7C EFN7 DCHGFB L7 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* even DAC near plates
XMEP8 ENP DCHGN VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEP9 ENP DSUMN SP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN8 ENN DCHGN VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMEN9 ENN DSUMN SN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* local DSEL complement for the even DAC gates
XMSI1 DSELB DSEL VDD VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMSI2 DSELB DSEL VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* reset: outputs to VCM, summing nodes to VCMI
XMRI1 RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRI2 RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR1 V2P RST VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR2 V2P RSTB VCM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR3 V2N RST VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR4 V2N RSTB VCM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR5 SP RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMR6 SN RST VCMI VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* wire loads
XWSP SP VSS cparasitic c=5f
XWSN SN VSS cparasitic c=5f
XWOP V2P VSS cparasitic c=10f
XWON V2N VSS cparasitic c=10f
XWAP AFP VSS cparasitic c=3f
XWAN AFN VSS cparasitic c=3f
XWBP BFP VSS cparasitic c=3f
XWBN BFN VSS cparasitic c=3f
XWDP DNP VSS cparasitic c=3f
XWDN DNN VSS cparasitic c=3f
.ends int2
