bias start-up after supply ramp and power-down release

.option method=gear reltol=1e-4

* supply ramps over 2 us, power-down pulse from 5 to 7 us
VDD vdd 0 pwl(0 0 0.1u 0 2.1u {vdd})
VDB vdd vddb 0
VPD pd_s 0 pwl(0 0 5u 0 5.0001u {vdd} 7u {vdd} 7.0001u 0)
RPD pd_s pd 50
RSP vdd speed 50

* bias cell
XB vddb 0 pd speed ib1 ib2 vcmi bias

* OTA reference diodes and the mirror gates they drive
VI1 ib1 r1 0
XR1 r1 r1 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XR2 vdd r1 0 0 sg13_lv_nmos w=104u l=1u ng=26 ad=19.76p as=20.96p pd=113.9u ps=122.5u
VI2 ib2 r2 0
XR3 r2 r2 0 0 sg13_lv_nmos w=4u l=1u ad=1.36p as=1.36p pd=8.68u ps=8.68u
XR4 vdd r2 0 0 sg13_lv_nmos w=104u l=1u ng=26 ad=19.76p as=20.96p pd=113.9u ps=122.5u

.control
set num_threads=1
save i(vi1) i(vi2) i(vdb) v(vcmi)
tran 2n 10u 0 2n

* settle values before power-down and at the end
linearize
let t = time
let i1 = i(vi1)
let i2 = i(vi2)
let now1 = i1 * (t ge 4.8u) * (t le 4.9u)
let ref1 = mean(now1) / mean((t ge 4.8u) * (t le 4.9u))
let now2 = i2 * (t ge 4.8u) * (t le 4.9u)
let ref2 = mean(now2) / mean((t ge 4.8u) * (t le 4.9u))
let end1 = i1[length(i1) - 1]
let end2 = i2[length(i2) - 1]

* last excursion beyond 2 % after each event
let out1 = abs(i1 - ref1) gt 0.02 * abs(ref1)
let out2 = abs(i2 - ref2) gt 0.02 * abs(ref2)
let bad = (out1 + out2) gt 0
let ramp = vecmax(t * bad * (t ge 2.1u) * (t lt 5u)) - 2.1u
let release = vecmax(t * bad * (t ge 7u)) - 7u
if ramp < 0
  let ramp = 0
end
if release < 0
  let release = 0
end
let start = release
if ramp > release
  let start = ramp
end

* a core that never started reads as a failure
if abs(ref1) < 1u
  let start = 99u
end
let startus = start * 1e6
echo info: ramp $&ramp release $&release end $&end1 $&end2

* levels and currents while running
let vc = v(vcmi)
let level = mean(vc * (t ge 4.8u) * (t le 4.9u)) / mean((t ge 4.8u) * (t le 4.9u))
let supply = mean(i(vdb) * (t ge 4.8u) * (t le 4.9u)) / mean((t ge 4.8u) * (t le 4.9u))
let powerdown = mean(i(vdb) * (t ge 6.8u) * (t le 6.9u)) / mean((t ge 6.8u) * (t le 6.9u))
let ib1ua = ref1 * 1e6
let ib2ua = ref2 * 1e6
let supplyua = supply * 1e6
let pdua = powerdown * 1e6
echo start_us = $&startus
echo vcmi_v = $&level
echo ib1_ua = $&ib1ua
echo ib2_ua = $&ib2ua
echo supply_ua = $&supplyua
echo pd_ua = $&pdua
.endc
.end
