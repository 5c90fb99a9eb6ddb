# Whole-modulator simulation cost

The first whole-modulator run at tt took about 20 s of one thread per clock period, so 60 clocks did
not finish in 20 minutes. The circuit has 936 MOSFETs, and each Newton iteration takes about 5.3 ms,
almost all of it in the PSP device evaluation. A fast-speed period needed about 650 accepted time
points and 4.8 iterations a point with reltol 1e-4. The points cluster at the clock edges, at the
9 ns injection and around the falling clock edge, where the residue reconnects to V1 and fourteen
comparators reset.

Taking the logic's unit controls off the DAC (constant sources in their place) halved the time
points, so the DAC and driver switching is the main event source, not the d_cosim bridges. Changing
the bridge delays did not move the count. The KLU solver saved about 10%.

Two changes followed:

- The logic now holds the odd unit pattern on the DAC until STE brings the new even code, so the far
  plates move once while the near plates sit at VCMI instead of twice per period.
- The whole-modulator testbenches were moved to trapezoidal integration with reltol 2e-3,
  vntol 10 uV, abstol 1 nA and KLU. A 200 ns run fell from 34 s to 25 s.

Plain trapezoidal steps then failed with 'timestep too small' in many runs, after singular-matrix
warnings on internal nodes of rppd resistors (the first RC node of the clkgen delay line, a ladder
segment). Damping the rule (xmu 0.3) made it worse: most dc and wake runs stopped within 1.3 us.
A 1 TOhm shunt on every node (rshunt) let a damped-trap sine run pass the point where it had
failed, but only one such run was made. The whole-modulator testbenches therefore use gear steps,
which never stopped in these runs, with reltol 2e-3, vntol 10 uV, abstol 1 nA, KLU and the node
shunts. Gear costs about 1.4 times the trapezoidal rule here.

The cost is about 14 s of one thread per clock, so the 1024-code sine record (557 clocks) needs
more than two hours. It cannot run inside CI beside the dc and wake testbenches. The second
power-down cycle (benches/wake2.sp, 218 clocks) is also run outside CI. Fewer devices in clkgen
(172) and in the fourteen comparators (322) are the next levers.

## Cost testbench on the first cut

`make cost` (benches/cost.sp) pauses the dc run at clocks 8 and 20 and takes ngspice's counters and
the process's own CPU seconds at both pauses. On the first cut at tt and the fast speed it gave 2582
Newton iterations, 504 accepted and 206 rejected time points per clock (gear, reltol 2e-3, KLU,
node shunts), which matches the profile that set the budget.

Two solver levers were tried on that circuit before the clock plan changed:

- `set xtrtol=3` cut the iterations to 1880 per clock (1.37 times), with 315 accepted and 122
  rejected points and 8 to 9 s of CPU per clock.
- reltol 5e-3 on top of it stopped with 'timestep too small' at 0.93 us, so it was dropped.

The testbench also counts the switching instants of the phases, decisions, unit controls and DOUT
(crossings of VDD/2 closer than 0.2 ns taken as one). The first cut had 16 of them a period at
the modulator's ports, before counting the clock generator's internal taps.
