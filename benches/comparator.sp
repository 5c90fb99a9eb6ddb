comparator decision delay and trip point

.param thr=28.57m
.param over=10m
.param span=8m

* devices under test, quant1 and quant2 versions on the same inputs
XDUT1 INP INN REFP REFN CLK OUTP1 OUTN1 VDD 0 comparator
XDUT2 INP INN REFP REFN CLK OUTP2 OUTN2 VDD 0 comparator2
CLP1 OUTP1 0 15f
CLN1 OUTN1 0 2f
CLP2 OUTP2 0 15f
CLN2 OUTN2 0 2f

* supply
VDD VDD 0 {vdd}

* clock, rising at 2 ns and every 10 ns after
VCLK CLKS 0 PULSE(0 {vdd} 2n 100p 100p 4.9n 10n)
RCLK CLKS CLK 50

* threshold pair
VRP REFPS 0 {vcm+thr/2}
VRN REFNS 0 {vcm-thr/2}
RRP REFPS REFP 50
RRN REFNS REFN 50

* signal: +10 mV overdrive, -10 mV, +10 mV, then a slow ramp through the threshold
VINP INPS 0 PWL(0 {vcm+(thr+over)/2} 8n {vcm+(thr+over)/2} 8.1n {vcm+(thr-over)/2}
+ 18n {vcm+(thr-over)/2} 18.1n {vcm+(thr+over)/2} 28n {vcm+(thr+over)/2}
+ 30n {vcm+(thr-span)/2} 1630n {vcm+(thr+span)/2})
VINN INNS 0 PWL(0 {vcm-(thr+over)/2} 8n {vcm-(thr+over)/2} 8.1n {vcm-(thr-over)/2}
+ 18n {vcm-(thr-over)/2} 18.1n {vcm-(thr+over)/2} 28n {vcm-(thr+over)/2}
+ 30n {vcm-(thr-span)/2} 1630n {vcm-(thr+span)/2})
RINP INPS INP 50
RINN INNS INN 50

.option method=gear reltol=1e-4
.control
set num_threads=1
save v(vdd) v(clk) v(outp1) v(outn1) v(outp2) v(outn2)
echo "running transient"
tran 20p 1640n
let clkn = v(clk)/v(vdd)
meas tran tclk1 when clkn=0.5 rise=2
meas tran tclk2 when clkn=0.5 rise=3

* check each comparator in turn
foreach unit 1 2
  echo "comparator $unit"
  let outpn = v(outp$unit)/v(vdd)
  let outnn = v(outn$unit)/v(vdd)

  * delay from the 12 ns and 22 ns edges
  meas tran tout1 when outnn=0.5 rise=1 from=12n
  meas tran tout2 when outpn=0.5 rise=1 from=22n
  let delay1 = (tout1 - tclk1)*1e12
  let delay2 = (tout2 - tclk2)*1e12
  let delay = delay1
  if delay2 > delay1
    let delay = delay2
  end
  echo "delay_ps_$unit = $&delay"

  * trip point from the first edge that flips OUTP on the ramp
  meas tran tflip when outpn=0.5 rise=1 from=32n
  let edge = floor((tflip - 2n)/10n)*10n + 2n
  let trip = (28.57m - 8m + 16m*(edge - 30n)/1600n)*1e3
  let offset = trip - 28.57
  echo "trip_mv_$unit = $&trip"
  echo "offset_mv_$unit = $&offset"
end
.endc
.end
