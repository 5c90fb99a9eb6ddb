# Integrator notes

## Ratio check with a stand-in amplifier

The first integrator was checked alone with phase sources before the OTA existed. With a
high-gain stand-in amplifier (not kept in the repository) it stepped 71.39 mV per clock at
+0.5 FS with a DAC code of 4 ones, against 71.43 mV from the capacitor ratios. A first try gave
12% more because the test's unit controls returned to the even code 1.4 ns before the period end,
while the DAC still injected. That is the hazard that the near-plate rule guards against in the
real clock generator.

## Extra -Ye of the second integrator

The plan's int2 branch "input minus even code" needs seven units per bank, each with an input
switch and two reference switches, about 120 MOSFETs. int2 instead takes X alone on one capacitor
per side and bank, and the extra -Ye on a separate seven-unit even DAC that charges at VCM and
injects at the -Ye levels. The P side charges at VCM and injects at L(k), and the N side charges
at L(k) and injects at VCM, so one reference inverter per unit (L(k) = VREFN when E(k) is high)
serves both sides. This costs about 60 MOSFETs. int2 errors are first-order shaped by int1, so
this DAC takes quant1's thermometer directly, without the DWA pointer.
