quotameter datasheet
====================

quotameter is a second-order switched-capacitor delta-sigma modulator on SG13G2 at 1.2 V with
digital virtual oversampling enhancement. Its first flash quantiser (quant1) gives the even code
from the second integrator, and its second flash quantiser (quant2) predicts the odd code from the
first integrator's output minus a DAC term built from the even code. Codes leave on both clock
edges, at twice the clock rate. Both integrators use a fully differential folded-cascode OTA with
switched-capacitor common-mode feedback, the comparators are StrongARM latches on an rppd ladder,
and a self-starting bias cell sets every current.

Pins
----

.. list-table::
   :header-rows: 1

   * - Pin
     - Direction
     - Description
   * - VDD, VSS
     - supply
     - 1.08 to 1.32 V
   * - XP, XN
     - analog in
     - differential input, full scale ±0.4 V differential around VCM
   * - VREFP, VREFN
     - analog in
     - 0.8 V and 0.4 V references, through 50 ohm
   * - VCM
     - analog in
     - 0.6 V common mode, through 50 ohm
   * - CLK
     - digital in
     - 20 MHz (fast) or 2.5 MHz (slow), 50% duty cycle
   * - SPEED
     - digital in
     - 1 selects the fast speed, 0 the slow speed with a quarter of the bias current
   * - PD
     - digital in
     - power-down, active high; must be high until VDD and CLK are valid, because the logic has no
       power-on reset
   * - DOUT[2:0]
     - digital out
     - count of ones of the code (0 to 7, Y = (2 DOUT - 7)/7 of full scale); the even code changes
       after the falling CLK edge and the odd code after the rising edge

Operation
---------

.. list-table::
   :header-rows: 1

   * - Speed
     - SPEED
     - Clock
     - Band
     - Code rate
   * - fast
     - 1
     - 20 MHz
     - 625 kHz
     - 40 MS/s
   * - slow
     - 0
     - 2.5 MHz
     - 78.1 kHz
     - 5 MS/s

Within each clock period every branch leaves its summing node at the rising edge and quant1 decides
on the second integrator. The logic takes the even code at about 1.7 ns, quant2 decides on the
residue from about 3.9 ns, the logic takes the odd code at about 7.9 ns, and every branch injects at
about 8.8 ns. The integrators then settle until the next rising edge. The slow speed keeps the same
absolute delays. The clock edges and the logic's outputs are grouped into eight switching instants
a period, so that a transistor-level simulation stays affordable. These times come from the cost
testbench at the typical corner, on the schematic.

Power-down and wake-up
----------------------

While PD is high the bias cell, the ladder and the OTAs are off, the clock is gated at its
receiver, and the OTA outputs are pulled to VSS, so both integrators sit near a rail. The logic
keeps its integrator reset (RST_INT) low during power-down, because the reset switches would
otherwise tie the pulled-down outputs to VCM.

After PD falls, the bias cell starts within 1 µs (0.17 µs at the slow corner), and RST_INT is
asserted for 8 clock periods (0.4 µs at the fast speed) after a two-period synchroniser. The
integrators are then released from VCM and VCMI. Codes from 2 µs after release (code 80 onwards at
the fast speed) are valid. The logic is clocked by the gated clock, so it holds still in
power-down.

Performance
-----------

The measured figures, each with the run that made it, are in the Results section of the README.
At the typical corner the modulator draws about 1.07 mW at the fast speed and 0.31 mW at the slow
speed (dc testbench, schematic, the run named in the README's Results). The in-band sampled noise
is estimated at 48.6 µV rms at 105 C from .noise runs. The power-down current misses the
specification's 5 µA at the fast corner. The analog part draws 1.88 µA, and the logic's supply stays
on in power-down, so its cells, simulated as the kit's standard cells, leak more than the rest of
that budget. The 1024-code record of a -3 dBFS tone near 625 kHz at the typical corner (schematic,
the same run) reads an SNDR of 64.88 dB, short of the 66 dB of the specification; its spectrum is
below, and the causes found so far are in the design notes, 'Loop read from its record'.

.. image:: sine_spectrum.png
   :alt: Spectrum of the 1024-code sine record at the typical corner, schematic

Limits
------

Keep PD high until VDD and CLK are valid. Feed the references and VCM from sources of 50 ohm or
less. The injection edge is at 9.1 ns at the typical corner, 10.5 ns at the slow corner and 8.6 ns
at the fast corner (clkgen testbench into its 150 fF phase loads, schematic), which leaves the
integrators 39.5 to 41.4 ns to settle at 20 MHz.
