Design review
=============

The plan was reviewed before design by reviewers who had no part in it, working from the
requirements and the plan alone. Each finding below was shown with a failing case, and the plan was
changed before any circuit was drawn. A second reading of the plan and the specification added
cases 13 to 16. Cases 17 to 25 come from a review of the first transistor-level cut (its netlists,
waveforms, logic mutations, measurement code and simulation profile). Cases 26 to 34 come from a
review of the cost work, with the stop traced inside an instrumented build of ngspice 45. The last column names the run
or printed figure that now covers each case. A row whose bench is listed in signoff/pending is not
yet covered at every corner.

.. list-table::
   :header-rows: 1
   :widths: 4 34 8 30 24

   * - #
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - The DAC units left the first summing node at 4 ns while the input charge injected at 0.5 ns
       was still settling. They carried away 14% of it, so +0.5 FS read 172 mV instead of 200 mV
       (49 mV wrong at the slow speed).
     - serious
     - Every branch leaves its summing node at the clock rise and every branch injects at 9 ns.
       No capacitor leaves a summing node while an injection settles.
     - dc rows at every corner; ``near_plate_violations`` of the clkgen testbench
   * - 2
     - OTA2 at 40 MHz with feedback factor 0.15 has a 27 ns time constant. The second integrator
       transferred 77 to 84% of its charge and the ideal loop fell from 75 to 66.5 dB.
     - serious
     - OTA2 needs at least 180 MHz at the slow corner into 0.25 pF. The model takes the second
       integrator's own feedback factor.
     - int2_loop rows; model rows (listed in signoff/pending until the model exists)
   * - 3
     - The P1 branch of the second integrator injected part of its charge at 0.5 ns and the rest at
       9 ns, so OTA2 had to swing 0.84 V differential in between.
     - serious
     - All branches of both integrators inject together at 9 ns, so each output moves only by the
       net step of the period.
     - sine_tt; ``v1_swing_v`` and ``v2_swing_v`` printed by the sine and dc testbenches
   * - 4
     - Single P1 and X banks in the second integrator had to inject V1(k) and track V1(k+1) at the
       same time.
     - serious
     - Ping-pong banks A and B for the P1 and X branches, as for the first integrator's input.
       The tracking bank is part of OTA1's load.
     - int1_loop load; sine_tt
   * - 5
     - The first integrator's input and DAC branches injected with the same sign, so +0.5 FS ran V1
       to the rail in five clocks.
     - serious
     - The DAC charges to +Ye and injects -Yo. The branch table gives every level and sign.
     - dc_fast at -0.5, 0 and +0.5 FS
   * - 6
     - DAC near plates charged at VCM pulled the summing nodes to 0.59 V, which starves a PMOS pair
       at the slow corner.
     - serious
     - Every near plate charges at VCMI (about 0.3 V) through NMOS switches. Reset puts the outputs
       at VCM and the summing nodes at VCMI.
     - ``tail_vsd_v`` printed by int1_loop and int2_loop at the slow corner; dc_slow
   * - 7
     - The logic had no PD input and no reset. Pointers stayed unknown, the wake counter never
       re-armed, and 16 clocks ended before the bias had settled.
     - serious
     - PD resets the pointers, DOUT and the wake counter asynchronously and is released
       synchronously. RST_INT holds for a count of clocks after the synchronised release that
       covers the bias start with margin (8 clocks, 0.4 us at the fast speed).
     - logic_reset; logic_bench with two power-down cycles; the wake testbench, which powers up,
       converts, powers down again and takes its rows after the second release
   * - 8
     - The sign-off run did not fit the CI time on two cores.
     - serious
     - At most 900 MOSFETs, dc starts from reset with at most 30 clocks before its first code, sine
       has its minutes set, faults aim at short testbenches, and the cost per clock is recorded.
     - ``make cost`` and the CI wall time and core-minutes in the README. The cost is still about
       1800 Newton iterations per fast clock against 600 (case 17), so the whole CI run does not
       fit a 2-core machine yet; this is listed in signoff/pending
   * - 9
     - The power-down budget left out the logic and the clock receiver, 4.6 uA against 5 uA.
     - serious
     - The clock is gated at the receiver input. The logic leakage stays an estimate until the pd
       testbench holds the synthesised netlist.
     - powerdown_current; the synthesised netlist in the pd testbench is listed in signoff/pending
   * - 10
     - Read in order, the P2 update used the new P1, which overloads the loop.
     - minor
     - Every right-hand side uses the states at the start of the period.
     - the ideal loop test against the published figures
   * - 11
     - A passive residue attenuates P1 - Ye, so unscaled quant2 thresholds cost about 7 dB.
     - minor
     - Top-plate sampling on 14 units a side, and quant2 taps set for the measured attenuation.
     - ``residue_errors`` of the quantiser testbench; sine_tt
   * - 12
     - The odd unit controls could change while the DAC still injected.
     - minor
     - Injection ends at the clock rise, and the odd controls hold until STE rises after that.
     - logic_bench; cosim testbench
   * - 13
     - In power-down the OTAs pull their outputs to VSS while RST_INT would tie the same outputs to
       VCM, drawing about 1.2 mA from VCM.
     - serious
     - RST_INT is low while PD is high and high only for the 8 clocks after the synchronised
       release. The pd and wake testbenches take RST_INT from the logic.
     - powerdown_current; logic_bench
   * - 14
     - A modulator that never wakes gives equal means in both wake windows and passes the wake row.
     - serious
     - The wake testbench converts +0.5 FS and also prints the distance of the settled mean from
       the input. It powers up, converts for about 10 clocks, powers down until both integrators
       sit near a rail, and takes both rows after the second release.
     - the rows wake and wake_settled at every corner, on the second of two power-down cycles
   * - 15
     - The DAC unit controls could rotate before the DAC near plates leave the summing node, which
       ngspice hides behind its bridge delays.
     - serious
     - The controls change only after STE and after STO, each once, and clkgen places both
       strobes after the DAC near plates have opened. The pointers are clocked by the strobes,
       never by CLK.
     - near_plate_violations of the clkgen testbench; cosim testbench. The fast-corner run with
       minimum bridge delays is listed in signoff/pending.
   * - 16
     - With PD low at power-up the logic is never reset.
     - serious
     - PD must be high until VDD and CLK are valid. The port table and the datasheet say so.
     - logic_reset
   * - 17
     - One fast clock cost 14.2 s of one thread (24 switching instants of about 100 Newton
       iterations each, PSP evaluation 85%), so the 1024-code sine record never ran and the
       sign-off run needed about 600 core-minutes.
     - serious
     - Newton iterations (600 per fast clock at tt) and CPU (3 s a clock at every corner) are
       budgeted, with at most 12 instants a period counting data edges, at most 900 MOSFETs, at
       most 30 clocks before the first recorded code, and solver options kept only where the
       256-code mean holds against reltol 1e-4.
     - ``make cost`` at each corner and speed (README); ``make solver-check``; the core-minutes
       that .ci/run prints; ``make sine-record``. After three recorded attempts the cost is about 1800
       iterations per fast clock at the settings that run through, so the budget is listed in
       signoff/pending
   * - 18
     - int1's input transmission gates are 3.0 to 13.6 kOhm between 0.4 and 0.8 V at the slow
       corner. HD3 is -56.4 dBc at 200 kHz, in band, and no row near the band edge sees it.
     - serious
     - Bootstrapped NMOS input switches, no boosted gate more than VDD above either terminal.
     - open: the input_hd3 row is listed in signoff/pending
   * - 19
     - int2's even-DAC switches to VCM are NMOS alone, 2.7 MOhm at 0.6 V at the slow corner, so the
       injected charge depends on E(k-1) and E(k).
     - serious
     - Both halves on every switch that passes VCM.
     - open: listed in signoff/pending
   * - 20
     - quant2's 1 um by 1 um pairs give about 8.5 mV offset sigma against a 22.9 mV step and the
       5 mV budget, and the quantiser testbench at nominal matching cannot see it.
     - serious
     - Pairs sized for under 5 mV with the residue ratio kept, and mismatch rows with five fixed
       seeds.
     - open: listed in signoff/pending
   * - 21
     - The logic was clocked by the ungated pad CLK and its cells leak about 3 uA ungated, so the
       5 uA power-down limit fails either way.
     - serious
     - Logic clocked by the gated clock (Q1CLK), its supply switched off by a header in power-down,
       and the pd testbench simulates it as the kit's standard cells.
     - the gated clock: logic_bench and the cosim testbench; the header and the cell netlist are
       open and listed in signoff/pending
   * - 22
     - The unit controls showed the previous even pattern for one clock-to-output delay when STE
       rose, and the wake counter started from the first synchroniser stage.
     - minor
     - The unit controls are the XOR of two registers, one loaded at STE and one at STO, so each
       bit changes once per strobe. The wake counter is enabled by the synchronised release.
     - logic_bench, whose second pass runs the synthesised gates with a 0.1 ns clock-to-output
       delay on every flip-flop and watches each bit of U
   * - 23
     - The logic testbench never reached the top clip (even count plus the ones of O at 12 or
       more), so a design without the clip passed.
     - minor
     - Directed top-clip and bottom-clip codes.
     - logic_bench (a copy without the clip reports 310 failures); cosim testbench
   * - 24
     - A non-coherent tone read 25 dB where 75 dB is right, without an error. A NaN column read as
       logic 0. No test imported the post-processing, the ideal loop had no DC test, and a 10%
       gain error of Q2 passed the loop test.
     - minor
     - A tone that leaks more than -40 dB two bins away from its bin fails with a clear error, and
       so does a non-finite value in a record. The loop's codes are compared with the equations
       written out again.
     - pytest: test_spectrum, test_records, test_post, test_loop
   * - 25
     - At tt quant1's reset at the falling edge kicks V2 by about 35 mV differential and 150 mV
       common mode, and V2 is still about 5 mV off when quant1 strobes again. The CMFB leaves V1
       and V2 about 45 mV above VCM.
     - minor
     - Print the disturbance left at the strobe, and mend it where it costs margin.
     - open: listed in signoff/pending
   * - 26
     - Whole-modulator runs stopped with 'timestep too small, cause unrecorded' where a long step
       jumped into a fast edge. The step's Newton iteration diverged to NaN, and ngspice 45 starts
       every retry from that iterate for the kit's OSDI devices, so each retry failed down to the
       minimum step. An earlier reading blamed d_cosim's step truncation, which a trace of the
       failing steps does not show. A 0.4 ns step limit made the stops rarer and still stopped the
       wake run at tt.
     - serious
     - Any Newton failure is treated as fatal. A step window (benches/pads.inc) holds the steps at
       0.11 to 0.17 ns from more than tmax before each clock edge to 15 ns after the rise and 3 ns
       after the fall, and for 0.2 us after each PD edge, and lets them grow to a fiftieth of the
       period elsewhere. The design notes, 'Solver stops', keep the table of settings by clocks run
       per stop.
     - the count of stopped runs over the whole CI set, in the README
   * - 27
     - wake and wake_settled at every corner, and dc_slow and power_slow at tt, were listed as
       pending only because their runs stopped, so a miss would not have failed CI.
     - serious
     - The runs finish, and the rows are off the pending list.
     - wake, wake_settled, dc_slow and power_slow in CI
   * - 28
     - At the slow corner dc_fast at +-0.5 FS reads 1.8 to 2.2 mV and dc_slow 4.0 to 4.5 mV, a gain
       error of 1.1 to 2.2% that tt and fast do not show, and the step control alone moves the
       means by a code.
     - serious
     - Find the charge that goes missing per period at the slow corner and mend it at its cause.
     - open: dc_fast and dc_slow at the slow corner are listed in signoff/pending
   * - 29
     - With PD high the operating point left each of quant1's NAND SR latches at its metastable
       point, 139 uA from VDD at tt until the transient happened to resolve them.
     - minor
     - PD pulls each latch's QP node low, a state that the latch itself holds, so E1 to E7 rest low
       in power-down.
     - ``op_current_ua`` of the pd testbench, the current at its operating point
   * - 30
     - ``make test`` failed on a fresh machine, because only .ci/run installed pytest.
     - minor
     - ``make test`` installs the packages in requirements.txt first.
     - .ci/run on a fresh clone with an empty HOME
   * - 31
     - A screen of 60 clocks a run would have missed most recorded stops (clocks 28, 69, 133, 134,
       162 and 381), and one clean set of about 3000 clocks only bounds the stop rate near 1e-3 a
       clock.
     - serious
     - Step settings are judged on whole runs and ranked by clocks run per stop, and the deciding
       set is run again after each circuit change.
     - the stop count of each CI run in the README; the table in the design notes, 'Solver stops'
   * - 32
     - Windows placed around clock edges alone left PD's edges and the bias start after release
       outside them, and at the slow corner STO and the injection (about 12 and 13.6 ns) fell past
       an 11 ns window. A 0.5 ns lead-in under a 1 ns tmax let one step jump the whole lead-in.
     - serious
     - The window runs to 15 ns after the rise, covers 0.2 us after each PD edge, and every
       lead-in is tmax plus 1.5 ns.
     - wake and dc runs at the slow corner, both speeds
   * - 33
     - The solver check compared one 256-code mean at tt within 0.45 mV, one code, while the step
       control alone moved slow-corner means by one or two codes.
     - serious
     - ``make solver-check`` compares the dc means at the slow corner (-0.5, 0 and +0.5 FS) and
       the wake means with the same testbenches at reltol 1e-4, at most one code apart.
     - ``make solver-check``, recorded in the design notes, 'Solver stops'
   * - 34
     - A 1 GHz window made the fast clock dearer than the global limit (2132 Newton iterations
       against 1766), so the sine record would leave CI little room.
     - serious
     - open: with the sine record in the sign-off, CI on 11a7518 took 7330 s on 8 cores, over its
       120 minutes, because the record (about 75 minutes of one thread) shares a core with the dc
       runs that start before it. A cheaper window was not found (design notes, 'Solver stops'),
       so the record runs by ``make sine-record`` outside CI until the cost per clock falls.
     - CI's wall time in the README; the sine_tt and simulation_cost rows of signoff/pending
   * - 35
     - Simulated as the kit's standard cells, the logic leaks more than the pd testbench's 1.8 uA
       estimate, so powerdown_current misses 5 uA at the fast corner.
     - serious
     - open: the logic's supply header is not built.
     - pd_logic_netlist, pd_logic_header in signoff/pending
