quotameter DC accuracy and power
.include $ROOT/cells/quotameter.spice

* record: 256 codes from clock 44
.param tclk={speed > 0.5 ? 50n : 400n}
.csparam tstop={(44+128+1)*tclk}
.csparam tstart={44*tclk}
.csparam tmax={tclk/50}

* supply, references and common mode through 50 ohm
VDD vdd 0 {vdd}
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp 50
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn 50
VCM cm_s 0 {vcm}
RCM cm_s vcm 50

* input, clock and controls through 50 ohm, 100 ps edges
VXP xp_s 0 {vcm + 0.2*vin_fs}
RXP xp_s xp 50
VXN xn_s 0 {vcm - 0.2*vin_fs}
RXN xn_s xn 50
VCLK clk_s 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
RCLK clk_s clk 50
VPD pd_s 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
RPD pd_s pd 50
VSPEED speed_s 0 {speed*vdd}
RSPEED speed_s speed 50

XDUT vdd 0 xp xn vrefp vrefn vcm clk speed pd dout0 dout1 dout2 quotameter

.control
set num_threads=1
* Relax the tolerances and shunt every node with 1 TOhm, because the rppd internal nodes went
* singular and the trapezoidal rule stopped with 'timestep too small'.
option method=gear reltol=2e-3 vntol=10u abstol=1n trtol=10 klu rshunt=1e12
save v(dout0) v(dout1) v(dout2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
save v(vdd) v(refp_s) v(refn_s) v(cm_s) i(vdd) i(vrefp) i(vrefn) i(vcm)
tran $&tmax $&tstop
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2)

* mean power delivered by the supply, references, common mode and input over the record
let power = -(v(vdd)*i(vdd) + v(refp_s)*i(vrefp) + v(refn_s)*i(vrefn) + v(cm_s)*i(vcm))
meas tran power_w avg power from=$&tstart to=$&tstop
let power_mw = power_w*1000
echo "transistor_power_mw = $&power_mw"

* peak swing per side over the record
meas tran v1p_max max v(xdut.v1p) from=$&tstart to=$&tstop
meas tran v1p_min min v(xdut.v1p) from=$&tstart to=$&tstop
meas tran v1n_max max v(xdut.v1n) from=$&tstart to=$&tstop
meas tran v1n_min min v(xdut.v1n) from=$&tstart to=$&tstop
meas tran v2p_max max v(xdut.v2p) from=$&tstart to=$&tstop
meas tran v2p_min min v(xdut.v2p) from=$&tstart to=$&tstop
meas tran v2n_max max v(xdut.v2n) from=$&tstart to=$&tstop
meas tran v2n_min min v(xdut.v2n) from=$&tstart to=$&tstop
let v1_swing = max(max(v1p_max - 0.6, 0.6 - v1p_min), max(v1n_max - 0.6, 0.6 - v1n_min))
let v2_swing = max(max(v2p_max - 0.6, 0.6 - v2p_min), max(v2n_max - 0.6, 0.6 - v2n_min))
echo "v1_swing_v = $&v1_swing"
echo "v2_swing_v = $&v2_swing"
.endc
.end
