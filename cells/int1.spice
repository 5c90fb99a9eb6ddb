* first integrator
.subckt int1 XP XN VREFP VREFN VCM VCMI
+ TRKN_A TRKF_A TRKF_AB SUMN_A SUMF_A SUMF_AB
+ TRKN_B TRKF_B TRKF_BB SUMN_B SUMF_B SUMF_BB
+ DCHGN DSUMN CM1 CM2 RST
+ UP1 UP2 UP3 UP4 UP5 UP6 UP7 UN1 UN2 UN3 UN4 UN5 UN6 UN7
+ IB PD V1P V1N FBP FBN VDD VSS

* OTA1, CMFB sense on the feedback port so a testbench can break both loops there
XOTA SP SN V1P V1N FBP FBN VCM CM1 CM2 IB PD VDD VSS ota

* feedback Cf1 = 28 Cu1 per side
XCFP1 SP FBN cap_cmim w=6.85u l=6.85u
XCFP2 SP FBN cap_cmim w=6.85u l=6.85u
XCFP3 SP FBN cap_cmim w=6.85u l=6.85u
XCFP4 SP FBN cap_cmim w=6.85u l=6.85u
XCFP5 SP FBN cap_cmim w=6.85u l=6.85u
XCFP6 SP FBN cap_cmim w=6.85u l=6.85u
XCFP7 SP FBN cap_cmim w=6.85u l=6.85u
XCFP8 SP FBN cap_cmim w=6.85u l=6.85u
XCFP9 SP FBN cap_cmim w=6.85u l=6.85u
XCFP10 SP FBN cap_cmim w=6.85u l=6.85u
XCFP11 SP FBN cap_cmim w=6.85u l=6.85u
XCFP12 SP FBN cap_cmim w=6.85u l=6.85u
XCFP13 SP FBN cap_cmim w=6.85u l=6.85u
XCFP14 SP FBN cap_cmim w=6.85u l=6.85u
XCFP15 SP FBN cap_cmim w=6.85u l=6.85u
XCFP16 SP FBN cap_cmim w=6.85u l=6.85u
XCFP17 SP FBN cap_cmim w=6.85u l=6.85u
XCFP18 SP FBN cap_cmim w=6.85u l=6.85u
XCFP19 SP FBN cap_cmim w=6.85u l=6.85u
XCFP20 SP FBN cap_cmim w=6.85u l=6.85u
XCFP21 SP FBN cap_cmim w=6.85u l=6.85u
XCFP22 SP FBN cap_cmim w=6.85u l=6.85u
XCFP23 SP FBN cap_cmim w=6.85u l=6.85u
XCFP24 SP FBN cap_cmim w=6.85u l=6.85u
XCFP25 SP FBN cap_cmim w=6.85u l=6.85u
XCFP26 SP FBN cap_cmim w=6.85u l=6.85u
XCFP27 SP FBN cap_cmim w=6.85u l=6.85u
XCFP28 SP FBN cap_cmim w=6.85u l=6.85u
XCFN1 SN FBP cap_cmim w=6.85u l=6.85u
XCFN2 SN FBP cap_cmim w=6.85u l=6.85u
XCFN3 SN FBP cap_cmim w=6.85u l=6.85u
XCFN4 SN FBP cap_cmim w=6.85u l=6.85u
XCFN5 SN FBP cap_cmim w=6.85u l=6.85u
XCFN6 SN FBP cap_cmim w=6.85u l=6.85u
XCFN7 SN FBP cap_cmim w=6.85u l=6.85u
XCFN8 SN FBP cap_cmim w=6.85u l=6.85u
XCFN9 SN FBP cap_cmim w=6.85u l=6.85u
XCFN10 SN FBP cap_cmim w=6.85u l=6.85u
XCFN11 SN FBP cap_cmim w=6.85u l=6.85u
XCFN12 SN FBP cap_cmim w=6.85u l=6.85u
XCFN13 SN FBP cap_cmim w=6.85u l=6.85u
XCFN14 SN FBP cap_cmim w=6.85u l=6.85u
XCFN15 SN FBP cap_cmim w=6.85u l=6.85u
XCFN16 SN FBP cap_cmim w=6.85u l=6.85u
XCFN17 SN FBP cap_cmim w=6.85u l=6.85u
XCFN18 SN FBP cap_cmim w=6.85u l=6.85u
XCFN19 SN FBP cap_cmim w=6.85u l=6.85u
XCFN20 SN FBP cap_cmim w=6.85u l=6.85u
XCFN21 SN FBP cap_cmim w=6.85u l=6.85u
XCFN22 SN FBP cap_cmim w=6.85u l=6.85u
XCFN23 SN FBP cap_cmim w=6.85u l=6.85u
XCFN24 SN FBP cap_cmim w=6.85u l=6.85u
XCFN25 SN FBP cap_cmim w=6.85u l=6.85u
XCFN26 SN FBP cap_cmim w=6.85u l=6.85u
XCFN27 SN FBP cap_cmim w=6.85u l=6.85u
XCFN28 SN FBP cap_cmim w=6.85u l=6.85u

* input bank A, 7 Cu1 per side
XCAP1 ANP AFP cap_cmim w=6.85u l=6.85u
XCAP2 ANP AFP cap_cmim w=6.85u l=6.85u
XCAP3 ANP AFP cap_cmim w=6.85u l=6.85u
XCAP4 ANP AFP cap_cmim w=6.85u l=6.85u
XCAP5 ANP AFP cap_cmim w=6.85u l=6.85u
XCAP6 ANP AFP cap_cmim w=6.85u l=6.85u
XCAP7 ANP AFP cap_cmim w=6.85u l=6.85u
XCAN1 ANN AFN cap_cmim w=6.85u l=6.85u
XCAN2 ANN AFN cap_cmim w=6.85u l=6.85u
XCAN3 ANN AFN cap_cmim w=6.85u l=6.85u
XCAN4 ANN AFN cap_cmim w=6.85u l=6.85u
XCAN5 ANN AFN cap_cmim w=6.85u l=6.85u
XCAN6 ANN AFN cap_cmim w=6.85u l=6.85u
XCAN7 ANN AFN cap_cmim w=6.85u l=6.85u

* input bank B
XCBP1 BNP BFP cap_cmim w=6.85u l=6.85u
XCBP2 BNP BFP cap_cmim w=6.85u l=6.85u
XCBP3 BNP BFP cap_cmim w=6.85u l=6.85u
XCBP4 BNP BFP cap_cmim w=6.85u l=6.85u
XCBP5 BNP BFP cap_cmim w=6.85u l=6.85u
XCBP6 BNP BFP cap_cmim w=6.85u l=6.85u
XCBP7 BNP BFP cap_cmim w=6.85u l=6.85u
XCBN1 BNN BFN cap_cmim w=6.85u l=6.85u
XCBN2 BNN BFN cap_cmim w=6.85u l=6.85u
XCBN3 BNN BFN cap_cmim w=6.85u l=6.85u
XCBN4 BNN BFN cap_cmim w=6.85u l=6.85u
XCBN5 BNN BFN cap_cmim w=6.85u l=6.85u
XCBN6 BNN BFN cap_cmim w=6.85u l=6.85u
XCBN7 BNN BFN cap_cmim w=6.85u l=6.85u

* DAC units, one Cu1 per side each
XCDP1 DNP DFP1 cap_cmim w=6.85u l=6.85u
XCDP2 DNP DFP2 cap_cmim w=6.85u l=6.85u
XCDP3 DNP DFP3 cap_cmim w=6.85u l=6.85u
XCDP4 DNP DFP4 cap_cmim w=6.85u l=6.85u
XCDP5 DNP DFP5 cap_cmim w=6.85u l=6.85u
XCDP6 DNP DFP6 cap_cmim w=6.85u l=6.85u
XCDP7 DNP DFP7 cap_cmim w=6.85u l=6.85u
XCDN1 DNN DFN1 cap_cmim w=6.85u l=6.85u
XCDN2 DNN DFN2 cap_cmim w=6.85u l=6.85u
XCDN3 DNN DFN3 cap_cmim w=6.85u l=6.85u
XCDN4 DNN DFN4 cap_cmim w=6.85u l=6.85u
XCDN5 DNN DFN5 cap_cmim w=6.85u l=6.85u
XCDN6 DNN DFN6 cap_cmim w=6.85u l=6.85u
XCDN7 DNN DFN7 cap_cmim w=6.85u l=6.85u

* bank A far plates: track -X, inject +X
* These transmission gates are 3 to 14 kOhm between 0.4 and 0.7 V at ss, 1.08 V, 0 C, so the tracked
* charge carries their nonlinearity.
XMAP1 AFP TRKF_A XN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP2 AFP TRKF_AB XN VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAP3 AFP SUMF_A XP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP4 AFP SUMF_AB XP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAN1 AFN TRKF_A XP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN2 AFN TRKF_AB XP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAN3 AFN SUMF_A XN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN4 AFN SUMF_AB XN VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bank A near plates, NMOS alone at VCMI
XMAP5 ANP TRKN_A VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAP6 ANP SUMN_A SP VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMAN5 ANN TRKN_A VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMAN6 ANN SUMN_A SN VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bank B far plates
XMBP1 BFP TRKF_B XN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP2 BFP TRKF_BB XN VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBP3 BFP SUMF_B XP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP4 BFP SUMF_BB XP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBN1 BFN TRKF_B XP VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN2 BFN TRKF_BB XP VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBN3 BFN SUMF_B XN VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN4 BFN SUMF_BB XN VDD sg13_lv_pmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* bank B near plates
XMBP5 BNP TRKN_B VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBP6 BNP SUMN_B SP VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMBN5 BNN TRKN_B VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMBN6 BNN SUMN_B SN VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* DAC far plates: reference inverters, P side at VREFP when U is high
XMDP1P DFP1 UN1 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP1N DFP1 UN1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP2P DFP2 UN2 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP2N DFP2 UN2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP3P DFP3 UN3 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP3N DFP3 UN3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP4P DFP4 UN4 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP4N DFP4 UN4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP5P DFP5 UN5 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP5N DFP5 UN5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP6P DFP6 UN6 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP6N DFP6 UN6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDP7P DFP7 UN7 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP7N DFP7 UN7 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN1P DFN1 UP1 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN1N DFN1 UP1 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN2P DFN2 UP2 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN2N DFN2 UP2 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN3P DFN3 UP3 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN3N DFN3 UP3 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN4P DFN4 UP4 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN4N DFN4 UP4 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN5P DFN5 UP5 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN5N DFN5 UP5 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN6P DFN6 UP6 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN6N DFN6 UP6 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMDN7P DFN7 UP7 VREFP VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN7N DFN7 UP7 VREFN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DAC near plates
XMDP8 DNP DCHGN VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDP9 DNP DSUMN SP VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XMDN8 DNN DCHGN VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMDN9 DNN DSUMN SN VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u

* reset: outputs to VCM, summing nodes to VCMI
XMRI1 RSTB RST VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XMRI2 RSTB RST VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XMR1 V1P RST VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR2 V1P RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR3 V1N RST VCM VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR4 V1N RSTB VCM VDD sg13_lv_pmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR5 SP RST VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u
XMR6 SN RST VCMI VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u

* wire loads
XWSP SP VSS cparasitic c=8f
XWSN SN VSS cparasitic c=8f
XWOP V1P VSS cparasitic c=15f
XWON V1N VSS cparasitic c=15f
XWAP AFP VSS cparasitic c=5f
XWAN AFN VSS cparasitic c=5f
XWBP BFP VSS cparasitic c=5f
XWBN BFN VSS cparasitic c=5f
XWDP DNP VSS cparasitic c=5f
XWDN DNN VSS cparasitic c=5f
.ends int1
