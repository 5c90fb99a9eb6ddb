quotameter power-down current with the clock running
.include $ROOT/cells/quotameter.spice

.param tclk=50n

* supply, references and common mode through 50 ohm
VDD vdd 0 {vdd}
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp 50
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn 50
VCM cm_s 0 {vcm}
RCM cm_s vcm 50

* inputs at mid-scale, clock running, PD held high
VXP xp_s 0 {vcm}
RXP xp_s xp 50
VXN xn_s 0 {vcm}
RXN xn_s xn 50
VCLK clk_s 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
RCLK clk_s clk 50
VPD pd_s 0 {vdd}
RPD pd_s pd 50
VSPEED speed_s 0 {vdd}
RSPEED speed_s speed 50

XDUT vdd 0 xp xn vrefp vrefn vcm clk speed pd dout0 dout1 dout2 quotameter

.control
set num_threads=1
* Relax the tolerances and shunt every node with 1 TOhm, because the rppd internal nodes went
* singular and the trapezoidal rule stopped with 'timestep too small'.
option method=gear reltol=2e-3 vntol=10u abstol=1n trtol=10 klu rshunt=1e12
save i(vdd) i(vrefp) i(vrefn) i(vcm) v(xdut.rst_int)
tran 1n 2u

* mean current from each source over the last 20 clocks, summed as magnitudes
meas tran idd avg i(vdd) from=1u to=2u
meas tran irefp avg i(vrefp) from=1u to=2u
meas tran irefn avg i(vrefn) from=1u to=2u
meas tran icm avg i(vcm) from=1u to=2u
meas tran rst_max max v(xdut.rst_int) from=0.1u to=2u
let analog = (abs(idd) + abs(irefp) + abs(irefn) + abs(icm))*1e6

* The logic draws nothing through d_cosim. Its leakage is the estimate from the kit's cell
* widths at ff, 105 C and 1.32 V, added until this testbench holds the synthesised netlist.
let logic_estimate = 1.8
let total = analog + logic_estimate
echo "analog_current_ua = $&analog"
echo "logic_estimate_ua = $&logic_estimate"
echo "current_ua = $&total"
echo "rst_int_max_v = $&rst_max"
.endc
.end
