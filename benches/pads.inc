* quotameter with its pads
.include $ROOT/cells/quotameter.spice

.param tclk={speed > 0.5 ? 50n : 400n}

* supply, references and common mode through 50 ohm
VDD vdd 0 {vdd}
VREFP refp_s 0 {vrefp}
RREFP refp_s vrefp 50
VREFN refn_s 0 {vrefn}
RREFN refn_s vrefn 50
VCM cm_s 0 {vcm}
RCM cm_s vcm 50

* clock and speed through 50 ohm, 100 ps edges
VCLK clk_s 0 PULSE(0 {vdd} 0 100p 100p {tclk/2-100p} {tclk})
RCLK clk_s clk 50
VSPEED speed_s 0 {speed*vdd}
RSPEED speed_s speed 50

* input and power-down sources xp_s, xn_s and pd_s come from each testbench
RXP xp_s xp 50
RXN xn_s xn 50
RPD pd_s pd 50

XDUT vdd 0 xp xn vrefp vrefn vcm clk speed pd dout0 dout1 dout2 quotameter

* solver
* Gear steps and a 1 TOhm shunt on every node, because the rppd internal nodes went singular and
* the trapezoidal rule stopped with 'timestep too small'. The truncation tolerance stays at the
* xtrtol=1 that ngspice sets for XSPICE devices, because xtrtol=3 stopped a third of the dc runs
* with 'timestep too small' where the logic takes a strobe. make solver-check compares these
* options with reltol 1e-4.
.options method=gear reltol=2e-3 vntol=10u abstol=1n klu rshunt=1e12

* time step limit
* With steps up to a fiftieth of the period, runs stopped with 'timestep too small' (cause
* unrecorded, about 1e-21 s) 7.3 to 8.3 ns into a period, near STO. They ran through with the step
* limited to about the d_cosim delay (0.3, 0.4 and 0.45 ns were tried), and with STO kept from
* the logic. d_cosim cannot abandon a time step and cuts short any step that ends more than its
* delay after a logic input; a limit at the delay should spare it that, though two runs still
* stop (design notes, 'Solver stops at STO'). Change it together with the d_cosim delay of the
* top level.
.csparam tmax=0.4n
