OTA loop gain in the integrating phase

.option method=gear reltol=1e-4
.param vdm=0 idm=0 vcmac=0 icmac=0

* supplies and levels
VDD vdd 0 {vdd}
VCM vcm_s 0 {vcm}
RCM vcm_s vcm 50
VSP speed_s 0 {vdd}
RSP speed_s speed 50
VPD pd_s 0 0
RPD pd_s pd 50
VC1 cm1_s 0 0
RC1 cm1_s cm1 50
VC2 cm2_s 0 {vdd}
RC2 cm2_s cm2 50

* differential output target of the DC servo
VTG tgt 0 0

* bias
XB vdd 0 pd speed ib1 ib2 vcmi bias

* OTA1 with its integrating-phase network
XO1 s1p s1n o1p o1n f1p f1n vcm cm1 cm2 ib1 pd vdd 0 ota
XCF1P s1n f1p cap_cmim w=36.4u l=36.4u
XCF1N s1p f1n cap_cmim w=36.4u l=36.4u
XCI1P s1p vcm cap_cmim w=18.1u l=18.1u
XCI1N s1n vcm cap_cmim w=18.1u l=18.1u
XCD1P s1p vcm cap_cmim w=18.1u l=18.1u
XCD1N s1n vcm cap_cmim w=18.1u l=18.1u
XCL1P o1p 0 cap_cmim w=18.1u l=18.1u
XCL1N o1n 0 cap_cmim w=18.1u l=18.1u
XCW1P o1p 0 cparasitic c=20f
XCW1N o1n 0 cparasitic c=20f
XCW1S s1p 0 cparasitic c=10f
XCW1T s1n 0 cparasitic c=10f

* OTA2 with its integrating-phase network
XO2 s2p s2n o2p o2n f2p f2n vcm cm1 cm2 ib2 pd vdd 0 ota
XCF2P s2n f2p cap_cmim w=8.05u l=8.05u
XCF2N s2p f2n cap_cmim w=8.05u l=8.05u
XCA2P s2p vcm cap_cmim w=16.2u l=16.2u
XCA2N s2n vcm cap_cmim w=16.2u l=16.2u
XCB2P s2p vcm cap_cmim w=5.6u l=5.6u
XCB2N s2n vcm cap_cmim w=5.6u l=5.6u
XCC2P s2p vcm cap_cmim w=8.05u l=8.05u
XCC2N s2n vcm cap_cmim w=8.05u l=8.05u
XCE2P s2p vcm cap_cmim w=5.6u l=5.6u
XCE2N s2n vcm cap_cmim w=5.6u l=5.6u
XCL2P o2p 0 cap_cmim w=12.3u l=12.3u
XCL2N o2n 0 cap_cmim w=12.3u l=12.3u
XCW2P o2p 0 cparasitic c=20f
XCW2N o2n 0 cparasitic c=20f

* Tian probes at the feedback port
VT1P o1p f1p dc 0 ac {vdm+vcmac}
VT1N o1n f1n dc 0 ac {vcmac-vdm}
IT1P 0 o1p dc 0 ac {idm+icmac}
IT1N 0 o1n dc 0 ac {icmac-idm}
VT2P o2p f2p dc 0 ac {vdm+vcmac}
VT2N o2n f2n dc 0 ac {vcmac-vdm}
IT2P 0 o2p dc 0 ac {idm+icmac}
IT2N 0 o2n dc 0 ac {icmac-idm}

* DC anchors, open above a few hertz
* The summing nodes and the CMFB control node hold only charge in the integrating phase, so the
* inductors give them a DC level. The servo sets the differential output to v(tgt), and the control
* node gets the level that the switched capacitors reach in steady state.
E1P a1p 0 vol='v(vcmi) + 5*(v(tgt) - v(o1p) + v(o1n))'
E1N a1n 0 vol='v(vcmi) - 5*(v(tgt) - v(o1p) + v(o1n))'
L1P a1p s1p 1e12
L1N a1n s1n 1e12
E1C a1c 0 vol='v(ib1) + 0.5*(v(f1p) + v(f1n)) - v(vcm)'
L1C a1c xo1.vctrl 1e12
E2P a2p 0 vol='v(vcmi) + 5*(v(tgt) - v(o2p) + v(o2n))'
E2N a2n 0 vol='v(vcmi) - 5*(v(tgt) - v(o2p) + v(o2n))'
L2P a2p s2p 1e12
L2N a2n s2n 1e12
E2C a2c 0 vol='v(ib2) + 0.5*(v(f2p) + v(f2n)) - v(vcm)'
L2C a2c xo2.vctrl 1e12

.control
set num_threads=1
set units=degrees
save v(o1p) v(o1n) v(s1p) v(s1n) v(o2p) v(o2n) v(s2p) v(s2n) i(vt1p) i(vt1n) i(vt2p) i(vt2n) v(vdd) v(xo1.tail) v(xo2.tail) v(xo1.fp) v(xo1.xp) v(xo1.vctrl) v(xo2.fp) v(xo2.xp) v(xo2.vctrl)

* find the operating point and the tail headroom
op
let vsd = v(vdd) - v(xo1.tail)
set ota1_vsd = "$&vsd"
let vsd = v(vdd) - v(xo2.tail)
set ota2_vsd = "$&vsd"
echo info: OTA1 fold $&v(xo1.fp) top drain $&v(xo1.xp) output $&v(o1p) control $&v(xo1.vctrl)
echo info: OTA2 fold $&v(xo2.fp) top drain $&v(xo2.xp) output $&v(o2p) control $&v(xo2.vctrl)

* inject differential voltage
alterparam vdm=1
reset
ac dec 20 1k 10g
let vx1 = (v(o1p) - v(o1n))/2
let ix1 = (i(vt1p) - i(vt1n))/2
let vx2 = (v(o2p) - v(o2n))/2
let ix2 = (i(vt2p) - i(vt2n))/2
let a1db = db((v(o1p) - v(o1n))/(v(s1p) - v(s1n)))
let a2db = db((v(o2p) - v(o2n))/(v(s2p) - v(s2n)))
let x = a1db[0]
set ota1_a0 = "$&x"
let x = a2db[0]
set ota2_a0 = "$&x"
set dmplot = "$curplot"
echo info: gain at zero $ota1_a0 $ota2_a0

* inject differential current
alterparam vdm=0
alterparam idm=1
reset
ac dec 20 1k 10g
let vy1 = (v(o1p) - v(o1n))/2
let iy1 = (i(vt1p) - i(vt1n))/2
let vy2 = (v(o2p) - v(o2n))/2
let iy2 = (i(vt2p) - i(vt2n))/2
let t1 = -1/(1 - 1/(2*({$dmplot}.ix1*vy1 - {$dmplot}.vx1*iy1) + {$dmplot}.vx1 + iy1))
let t2 = -1/(1 - 1/(2*({$dmplot}.ix2*vy2 - {$dmplot}.vx2*iy2) + {$dmplot}.vx2 + iy2))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)
let t2ph = cph(t2)
meas ac fu1 when t1db=0
meas ac ph1 find t1ph at=fu1
meas ac fu2 when t2db=0
meas ac ph2 find t2ph at=fu2
let pm = 180 + ph1
set ota1_pm = "$&pm"
let pm = 180 + ph2
set ota2_pm = "$&pm"
let beta = t1db[0] - {$dmplot}.a1db[0]
let gbw = fu1*10^(-beta/20)/1e6
set ota1_gbw = "$&gbw"
set ota1_beta = "$&beta"
set ota1_fu = "$&fu1"
let beta = t2db[0] - {$dmplot}.a2db[0]
let gbw = fu2*10^(-beta/20)/1e6
set ota2_gbw = "$&gbw"
set ota2_beta = "$&beta"
set ota2_fu = "$&fu2"

* inject common-mode voltage
alterparam idm=0
alterparam vcmac=1
reset
ac dec 20 1k 10g
let vx1 = (v(o1p) + v(o1n))/2
let ix1 = (i(vt1p) + i(vt1n))/2
let vx2 = (v(o2p) + v(o2n))/2
let ix2 = (i(vt2p) + i(vt2n))/2
set cmplot = "$curplot"

* inject common-mode current
alterparam vcmac=0
alterparam icmac=1
reset
ac dec 20 1k 10g
let vy1 = (v(o1p) + v(o1n))/2
let iy1 = (i(vt1p) + i(vt1n))/2
let vy2 = (v(o2p) + v(o2n))/2
let iy2 = (i(vt2p) + i(vt2n))/2
let t1 = -1/(1 - 1/(2*({$cmplot}.ix1*vy1 - {$cmplot}.vx1*iy1) + {$cmplot}.vx1 + iy1))
let t2 = -1/(1 - 1/(2*({$cmplot}.ix2*vy2 - {$cmplot}.vx2*iy2) + {$cmplot}.vx2 + iy2))
let t1db = db(t1)
let t2db = db(t2)
let t1ph = cph(t1)
let t2ph = cph(t2)
meas ac cfu1 when t1db=0
meas ac cph1 find t1ph at=cfu1
meas ac cfu2 when t2db=0
meas ac cph2 find t2ph at=cfu2
let pm = 180 + cph1
set ota1_cpm = "$&pm"
let pm = 180 + cph2
set ota2_cpm = "$&pm"
set ota1_cfu = "$&cfu1"
set ota2_cfu = "$&cfu2"
let x = t1db[0]
set ota1_cdc = "$&x"
let x = t2db[0]
set ota2_cdc = "$&x"

* gain at both ends of the output range
alterparam icmac=0
alterparam vdm=1
reset
foreach end 0.25 -0.25
  alter vtg dc=$end
  ac lin 1 1k 1k
  let x = db((v(o1p) - v(o1n))/(v(s1p) - v(s1n)))
  echo info: ota1 gain at $end is $&x
  if x < $ota1_a0
    set ota1_a0 = "$&x"
  end
  let x = db((v(o2p) - v(o2n))/(v(s2p) - v(s2n)))
  echo info: ota2 gain at $end is $&x
  if x < $ota2_a0
    set ota2_a0 = "$&x"
  end
end

* report
echo ota1_a0_db = $ota1_a0
echo ota1_gbw_mhz = $ota1_gbw
echo ota1_phase_margin_deg = $ota1_pm
echo ota1_cm_phase_margin_deg = $ota1_cpm
echo ota1_tail_vsd_v = $ota1_vsd
echo ota2_a0_db = $ota2_a0
echo ota2_gbw_mhz = $ota2_gbw
echo ota2_phase_margin_deg = $ota2_pm
echo ota2_cm_phase_margin_deg = $ota2_cpm
echo ota2_tail_vsd_v = $ota2_vsd
echo info: feedback factor $ota1_beta $ota2_beta dB, loop unity gain $ota1_fu $ota2_fu, cm $ota1_cfu $ota2_cfu, cm dc gain $ota1_cdc $ota2_cdc
.endc
.end
