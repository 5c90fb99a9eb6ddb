clkgen phase timing, overlap, switching instants and power-down

* Drive the supply and pads
VDD VDD 0 {vdd}
VSS VSS 0 0
VCLK CLKSRC 0 PULSE(0 {vdd} 0 100p 100p 24.9n 50n)
RCLK CLKSRC CLK 50
VPD PDSRC 0 PWL(0 0 210n 0 210.1n {vdd} 310n {vdd} 310.1n 0)
RPD PDSRC PD 50

XCG CLK PD VDD VSS Q1CLK RSN RSNB RSF RSFB BSEL TRKN_A TRKN_B TRKF_A TRKF_AB TRKF_B TRKF_BB
+ STE Q2CLK STO DCHGN DCHGF DCHGFB SUMN_A SUMN_B DSUMN SUMF_A SUMF_AB SUMF_B SUMF_BB DSEL clkgen

* Load the phases with switch gates
* Every phase that reaches the integrators drives about 16 switch gates (150 fF).
* The strobes go to comparator clocks or to a logic bridge.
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
CSTE STE 0 10f
CQ2 Q2CLK 0 150f
CSTO STO 0 10f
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
CDSEL DSEL 0 10f

* Save the ports and every net inside clkgen for the instant count
.option method=gear reltol=1e-4
.save v(CLK) v(PD) v(VDD) i(VDD) v(Q1CLK) v(RSN) v(RSNB) v(RSF) v(RSFB) v(BSEL)
+ v(TRKN_A) v(TRKN_B) v(TRKF_A) v(TRKF_AB) v(TRKF_B) v(TRKF_BB) v(STE) v(Q2CLK) v(STO)
+ v(DCHGN) v(DCHGF) v(DCHGFB) v(SUMN_A) v(SUMN_B) v(DSUMN) v(SUMF_A) v(SUMF_AB) v(SUMF_B) v(SUMF_BB) v(DSEL)
+ v(xcg.rsn_stack) v(xcg.q1clk_stack) v(xcg.vdd_gated) v(xcg.ramp_i2) v(xcg.ramp_i3) v(xcg.ramp_i3b)
+ v(xcg.ramp_i4) v(xcg.ramp_i5) v(xcg.ramp_i5b) v(xcg.ramp_i7) v(xcg.ramp_i7b) v(xcg.ramp_i8)
+ v(xcg.trk_stack) v(xcg.trknb) v(xcg.trkfb) v(xcg.sum_stack) v(xcg.sumnb) v(xcg.sumfb) v(xcg.stob)
+ v(xcg.dchg_stack) v(xcg.master) v(xcg.masterb) v(xcg.bselb) v(xcg.trkn_shared) v(xcg.trkf_shared)

.control
set num_threads=1
tran 5p 350n 0 10p

* Count switching instants
* The script clusters the 50% crossings of every net in clkgen, 0.2 ns apart at most.
write clkgen_nodes.raw
shell python3 $ROOT/scripts/clkgen_instants.py clkgen_nodes.raw cells.spice

* Set thresholds from the supply
let supply = v(VDD)[0]
let half = supply / 2
let low = supply * 0.1
let high = supply * 0.9
let quarter = supply / 4

* Print edges of the second and third periods
let near_plate_violations = 0
let overlap_violations = 0
let order_violations = 0
let glitch_violations = 0
let slowest_edge = 0
let injection_ns = 0
foreach period 2 3
  let start = ($period - 1) * 50n + 50p
  let before = start - 50p
  foreach phase Q1CLK RSN RSNB RSF RSFB TRKN_A TRKN_B TRKF_A TRKF_AB TRKF_B TRKF_BB STE Q2CLK STO DCHGN DCHGF DCHGFB SUMN_A SUMN_B DSUMN SUMF_A SUMF_AB SUMF_B SUMF_BB DSEL
    meas tran edge_up when v($phase)=$&half rise=1 td=$&before
    meas tran edge_down when v($phase)=$&half fall=1 td=$&before
    let rise_ns = (edge_up - start) * 1e9
    let fall_ns = (edge_down - start) * 1e9
    echo {$phase}_rise_{$period} = "$&rise_ns"
    echo {$phase}_fall_{$period} = "$&fall_ns"
    meas tran up_from when v($phase)=$&low rise=1 td=$&before
    meas tran up_to when v($phase)=$&high rise=1 td=$&before
    meas tran down_from when v($phase)=$&high fall=1 td=$&before
    meas tran down_to when v($phase)=$&low fall=1 td=$&before
    let rise_time = up_to - up_from
    let fall_time = down_to - down_from
    if rise_time > 300p
      echo "slow rise on $phase" $&rise_time
    end
    if fall_time > 300p
      echo "slow fall on $phase" $&fall_time
    end
    if rise_time > slowest_edge
      let slowest_edge = rise_time
    end
    if fall_time > slowest_edge
      let slowest_edge = fall_time
    end
  end
  meas tran bank_toggle when v(BSEL)=$&half cross=1 td=$&before
  let toggle_ns = (bank_toggle - start) * 1e9
  echo bsel_toggle_{$period} = "$&toggle_ns"

* Take the injection from the SUMN of the bank that injects
  meas tran inject_a when v(SUMN_A)=$&half rise=1 td=$&before
  meas tran inject_b when v(SUMN_B)=$&half rise=1 td=$&before
  let inject = inject_a
  if inject_b < inject
    let inject = inject_b
  end
  let inject_ns = (inject - start) * 1e9
  echo inject_{$period} = "$&inject_ns"
  if inject_ns > injection_ns
    let injection_ns = inject_ns
  end

* Count near-plate switches that open while an injection settles
* The window opens at the measured DSUMN edge rather than at 9 ns, because the delays
* stretch with the corner.
  meas tran window when v(DSUMN)=$&half rise=1 td=$&before
  foreach phase TRKN_A TRKN_B SUMN_A SUMN_B DSUMN DCHGN RSN
    meas tran opening when v($phase)=$&half fall=1 td=$&window
    if opening < start + 50n
      let near_plate_violations = near_plate_violations + 1
      echo "near plate $phase opens at" $&opening
    end
  end

* Count overlaps of phases that must not overlap
  let stop = start + 50n
  let overlap = (v(TRKN_A) gt quarter) * (v(SUMN_A) gt quarter) + (v(TRKN_B) gt quarter) * (v(SUMN_B) gt quarter)
  let overlap = overlap + (v(TRKF_A) gt quarter) * (v(SUMF_A) gt quarter) + (v(TRKF_B) gt quarter) * (v(SUMF_B) gt quarter)
  let overlap = overlap + (v(DCHGN) gt quarter) * (v(DSUMN) gt quarter) + (v(DCHGF) gt quarter) * (v(DSEL) gt quarter)
  meas tran overlap_worst max overlap from=$&start to=$&stop
  let overlap_violations = overlap_violations + overlap_worst

* Count phases that move at the falling clock edge but should hold
  let edge_from = start + 24.5n
  let edge_to = start + 27.5n
  foreach phase BSEL TRKN_A TRKN_B TRKF_A TRKF_AB TRKF_B TRKF_BB DCHGN DCHGF DCHGFB SUMN_A SUMN_B DSUMN SUMF_A SUMF_AB SUMF_B SUMF_BB DSEL
    meas tran held find v($phase) at=$&edge_from
    meas tran dip min v($phase) from=$&edge_from to=$&edge_to
    meas tran bump max v($phase) from=$&edge_from to=$&edge_to
    if held > half
      if dip < high
        let glitch_violations = glitch_violations + 1
        echo "$phase dips to" $&dip "at the falling edge"
      end
    else
      if bump > low
        let glitch_violations = glitch_violations + 1
        echo "$phase rises to" $&bump "at the falling edge"
      end
    end
  end
end
let settle_ns = 50 - injection_ns

* Check the event order in the third period
* Whichever bank works in this period is taken by the earlier edge of the pair.
let start = 100.05n
let before = start - 50p
meas tran rsn_open when v(RSN)=$&half fall=1 td=$&before
meas tran rsf_open when v(RSF)=$&half fall=1 td=$&before
meas tran select_edge when v(BSEL)=$&half cross=1 td=$&before
meas tran ste_edge when v(STE)=$&half rise=1 td=$&before
meas tran q2_edge when v(Q2CLK)=$&half rise=1 td=$&before
meas tran sto_edge when v(STO)=$&half rise=1 td=$&before
meas tran dchgn_open when v(DCHGN)=$&half fall=1 td=$&before
meas tran dchgf_open when v(DCHGF)=$&half fall=1 td=$&before
meas tran dsumn_open when v(DSUMN)=$&half fall=1 td=$&before
meas tran dsel_open when v(DSEL)=$&half fall=1 td=$&before
meas tran dsumn_close when v(DSUMN)=$&half rise=1 td=$&before
meas tran dsel_close when v(DSEL)=$&half rise=1 td=$&before
meas tran trkn_open when v(TRKN_A)=$&half fall=1 td=$&before
meas tran bank_b_edge when v(TRKN_B)=$&half fall=1 td=$&before
if bank_b_edge < trkn_open
  let trkn_open = bank_b_edge
end
meas tran trkf_open when v(TRKF_A)=$&half fall=1 td=$&before
meas tran bank_b_edge when v(TRKF_B)=$&half fall=1 td=$&before
if bank_b_edge < trkf_open
  let trkf_open = bank_b_edge
end
meas tran sumn_open when v(SUMN_A)=$&half fall=1 td=$&before
meas tran bank_b_edge when v(SUMN_B)=$&half fall=1 td=$&before
if bank_b_edge < sumn_open
  let sumn_open = bank_b_edge
end
meas tran sumf_open when v(SUMF_A)=$&half fall=1 td=$&before
meas tran bank_b_edge when v(SUMF_B)=$&half fall=1 td=$&before
if bank_b_edge < sumf_open
  let sumf_open = bank_b_edge
end
meas tran trkn_close when v(TRKN_A)=$&half rise=1 td=$&before
meas tran bank_b_edge when v(TRKN_B)=$&half rise=1 td=$&before
if bank_b_edge < trkn_close
  let trkn_close = bank_b_edge
end
meas tran trkf_close when v(TRKF_A)=$&half rise=1 td=$&before
meas tran bank_b_edge when v(TRKF_B)=$&half rise=1 td=$&before
if bank_b_edge < trkf_close
  let trkf_close = bank_b_edge
end
meas tran sumn_close when v(SUMN_A)=$&half rise=1 td=$&before
meas tran bank_b_edge when v(SUMN_B)=$&half rise=1 td=$&before
if bank_b_edge < sumn_close
  let sumn_close = bank_b_edge
end
meas tran sumf_close when v(SUMF_A)=$&half rise=1 td=$&before
meas tran bank_b_edge when v(SUMF_B)=$&half rise=1 td=$&before
if bank_b_edge < sumf_close
  let sumf_close = bank_b_edge
end

* Count pairs that come in the wrong order
if rsf_open < rsn_open
  let order_violations = order_violations + 1
  echo "rsf_open comes before rsn_open"
end
if trkf_open < trkn_open
  let order_violations = order_violations + 1
  echo "trkf_open comes before trkn_open"
end
if sumf_open < sumn_open
  let order_violations = order_violations + 1
  echo "sumf_open comes before sumn_open"
end
if dsel_open < dsumn_open
  let order_violations = order_violations + 1
  echo "dsel_open comes before dsumn_open"
end
if select_edge < trkf_open
  let order_violations = order_violations + 1
  echo "select_edge comes before trkf_open"
end
if select_edge < sumf_open
  let order_violations = order_violations + 1
  echo "select_edge comes before sumf_open"
end
if trkn_close < select_edge
  let order_violations = order_violations + 1
  echo "trkn_close comes before select_edge"
end
if trkf_close < select_edge
  let order_violations = order_violations + 1
  echo "trkf_close comes before select_edge"
end
if q2_edge < ste_edge
  let order_violations = order_violations + 1
  echo "q2_edge comes before ste_edge"
end
if sto_edge < q2_edge
  let order_violations = order_violations + 1
  echo "sto_edge comes before q2_edge"
end
if dchgn_open < sto_edge
  let order_violations = order_violations + 1
  echo "dchgn_open comes before sto_edge"
end
if dchgf_open < dchgn_open
  let order_violations = order_violations + 1
  echo "dchgf_open comes before dchgn_open"
end
if dsumn_close < dchgf_open
  let order_violations = order_violations + 1
  echo "dsumn_close comes before dchgf_open"
end
if sumf_close < dsumn_close
  let order_violations = order_violations + 1
  echo "sumf_close comes before dsumn_close"
end
if sumf_close < sumn_close
  let order_violations = order_violations + 1
  echo "sumf_close comes before sumn_close"
end
if dsel_close < dsumn_close
  let order_violations = order_violations + 1
  echo "dsel_close comes before dsumn_close"
end

* Check that power-down holds every phase low
let pd_active_phases = 0
foreach phase Q1CLK RSN RSF BSEL TRKN_A TRKN_B TRKF_A TRKF_B STE Q2CLK STO DCHGN DCHGF SUMN_A SUMN_B DSUMN SUMF_A SUMF_B DSEL
  meas tran held max v($phase) from=220n to=310n
  if held > low
    let pd_active_phases = pd_active_phases + 1
    echo "$phase is active in power-down"
  end
end
foreach phase RSNB RSFB TRKF_AB TRKF_BB DCHGFB SUMF_AB SUMF_BB
  meas tran held min v($phase) from=220n to=310n
  if held < high
    let pd_active_phases = pd_active_phases + 1
    echo "$phase is active in power-down"
  end
end

* Average the supply over whole clock periods
* The clock keeps running in power-down, so a window of whole periods cancels its coupling.
meas tran pd_supply avg i(VDD) from=255n to=305n
meas tran run_supply avg i(VDD) from=50.05n to=150.05n
let pd_supply_ua = -pd_supply * 1e6
let run_supply_ua = -run_supply * 1e6
let slowest_edge_ps = slowest_edge * 1e12

echo near_plate_violations = "$&near_plate_violations"
echo overlap_violations = "$&overlap_violations"
echo order_violations = "$&order_violations"
echo glitch_violations = "$&glitch_violations"
echo injection_ns = "$&injection_ns"
echo settle_ns = "$&settle_ns"
echo slowest_edge_ps = "$&slowest_edge_ps"
echo pd_active_phases = "$&pd_active_phases"
echo pd_supply_ua = "$&pd_supply_ua"
echo run_supply_ua = "$&run_supply_ua"
.endc

.end
