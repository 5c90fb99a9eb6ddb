# Bias cell design notes

These are the failures met while designing the bias cell (cells/bias.spice), each with its cause and fix. Figures come from benches/bias.sp.

## Start-up left on

In the first cut the start-up node (kick) stayed at 0.67 V with the core running, so XMS2 kept injecting current and the OTA1 current was 2.5 times too high. The load XPS was too strong for XMS1 at the core's gate voltage of about 0.3 V. XPS is now 0.3/20 um and XMS1 is 4 um wide, and kick sits below 30 mV at every corner once the core runs.

## Leakage in power-down

At the fast corner the bias cell drew 0.38 uA in power-down, almost all of it through the 16 um core device XM2 with VDD across it. XM3, switched by the inverted power-down signal, now stacks XM2, and the power-down current is 0.07 uA at the fast corner.

## Start-up without the injector

Without XMS2 the core restarts from leakage at tt (0.48 us) and fast (0.14 us), but stays off after power-down release at the slow corner. The planted fault tests/faults/bias_no_startup.patch removes XMS2 to show that the bias bench catches this.
