# OTA design notes

These are the failures met while sizing the folded-cascode OTA (cells/ota.spice), each with its cause and fix. Loop figures come from benches/ota_ac.sp. Wake-up and power-down figures come from transient runs of the two OTAs in unity-gain integrators with reset switches, which are not kept in the repository.

## Open-loop gain below 60 dB

The plain folded cascode reached 39 to 50 dB (A0 over the plus and minus 0.25 V differential output range) even with 1 to 2 um channels. The sg13_lv devices show an Early voltage of only 1.5 to 3 V at the 0.2 to 0.4 V drain voltages that fit a 1.08 V supply, so the NMOS side of the output stack stayed near 200 kOhm. A one-transistor booster (XMGP, XMGN with PMOS loads) now regulates each NMOS cascode. OTA1 gain is 62 to 64 dB at every corner.

## CMFB stuck at the slow corner

With NMOS-only CMFB switches the outputs stayed near 0.85 V after power-down release at ss, 1.08 V, 0 C. An NMOS with its gate at 1.08 V stops conducting above about 0.55 V there, so the refresh capacitors never reached the outputs. The output-side and VCM-side switches are now transmission gates, with the phase complements made by two local inverters. This raised the OTA from 38 to 46 MOSFETs.

## Slow common-mode convergence after wake-up

When the CMFB drove the whole sink width, the control node carried about 3 pF of gate capacitance against 0.1 pF of switched capacitance. The control node then needed more than 50 clocks to recover from power-down, where it is pulled to VSS. Half of each sink is now biased from the reference diode and only the other half is on the control node, with Cr equal to Cs. The outputs now settle within about 1 us of release at every corner.

## Switching current in power-down

With CM1 and CM2 toggling during power-down, each OTA drew 1.8 uA from VDD, because the refresh capacitor kicked the floating reference diode and turned the bias mirrors on. XMDB now holds IB at VSS in power-down. Each OTA then draws 0.17 uA (tt) and 0.61 uA (fast) with the phases toggling, and 0.36 uA at the fast corner with the phases static, mostly off-state current of the wide PMOS sources. The phases should stay static in power-down.
