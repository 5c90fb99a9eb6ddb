quotameter second power-down cycle
.include $ROOT/cells/quotameter.spice

* power-down until clock 4, converting to clock 44, power-down again to clock 50, then 336 codes at +0.5 FS
.param tclk=50n
.param vin_fs=0.5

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
VPD pd_s 0 PWL(0 {vdd} {4*tclk} {vdd} {4*tclk+100p} 0 {44*tclk} 0 {44*tclk+100p} {vdd}
+ {50*tclk} {vdd} {50*tclk+100p} 0)
RPD pd_s pd 50
VSPEED speed_s 0 {vdd}
RSPEED speed_s speed 50

XDUT vdd 0 xp xn vrefp vrefn vcm clk speed pd dout0 dout1 dout2 quotameter

.control
set num_threads=1
* Relax the tolerances and shunt every node with 1 TOhm, because the rppd internal nodes went
* singular and the trapezoidal rule stopped with 'timestep too small'.
option method=gear reltol=2e-3 vntol=10u abstol=1n trtol=10 klu rshunt=1e12
save v(dout0) v(dout1) v(dout2) v(xdut.v1p) v(xdut.v1n) v(xdut.v2p) v(xdut.v2n)
tran 1n 10.95u
set wr_singlescale
set wr_vecnames
wrdata dout.txt v(dout0) v(dout1) v(dout2)

* integrator states just before the second release, near a rail
meas tran v1p_pd2 find v(xdut.v1p) at=2.495u
meas tran v2p_pd2 find v(xdut.v2p) at=2.495u
echo "v1p_powerdown_v = $&v1p_pd2"
echo "v2p_powerdown_v = $&v2p_pd2"
.endc
.end
