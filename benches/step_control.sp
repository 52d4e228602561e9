step_control -- code 3 at a 100 ps and a 50 ps maximum step
* ============================================================================
* step_control.sp -- code 3 at a 100 ps and a 50 ps maximum step
* ============================================================================

.include $ROOT/spice/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
* The line starts from its operating point with the clock low, and the clock
* runs warm-up cycles until the bias has taken up the load of the running
* legs, as in line_code3.
.param period=10n settle=20n cycles=20

* supply and clock
Vdd VDD 0 {vdd}
Vload VDDLOAD 0 {vdd}
Vss VSS 0 0
Vclock clock_source VSS pulse(0 {vdd} {settle} 50p 50p {period/2 - 50p} {period})
Rsource clock_source CLK 50

* line, code 3, slope code 1
Xline CLK VDD VDD VSS VSS VSS VDD VSS
+ TAP0 TAP1 TAP2 TAP3 TAP4 TAP5 TAP6 TAP7 TAP8 VDD VSS delay_line

* tap loads
Xload0 out0 TAP0 VDDLOAD VSS sg13g2_inv_1
Xload1 out1 TAP1 VDDLOAD VSS sg13g2_inv_1
Xload2 out2 TAP2 VDDLOAD VSS sg13g2_inv_1
Xload3 out3 TAP3 VDDLOAD VSS sg13g2_inv_1
Xload4 out4 TAP4 VDDLOAD VSS sg13g2_inv_1
Xload5 out5 TAP5 VDDLOAD VSS sg13g2_inv_1
Xload6 out6 TAP6 VDDLOAD VSS sg13g2_inv_1
Xload7 out7 TAP7 VDDLOAD VSS sg13g2_inv_1
Xload8 out8 TAP8 VDDLOAD VSS sg13g2_inv_1

.save v(CLK) v(TAP0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8)
.save v(VDD) v(xline.vbn) v(xline.vbp)

.csparam stop_time = {settle + (cycles + 2)*period}
.tran 500p {settle + (cycles + 2)*period} 0 100p

.control
set wr_singlescale
set wr_vecnames
set labels = ( step_100p step_50p )
foreach index 1 2
  set label = $labels[$index]
  if $index = 1
    run
  else
    * tight run: half the step and abstol 1 pA
    option abstol=1e-12
    tran 500p $&stop_time 0 50p
  end

  * counting window, the last five of the cycles
  let first_edge = 15
  let last_edge = first_edge + 5
  let next_edge = first_edge + 1
  let before_last_edge = last_edge - 1
  meas tran supply avg v(VDD) from=1n to=15n
  let half = supply / 2
  meas tran start when v(CLK)=$&half rise=$&first_edge
  meas tran next when v(CLK)=$&half rise=$&next_edge
  meas tran stop when v(CLK)=$&half rise=$&last_edge
  meas tran before_stop when v(CLK)=$&half rise=$&before_last_edge

  * bias drift over the window
  meas tran vbn_first avg v(xline.vbn) from=$&start to=$&next
  meas tran vbn_last avg v(xline.vbn) from=$&before_stop to=$&stop
  let vsg = v(VDD) - v(xline.vbp)
  meas tran vbp_first avg vsg from=$&start to=$&next
  meas tran vbp_last avg vsg from=$&before_stop to=$&stop
  let vbn_drift = 100 * (vbn_last - vbn_first) / vbn_first
  let vbp_drift = 100 * (vbp_last - vbp_first) / vbp_first

  * inputs of the post
  wrdata taps_{$label}.txt v(CLK) v(TAP0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8)
  echo "vdd $&supply" > window_{$label}.txt
  echo "start $&start" >> window_{$label}.txt
  echo "stop $&stop" >> window_{$label}.txt
  echo "vbn_drift_pct $&vbn_drift" >> window_{$label}.txt
  echo "vbp_drift_pct $&vbp_drift" >> window_{$label}.txt
end
.endc
.end
