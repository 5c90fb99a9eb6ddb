# Whole-modulator simulation cost

The first whole-modulator run at tt took about 20 s of one thread per clock period, so 60 clocks did
not finish in 20 minutes. The circuit has 940 MOSFETs, and each Newton iteration takes about 5.3 ms,
almost all of it in the PSP device evaluation. A fast-speed period needed about 650 accepted time
points and 4.8 iterations a point with reltol 1e-4. The points cluster at the clock edges, at the
9 ns injection and around the falling clock edge, where the residue reconnects to V1 and fourteen
comparators reset.

Taking the logic's unit controls off the DAC (constant sources in their place) halved the time
points, so the DAC and driver switching is the main event source, not the d_cosim bridges. Changing
the bridge delays did not move the count. The KLU solver saved about 10%.

Two changes were made:

- The logic now holds the odd unit pattern on the DAC until STE brings the new even code, so the far
  plates move once while the near plates sit at VCMI instead of twice per period.
- The whole-modulator testbenches use trapezoidal integration with reltol 2e-3, vntol 10 uV,
  abstol 1 nA and KLU. A 200 ns run fell from 34 s to 25 s.

Plain trapezoidal steps then failed twice with 'timestep too small': the sine record at tt after
45 clocks and the slow-speed dc run at the fast corner after 5.5 clocks, both after singular-matrix
warnings on the first RC node of the clkgen delay line. Without KLU the sine record failed even
earlier (1.9 us). With the rule damped (xmu 0.3) the same sine record ran past the failing point,
so every whole-modulator testbench now uses xmu 0.3.

The cost is still about 10 s of one thread per active clock, so the 1024-code sine record (557
clocks) needs about 95 minutes. It cannot run inside CI beside the dc and wake testbenches, and is
run whole by `make sine-record`. Fewer devices in clkgen (176) and in the fourteen comparators (322)
are the next levers.
