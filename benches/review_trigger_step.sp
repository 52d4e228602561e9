review_trigger_step -- peak trigger-node step after D at three supplies
* ============================================================================
* review_trigger_step.sp -- peak trigger-node step after D, code 3
* ============================================================================

.include $ROOT/spice/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
* A few cycles after the settled bias are enough, because the step is read
* against the level just before the edge.
.param period=10n settle=20n cycles=6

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

.save v(CLK) v(VDD) v(xline.q3) v(xline.xarray.sink4) v(xline.xarray.source4)

.tran 500p {settle + (cycles + 1)*period} 0 100p

.control
set values = ( 1.08 1.20 1.32 )
set labels = ( v108 v120 v132 )
foreach index 1 2 3
  set value = $values[$index]
  set label = $labels[$index]
  alterparam vdd=$value
  reset
  run

  * stage 4, fifth edges of its input
  let half = $value / 2
  meas tran d_rise when v(xline.q3)=$&half rise=5
  meas tran d_fall when v(xline.q3)=$&half fall=5
  * The step is the largest excursion away from the trip level within
  * 400 ps of D, read against the level 200 ps before D.
  let before_rise = d_rise - 200e-12
  let end_rise = d_rise + 400e-12
  let before_fall = d_fall - 200e-12
  let end_fall = d_fall + 400e-12
  meas tran sink_before find v(xline.xarray.sink4) at=$&before_rise
  meas tran sink_peak max v(xline.xarray.sink4) from=$&before_rise to=$&end_rise
  meas tran source_before find v(xline.xarray.source4) at=$&before_fall
  meas tran source_peak min v(xline.xarray.source4) from=$&before_fall to=$&end_fall
  let sink_step = 1000 * (sink_peak - sink_before)
  let source_step = 1000 * (source_before - source_peak)
  echo sink_step_mv_$label = $&sink_step
  echo source_step_mv_$label = $&source_step

  * Plots change with each run, so the values are kept as variables.
  set sink_step_$label = $&sink_step
  set source_step_$label = $&source_step
end

* change over the supply range
let sink_step_change_mv = $sink_step_v132 - $sink_step_v108
let source_step_change_mv = $source_step_v132 - $source_step_v108
print sink_step_change_mv source_step_change_mv
.endc
.end
