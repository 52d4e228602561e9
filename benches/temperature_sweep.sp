temperature_sweep -- whole line at code 3, 100 MHz, five temperatures
* ============================================================================
* temperature_sweep.sp -- code 3 from -20 to 105 C
* ============================================================================

.include $ROOT/spice/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
* The clock stays low while the bias lines settle after the supply ramp, then
* runs warm-up cycles until the bias has taken up the load of the running
* legs; the control section counts them.
.param period=10n settle=2.5u cycles=40

* supply and clock
Vdd VDD 0 pwl(0 0 100n {vdd})
Vload VDDLOAD 0 pwl(0 0 100n {vdd})
Vss VSS 0 0
Vclock clock_source VSS pulse(0 {vdd} {settle} 50p 50p {period/2 - 50p} {period})
Rsource clock_source CLK 50

* slope code, static levels; 2 unless a review run sets another
.param trim0=0 trim1=1
Vtrim0 TRIM0 VSS {trim0 * vdd}
Vtrim1 TRIM1 VSS {trim1 * vdd}

* line, code 3
Xline CLK VDD VDD VSS VSS VSS
+ TRIM0 TRIM1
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
.save v(VDD) v(xline.vbn) v(xline.vbp) v(temperature)

* simulator temperature, read back from each run
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1meg

.tran 500p {settle + (cycles + 2)*period} 0 100p

.control
set values = ( -20 0 27 60 105 )
set taps_files = ( taps_temp_m20.txt taps_temp_0.txt taps_temp_27.txt taps_temp_60.txt taps_temp_105.txt )
set window_files = ( window_temp_m20.txt window_temp_0.txt window_temp_27.txt window_temp_60.txt window_temp_105.txt )
foreach index 1 2 3 4 5
  set value = $values[$index]
  set taps_file = $taps_files[$index]
  set window_file = $window_files[$index]
  * reset restores the deck's temperature, so the sweep value is set after it
  reset
  option temp=$value
  run

  * counting window, the last ten of the cycles
  let first_edge = 30
  let last_edge = first_edge + 10
  let next_edge = first_edge + 1
  let before_last_edge = last_edge - 1
  meas tran supply avg v(VDD) from=100n to=200n
  meas tran run_temperature avg v(temperature) from=100n to=200n
  echo run_temperature_$index = $&run_temperature
  let half = supply / 2
  meas tran start when v(CLK)=$&half rise=$&first_edge
  meas tran next when v(CLK)=$&half rise=$&next_edge
  meas tran stop when v(CLK)=$&half rise=$&last_edge
  meas tran before_stop when v(CLK)=$&half rise=$&before_last_edge

  * bias drift and ripple over the window
  meas tran vbn_first avg v(xline.vbn) from=$&start to=$&next
  meas tran vbn_last avg v(xline.vbn) from=$&before_stop to=$&stop
  let vsg = v(VDD) - v(xline.vbp)
  meas tran vbp_first avg vsg from=$&start to=$&next
  meas tran vbp_last avg vsg from=$&before_stop to=$&stop
  let vbn_drift = 100 * (vbn_last - vbn_first) / vbn_first
  let vbp_drift = 100 * (vbp_last - vbp_first) / vbp_first
  meas tran vbn_swing pp v(xline.vbn) from=$&before_stop to=$&stop
  meas tran vbp_swing pp vsg from=$&before_stop to=$&stop
  let vbn_ripple_mv = 1000 * vbn_swing
  let vbp_ripple_mv = 1000 * vbp_swing

  * inputs of the post
  set wr_singlescale
  set wr_vecnames
  wrdata $taps_file v(CLK) v(TAP0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8)
  echo "vdd $&supply" > $window_file
  echo "temp $&run_temperature" >> $window_file
  echo "start $&start" >> $window_file
  echo "stop $&stop" >> $window_file
  echo "vbn_drift_pct $&vbn_drift" >> $window_file
  echo "vbp_drift_pct $&vbp_drift" >> $window_file
end
.endc
.end
