* residue sampler
.subckt residue V1P V1N E1 E2 E3 E4 E5 E6 E7 RSN RSNB RSF RSFB VCM VREFP VREFN RESP RESN VDD VSS

* top-plate track switches
* Sized for 280 fF a side at 1.08 V, where neither device of the gate is far above threshold near 0.5 V.
XTNP RESP RSN V1P VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTPP RESP RSNB V1P VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XTNN RESN RSN V1N VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XTPN RESN RSNB V1N VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* reference rails, sized for 7 units each
* While RSF is high both rails sit at VCM, so every unit inverter holds its bottom plate at VCM whatever E says. When RSF falls the rails go to VREFP and VREFN.
XRHR RAILH RSF VREFP VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRLR RAILL RSFB VREFN VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRHN RAILH RSF VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRHP RAILH RSFB VCM VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u
XRLN RAILL RSF VCM VSS sg13_lv_nmos w=4u l=0.13u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XRLP RAILL RSFB VCM VDD sg13_lv_pmos w=8u l=0.13u ad=2.72p as=2.72p pd=16.68u ps=16.68u

* unit reference inverters, P side at VREFN and N side at VREFP when E(k) is set
* At 1.08 V and 0 C the NMOS of a unit inverter cannot pass VCM, and its bottom plate then follows the top plate while V1 is tracked. A PMOS across each P and N pair, on while RSF is high, ties that plate to its partner, which always sits on a PMOS path to VCM.
XIN1 EB1 E1 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP1 EB1 E1 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN1 BP1 E1 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP1 BP1 E1 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN1 BN1 EB1 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP1 BN1 EB1 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH1 BP1 RSFB BN1 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN2 EB2 E2 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP2 EB2 E2 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN2 BP2 E2 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP2 BP2 E2 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN2 BN2 EB2 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP2 BN2 EB2 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH2 BP2 RSFB BN2 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN3 EB3 E3 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP3 EB3 E3 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN3 BP3 E3 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP3 BP3 E3 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN3 BN3 EB3 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP3 BN3 EB3 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH3 BP3 RSFB BN3 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN4 EB4 E4 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP4 EB4 E4 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN4 BP4 E4 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP4 BP4 E4 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN4 BN4 EB4 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP4 BN4 EB4 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH4 BP4 RSFB BN4 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN5 EB5 E5 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP5 EB5 E5 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN5 BP5 E5 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP5 BP5 E5 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN5 BN5 EB5 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP5 BN5 EB5 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH5 BP5 RSFB BN5 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN6 EB6 E6 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP6 EB6 E6 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN6 BP6 E6 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP6 BP6 E6 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN6 BN6 EB6 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP6 BN6 EB6 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH6 BP6 RSFB BN6 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XIN7 EB7 E7 VSS VSS sg13_lv_nmos w=0.3u l=0.13u ad=0.102p as=0.102p pd=1.28u ps=1.28u
XIP7 EB7 E7 VDD VDD sg13_lv_pmos w=0.6u l=0.13u ad=0.204p as=0.204p pd=1.88u ps=1.88u
XPN7 BP7 E7 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XPP7 BP7 E7 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XNN7 BN7 EB7 RAILL VSS sg13_lv_nmos w=0.5u l=0.13u ad=0.17p as=0.17p pd=1.68u ps=1.68u
XNP7 BN7 EB7 RAILH VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u
XSH7 BP7 RSFB BN7 VDD sg13_lv_pmos w=1u l=0.13u ad=0.34p as=0.34p pd=2.68u ps=2.68u

* DAC units, 20 fF each
XCP1 RESP BP1 cap_cmim w=3.6u l=3.6u
XCN1 RESN BN1 cap_cmim w=3.6u l=3.6u
XCP2 RESP BP2 cap_cmim w=3.6u l=3.6u
XCN2 RESN BN2 cap_cmim w=3.6u l=3.6u
XCP3 RESP BP3 cap_cmim w=3.6u l=3.6u
XCN3 RESN BN3 cap_cmim w=3.6u l=3.6u
XCP4 RESP BP4 cap_cmim w=3.6u l=3.6u
XCN4 RESN BN4 cap_cmim w=3.6u l=3.6u
XCP5 RESP BP5 cap_cmim w=3.6u l=3.6u
XCN5 RESN BN5 cap_cmim w=3.6u l=3.6u
XCP6 RESP BP6 cap_cmim w=3.6u l=3.6u
XCN6 RESN BN6 cap_cmim w=3.6u l=3.6u
XCP7 RESP BP7 cap_cmim w=3.6u l=3.6u
XCN7 RESN BN7 cap_cmim w=3.6u l=3.6u

* ballast to VCM
* Trim this to seven units less the node parasitics (quant2 inputs at reset, switch junctions and wiring). The DAC step then has the same gain as the held V1.
XCPB RESP VCM cap_cmim w=8.25u l=8.25u
XCNB RESN VCM cap_cmim w=8.25u l=8.25u

* wiring
XCWP RESP VSS cparasitic c=6f
XCWN RESN VSS cparasitic c=6f
XCWH RAILH VSS cparasitic c=4f
XCWL RAILL VSS cparasitic c=4f

.ends
