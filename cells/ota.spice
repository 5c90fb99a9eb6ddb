* Folded-cascode OTA

* OUTP - OUTN = +A (INP - INN)
.subckt ota INP INN OUTP OUTN SENP SENN VCM CM1 CM2
+ IB ; bias current flows into this pin, about 8 uA for OTA1 at the fast speed
+ PD VDD VSS

* bias distribution
XMB IB IB VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; reference diode, also the CMFB reference level and the fixed sink gate
XMBP vbp IB VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; copies IB into the PMOS diode
XPBP vbp vbp VDD VDD sg13_lv_pmos w=8u l=1u ng=2 ad=1.52p as=2.72p pd=8.76u ps=17.36u ; tail and top current reference
XMBPC vbpc IB VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; feeds the PMOS cascode bias
XPBPC vbpc vbpc pm VDD sg13_lv_pmos w=8u l=0.5u ad=2.72p as=2.72p pd=16.68u ps=16.68u ; cascode density
XPBPT pm vbpc VDD VDD sg13_lv_pmos w=1.6u l=1u ad=0.544p as=0.544p pd=3.88u ps=3.88u ; triode, leaves about 0.2 V across the top sources

* input pair and tail
XPT tail vbp VDD VDD sg13_lv_pmos w=192u l=1u ng=48 ad=36.48p as=37.68p pd=210.2u ps=218.8u ; 24x the reference
XP1 fn INP tail tail sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; wide for gm and low Vsg at VCMI
XP2 fp INN tail tail sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; matches XP1

* output branches with boosted NMOS cascodes
XPTP xp vbp VDD VDD sg13_lv_pmos w=96u l=1u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u ; half the tail current
XPTN xn vbp VDD VDD sg13_lv_pmos w=96u l=1u ng=24 ad=18.24p as=19.44p pd=105.1u ps=113.7u ; matches XPTP
XPCP OUTP vbpc xp VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; wide for a low saturation voltage at the top of the swing
XPCN OUTN vbpc xn VDD sg13_lv_pmos w=96u l=0.5u ng=16 ad=18.24p as=20.04p pd=102.1u ps=114.7u ; matches XPCP
XMGP gp fp VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; gain booster, holds the sink drain at its own Vgs
XMGN gn fn VSS VSS sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches XMGP
XPGP gp vbp VDD VDD sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; booster load
XPGN gn vbp VDD VDD sg13_lv_pmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u ; matches XPGP
XMCP OUTP gp fp VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; short, its gain comes from the booster
XMCN OUTN gn fn VSS sg13_lv_nmos w=24u l=0.5u ng=4 ad=4.56p as=6.36p pd=25.52u ps=38.12u ; matches XMCP
XMSP fp IB VSS VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; half of tail/2 plus the top current, on the reference gate
XMSN fn IB VSS VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; matches XMSP
XMFP fp vctrl VSS VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; other half, on the CMFB control node
XMFN fn vctrl VSS VSS sg13_lv_nmos w=48u l=1u ng=12 ad=9.12p as=10.32p pd=52.56u ps=61.16u ; matches XMFP

* switched-capacitor CMFB
* Cr is refreshed between VCM and the reference diode on CM1 and shares charge with Cs on CM2.
* The output-side switches are transmission gates because an NMOS alone stops passing above
* about 0.55 V at the slow corner, and the outputs then stay high after wake-up.
XCSP SENP vctrl cap_cmim w=8u l=8u
XCSN SENN vctrl cap_cmim w=8u l=8u
XCRP rpa rpb cap_cmim w=8u l=8u
XCRN rna rnb cap_cmim w=8u l=8u
XMR1 rpa CM1 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum size, Cr is only 0.1 pF
XMR2 rpb CM1 IB VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; reference side stays near 0.35 V, NMOS alone
XMR3 rpa CM2 SENP VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; minimum size
XMR4 rpb CM2 vctrl VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; control side stays near 0.35 V, NMOS alone
XPR1 rpa cm1b VCM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; passes VCM where the NMOS is weak
XPR3 rpa cm2b SENP VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; passes the upper output range
XMR5 rna CM1 VCM VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XMR1
XMR6 rnb CM1 IB VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XMR2
XMR7 rna CM2 SENN VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XMR3
XMR8 rnb CM2 vctrl VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XMR4
XPR5 rna cm1b VCM VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XPR1
XPR7 rna cm2b SENN VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; matches XPR3
* local phase complements
XPC1 cm1b CM1 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives only two switch gates
XMC1 cm1b CM1 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives only two switch gates
XPC2 cm2b CM2 VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; drives only two switch gates
XMC2 cm2b CM2 VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives only two switch gates

* power-down
XPI pdb PD VDD VDD sg13_lv_pmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives one gate
XMI pdb PD VSS VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u ; drives one gate
XPU vbp pdb VDD VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns off the tail and top sources
XMD vctrl PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns off the CMFB half of the sinks
XMDB IB PD VSS VSS sg13_lv_nmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u ; turns off the fixed half and keeps CMFB kicks off the mirrors
XMOP OUTP PD VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; short, since long NMOS leak more here
XMON OUTN PD VSS VSS sg13_lv_nmos w=2u l=0.13u ad=0.68p as=0.68p pd=4.68u ps=4.68u ; matches XMOP

* wire loads
XCW1 OUTP VSS cparasitic c=3f
XCW2 OUTN VSS cparasitic c=3f
XCW3 tail VSS cparasitic c=2f
XCW4 fp VSS cparasitic c=1f
XCW5 fn VSS cparasitic c=1f
XCW6 vbp VSS cparasitic c=3f
XCW7 vctrl VSS cparasitic c=2f
.ends ota
