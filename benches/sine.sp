quotameter sine record at the fast speed
.include $ROOT/cells/quotameter.spice

* record: 1024 codes from clock 44, tone in bin 13 of the record
.param tclk=50n
.param ftone={13/(512*tclk)}
.param amp={0.2*10**(-3/20)}
.param tstop={(44+512+1)*tclk}

* supply, references and common mode through 50 ohm
VDD vdd 0 {vdd}
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp 50
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn 50
VCM cm_s 0 {vcm}
RCM cm_s vcm 50

* input, clock and controls through 50 ohm, 100 ps edges
VXP xp_s 0 SIN({vcm} {amp} {ftone})
RXP xp_s xp 50
VXN xn_s 0 SIN({vcm} {-amp} {ftone})
RXN xn_s xn 50
VCLK clk_s 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
RCLK clk_s clk 50
VPD pd_s 0 PWL(0 {vdd} 100n {vdd} 100.1n 0)
RPD pd_s pd 50
VSPEED speed_s 0 {vdd}
RSPEED speed_s speed 50

XDUT vdd 0 xp xn vrefp vrefn vcm clk speed pd dout0 dout1 dout2 quotameter

.control
set num_threads=1
* Relax the tolerances and shunt every node with 1 TOhm, because the rppd internal nodes went
* singular and the trapezoidal rule stopped with 'timestep too small'.
option method=gear reltol=2e-3 vntol=10u abstol=1n trtol=10 klu rshunt=1e12
save v(dout0) v(dout1) v(dout2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n) v(vcm)
tran 1n 27.85u
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2)

* peak swing per side over the record
meas tran v1p_max max v(xdut.v1p) from=2.2u to=27.8u
meas tran v1p_min min v(xdut.v1p) from=2.2u to=27.8u
meas tran v1n_max max v(xdut.v1n) from=2.2u to=27.8u
meas tran v1n_min min v(xdut.v1n) from=2.2u to=27.8u
meas tran v2p_max max v(xdut.v2p) from=2.2u to=27.8u
meas tran v2p_min min v(xdut.v2p) from=2.2u to=27.8u
meas tran v2n_max max v(xdut.v2n) from=2.2u to=27.8u
meas tran v2n_min min v(xdut.v2n) from=2.2u to=27.8u
let v1_swing = max(max(v1p_max - 0.6, 0.6 - v1p_min), max(v1n_max - 0.6, 0.6 - v1n_min))
let v2_swing = max(max(v2p_max - 0.6, 0.6 - v2p_min), max(v2n_max - 0.6, 0.6 - v2n_min))
echo "v1_swing_v = $&v1_swing"
echo "v2_swing_v = $&v2_swing"
.endc
.end
