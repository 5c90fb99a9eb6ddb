dvoe_logic through d_cosim between clkgen and drivers

* Drive the supply and pads
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLKSRC 0 PULSE(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK CLKSRC CLK 50
VPD PDSRC 0 PWL(0 {vdd} 130n {vdd} 130.1n 0)
RPD PDSRC PD 50

* Drive comparator decisions, one code per period after release
* Even counts 3 5 0 7 2 6 4 1 and odd comparator counts 4 7 1 6 7 2 5 0, then zero. E lands 0.6 ns
* and O 4.6 ns after the clock edge, as quant1 and quant2 decide. Periods 1 and 3 reach the top
* clip of the odd code, periods 2 and 7 the bottom clip.
VE1 ESRC1 0 PWL(0 0 200.55n 0 200.65n {vdd} 300.55n {vdd} 300.65n 0 350.55n 0 350.65n {vdd} 600.55n {vdd} 600.65n 0)
RE1 ESRC1 E1 50
VE2 ESRC2 0 PWL(0 0 200.55n 0 200.65n {vdd} 300.55n {vdd} 300.65n 0 350.55n 0 350.65n {vdd} 550.55n {vdd} 550.65n 0)
RE2 ESRC2 E2 50
VE3 ESRC3 0 PWL(0 0 200.55n 0 200.65n {vdd} 300.55n {vdd} 300.65n 0 350.55n 0 350.65n {vdd} 400.55n {vdd} 400.65n 0 450.55n 0 450.65n {vdd} 550.55n {vdd} 550.65n 0)
RE3 ESRC3 E3 50
VE4 ESRC4 0 PWL(0 0 250.55n 0 250.65n {vdd} 300.55n {vdd} 300.65n 0 350.55n 0 350.65n {vdd} 400.55n {vdd} 400.65n 0 450.55n 0 450.65n {vdd} 550.55n {vdd} 550.65n 0)
RE4 ESRC4 E4 50
VE5 ESRC5 0 PWL(0 0 250.55n 0 250.65n {vdd} 300.55n {vdd} 300.65n 0 350.55n 0 350.65n {vdd} 400.55n {vdd} 400.65n 0 450.55n 0 450.65n {vdd} 500.55n {vdd} 500.65n 0)
RE5 ESRC5 E5 50
VE6 ESRC6 0 PWL(0 0 350.55n 0 350.65n {vdd} 400.55n {vdd} 400.65n 0 450.55n 0 450.65n {vdd} 500.55n {vdd} 500.65n 0)
RE6 ESRC6 E6 50
VE7 ESRC7 0 PWL(0 0 350.55n 0 350.65n {vdd} 400.55n {vdd} 400.65n 0)
RE7 ESRC7 E7 50
VO1 OSRC1 0 PWL(0 0 204.55n 0 204.65n {vdd} 554.55n {vdd} 554.65n 0)
RO1 OSRC1 O1 50
VO2 OSRC2 0 PWL(0 0 204.55n 0 204.65n {vdd} 304.55n {vdd} 304.65n 0 354.55n 0 354.65n {vdd} 554.55n {vdd} 554.65n 0)
RO2 OSRC2 O2 50
VO3 OSRC3 0 PWL(0 0 204.55n 0 204.65n {vdd} 304.55n {vdd} 304.65n 0 354.55n 0 354.65n {vdd} 454.55n {vdd} 454.65n 0 504.55n 0 504.65n {vdd} 554.55n {vdd} 554.65n 0)
RO3 OSRC3 O3 50
VO4 OSRC4 0 PWL(0 0 204.55n 0 204.65n {vdd} 304.55n {vdd} 304.65n 0 354.55n 0 354.65n {vdd} 454.55n {vdd} 454.65n 0 504.55n 0 504.65n {vdd} 554.55n {vdd} 554.65n 0)
RO4 OSRC4 O4 50
VO5 OSRC5 0 PWL(0 0 254.55n 0 254.65n {vdd} 304.55n {vdd} 304.65n 0 354.55n 0 354.65n {vdd} 454.55n {vdd} 454.65n 0 504.55n 0 504.65n {vdd} 554.55n {vdd} 554.65n 0)
RO5 OSRC5 O5 50
VO6 OSRC6 0 PWL(0 0 254.55n 0 254.65n {vdd} 304.55n {vdd} 304.65n 0 354.55n 0 354.65n {vdd} 454.55n {vdd} 454.65n 0)
RO6 OSRC6 O6 50
VO7 OSRC7 0 PWL(0 0 254.55n 0 254.65n {vdd} 304.55n {vdd} 304.65n 0 404.55n 0 404.65n {vdd} 454.55n {vdd} 454.65n 0)
RO7 OSRC7 O7 50

XCG CLK PD VDD VSS Q1CLK RSN RSNB RSF RSFB BSEL TRKN_A TRKN_B TRKF_A TRKF_AB TRKF_B TRKF_BB
+ STE Q2CLK STO DCHGN DCHGF DCHGFB SUMN_A SUMN_B DSUMN SUMF_A SUMF_AB SUMF_B SUMF_BB DSEL clkgen

* Load the phases with switch gates
CQ1 Q1CLK 0 150f
CRSN RSN 0 150f
CRSNB RSNB 0 150f
CRSF RSF 0 150f
CRSFB RSFB 0 150f
CBSEL BSEL 0 10f
CTNA TRKN_A 0 150f
CTNB TRKN_B 0 150f
CTFA TRKF_A 0 150f
CTFAB TRKF_AB 0 150f
CTFB TRKF_B 0 150f
CTFBB TRKF_BB 0 150f
CQ2 Q2CLK 0 150f
CDCN DCHGN 0 150f
CDCF DCHGF 0 150f
CDCFB DCHGFB 0 150f
CSNA SUMN_A 0 150f
CSNB SUMN_B 0 150f
CDSN DSUMN 0 150f
CSFA SUMF_A 0 150f
CSFAB SUMF_AB 0 150f
CSFB SUMF_B 0 150f
CSFBB SUMF_BB 0 150f
CDSEL DSEL 0 150f

* Bridge to the logic
* A strobe's 50% crossing reaches a logic output's 50% crossing in 0.55 ns: 0.1 ns in the input
* bridge, 0.4 ns in d_cosim and half of the 100 ps output ramp. The split is an estimate until the
* flow reports the logic timing.
.model to_logic adc_bridge in_low={0.5*vdd} in_high={0.5*vdd} rise_delay=0.1n fall_delay=0.1n
.model from_logic dac_bridge out_low=0 out_high={vdd} out_undef={0.5*vdd} t_rise=100p t_fall=100p
.model logic_model d_cosim simulation="ivlng" sim_args=["$ROOT/build/dvoe_cosim.vvp"] delay=0.4n
AIN [Q1CLK PD STE STO E1 E2 E3 E4 E5 E6 E7 O1 O2 O3 O4 O5 O6 O7]
+ [d_clk d_pd d_ste d_sto d_e1 d_e2 d_e3 d_e4 d_e5 d_e6 d_e7 d_o1 d_o2 d_o3 d_o4 d_o5 d_o6 d_o7] to_logic

* The first node of each vector is its most significant bit.
ALOGIC [d_o7 d_o6 d_o5 d_o4 d_o3 d_o2 d_o1 d_e7 d_e6 d_e5 d_e4 d_e3 d_e2 d_e1 d_sto d_ste d_pd d_clk]
+ [d_rst d_dout2 d_dout1 d_dout0 d_u7 d_u6 d_u5 d_u4 d_u3 d_u2 d_u1] logic_model
AOUT [d_u1 d_u2 d_u3 d_u4 d_u5 d_u6 d_u7 d_dout0 d_dout1 d_dout2 d_rst]
+ [U1 U2 U3 U4 U5 U6 U7 DOUT0 DOUT1 DOUT2 RST_INT] from_logic

XDRV U1 U2 U3 U4 U5 U6 U7 UP1 UP2 UP3 UP4 UP5 UP6 UP7 UN1 UN2 UN3 UN4 UN5 UN6 UN7 VDD VSS drivers

* Load the drivers with DAC switch gates
CUP1 UP1 0 60f
CUP2 UP2 0 60f
CUP3 UP3 0 60f
CUP4 UP4 0 60f
CUP5 UP5 0 60f
CUP6 UP6 0 60f
CUP7 UP7 0 60f
CUN1 UN1 0 60f
CUN2 UN2 0 60f
CUN3 UN3 0 60f
CUN4 UN4 0 60f
CUN5 UN5 0 60f
CUN6 UN6 0 60f
CUN7 UN7 0 60f

.option method=gear reltol=1e-4
.save v(VDD) v(Q1CLK) v(STE) v(STO) v(U1) v(U4) v(RST_INT) v(DOUT0) v(DOUT1) v(DOUT2)
+ v(UP1) v(UP2) v(UP3) v(UP4) v(UP5) v(UP6) v(UP7) v(UN1) v(UN2) v(UN3) v(UN4) v(UN5) v(UN6) v(UN7)

.control
set num_threads=1
tran 10p 1450n 0 50p

* Set the threshold from the supply
let supply = v(VDD)[0]
let half = supply / 2

* List the codes of the pattern
compose even_counts values 3 5 0 7 2 6 4 1
compose odd_inputs values 4 7 1 6 7 2 5 0

* Compare unit controls and codes with a DWA reference, period by period
* The unit controls are read after each strobe and again at the period end, after the clock's
* falling edge, where they must still hold the odd pattern.
let cosim_errors = 0
let even_pointer = 0
let odd_pointer = 0
let period = 0
while period lt 8
  let start = 200n + period * 50n
  let next = start + 10n
  meas tran ste_at when v(STE)=$&half rise=1 td=$&start
  meas tran sto_at when v(STO)=$&half rise=1 td=$&start
  meas tran fall_at when v(Q1CLK)=$&half fall=1 td=$&start
  meas tran rise_at when v(Q1CLK)=$&half rise=1 td=$&next
  let even_count = even_counts[period]
  let odd_count = even_count + odd_inputs[period] - 4
  if odd_count lt 0
    let odd_count = 0
  end
  if odd_count gt 7
    let odd_count = 7
  end
  let even_time = ste_at + 1.5n
  let odd_time = sto_at + 2n
  let hold_time = start + 49.5n
  let unit = 1
  while unit lt 8
    let even_on = ((unit - 1 - even_pointer + 7) % 7) lt even_count
    let odd_on = 1 - (((unit - 1 - odd_pointer + 7) % 7) lt odd_count)
    let index = unit
    meas tran sample_p find v(UP$&index) at=$&even_time
    meas tran sample_n find v(UN$&index) at=$&even_time
    if ((sample_p gt half) ne even_on) or ((sample_n gt half) eq even_on)
      let cosim_errors = cosim_errors + 1
      echo "even unit $&index wrong in period $&period"
    end
    meas tran sample_p find v(UP$&index) at=$&odd_time
    meas tran sample_n find v(UN$&index) at=$&odd_time
    if ((sample_p gt half) ne odd_on) or ((sample_n gt half) eq odd_on)
      let cosim_errors = cosim_errors + 1
      echo "odd unit $&index wrong in period $&period"
    end
    meas tran sample_p find v(UP$&index) at=$&hold_time
    meas tran sample_n find v(UN$&index) at=$&hold_time
    if ((sample_p gt half) ne odd_on) or ((sample_n gt half) eq odd_on)
      let cosim_errors = cosim_errors + 1
      echo "odd unit $&index not held to the end of period $&period"
    end
    let unit = unit + 1
  end
  let fall_time = fall_at + 3n
  let rise_time = rise_at + 3n
  meas tran bit0 find v(DOUT0) at=$&fall_time
  meas tran bit1 find v(DOUT1) at=$&fall_time
  meas tran bit2 find v(DOUT2) at=$&fall_time
  let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
  if code ne even_count
    let cosim_errors = cosim_errors + 1
    echo "even code $&code, expected $&even_count in period $&period"
  end
  meas tran bit0 find v(DOUT0) at=$&rise_time
  meas tran bit1 find v(DOUT1) at=$&rise_time
  meas tran bit2 find v(DOUT2) at=$&rise_time
  let code = (bit0 gt half) + 2 * (bit1 gt half) + 4 * (bit2 gt half)
  if code ne odd_count
    let cosim_errors = cosim_errors + 1
    echo "odd code $&code, expected $&odd_count in period $&period"
  end
  let even_pointer = (even_pointer + even_count) % 7
  let odd_pointer = (odd_pointer + odd_count) % 7
  let period = period + 1
end

* Check the wake counter
* RST_INT must rise with the second gated clock edge after release and stay high for 8 clocks.
meas tran held_low max v(RST_INT) from=20n to=130n
meas tran release_edge when v(Q1CLK)=$&half rise=2 td=130n
meas tran wake_rise when v(RST_INT)=$&half rise=1
meas tran wake_fall when v(RST_INT)=$&half fall=1 td=$&wake_rise
let rst_int_periods = (wake_fall - wake_rise) / 50n
let rst_int_delay_ns = (wake_rise - release_edge) * 1e9
if held_low gt half
  let cosim_errors = cosim_errors + 1
  echo "RST_INT high during power-down"
end
if abs(rst_int_periods - 8) gt 0.1
  let cosim_errors = cosim_errors + 1
  echo "RST_INT high for $&rst_int_periods periods"
end
if abs(rst_int_delay_ns - 0.55) gt 0.2
  let cosim_errors = cosim_errors + 1
  echo "RST_INT rose $&rst_int_delay_ns ns after the synchronised release"
end

* Measure the logic delay from each strobe and clock edge of periods 0 and 2
meas tran strobe_edge when v(STE)=$&half rise=1 td=200n
meas tran output_edge when v(U4)=$&half fall=1 td=200n
let logic_delay_ns = (output_edge - strobe_edge) * 1e9
meas tran strobe_edge when v(STO)=$&half rise=1 td=200n
meas tran output_edge when v(U1)=$&half fall=1 td=$&strobe_edge
let odd_delay_ns = (output_edge - strobe_edge) * 1e9
meas tran strobe_edge when v(Q1CLK)=$&half fall=1 td=200n
meas tran output_edge when v(DOUT0)=$&half rise=1 td=200n
let fall_dout_delay_ns = (output_edge - strobe_edge) * 1e9
meas tran strobe_edge when v(Q1CLK)=$&half rise=1 td=290n
meas tran output_edge when v(DOUT1)=$&half rise=1 td=290n
let rise_dout_delay_ns = (output_edge - strobe_edge) * 1e9
foreach delay logic_delay_ns odd_delay_ns fall_dout_delay_ns rise_dout_delay_ns
  if abs($delay - 0.55) gt 0.1
    let cosim_errors = cosim_errors + 1
    echo "$delay is off the 0.55 ns of the clock plan"
  end
end

echo cosim_errors = "$&cosim_errors"
echo logic_delay_ns = "$&logic_delay_ns"
echo odd_delay_ns = "$&odd_delay_ns"
echo fall_dout_delay_ns = "$&fall_dout_delay_ns"
echo rise_dout_delay_ns = "$&rise_dout_delay_ns"
echo rst_int_periods = "$&rst_int_periods"
echo rst_int_delay_ns = "$&rst_int_delay_ns"
.endc

.end
