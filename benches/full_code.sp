full_code -- whole line at code 31, 250 MHz
* ============================================================================
* full_code.sp -- whole line at code 31, 250 MHz
* ============================================================================

.include $ROOT/spice/delay_line.spice
.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing
* The line starts from its operating point with the clock low, and the clock
* runs warm-up cycles until the bias has taken up the load of the running
* legs. The short masters run at a quarter of the leg current, without the
* masters' amplifiers of codes 0 to 7; after 35 cycles VBN and VBP move less
* than 0.07 % over the five-cycle window at every corner (VBP at fast is the
* slowest).
.param period=4n settle=20n cycles=40

* supply and clock
Vdd VDD 0 {vdd}
Vload VDDLOAD 0 {vdd}
Vss VSS 0 0
Vclock clock_source VSS pulse(0 {vdd} {settle} 50p 50p {period/2 - 50p} {period})
Rsource clock_source CLK 50

* line, code 31, slope code 1
Xline CLK VDD VDD VDD VDD VDD VDD VSS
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
.save v(VDD) i(Vdd) v(xline.vbn) v(xline.vbp) v(xline.q3) v(xline.q4)
.save v(xline.xarray.sink4) v(xline.xarray.source4) v(xline.xarray.sink_tail4) v(xline.xarray.source_tail4)
.save v(xline.xarray.xcell4.xa) v(xline.xarray.xcell4.yb)
.save v(xline.xarray.xcell1.xa) v(xline.xarray.xcell2.xa) v(xline.xarray.xcell3.xa) v(xline.xarray.xcell5.xa)
.save v(xline.xarray.xcell6.xa) v(xline.xarray.xcell7.xa) v(xline.xarray.xcell8.xa)
.save v(xline.xarray.xcell1.yb) v(xline.xarray.xcell2.yb) v(xline.xarray.xcell3.yb) v(xline.xarray.xcell5.yb)
.save v(xline.xarray.xcell6.yb) v(xline.xarray.xcell7.yb) v(xline.xarray.xcell8.yb)
.save @n.xline.xarray.xsink_short4.nsg13_lv_nmos[vds] @n.xline.xarray.xsink_short4.nsg13_lv_nmos[vdss]
.save @n.xline.xarray.xsource_short4.nsg13_lv_pmos[vds] @n.xline.xarray.xsource_short4.nsg13_lv_pmos[vdss]

.tran 500p {settle + (cycles + 2)*period} 0 100p

.control
run

* counting window, the last five of the cycles
let first_edge = 35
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

* supply power, tap loads excluded
let supply_power = -v(VDD) * i(Vdd)
meas tran power_w avg supply_power from=$&start to=$&stop
let power_mw = 1000 * power_w
print power_mw

* stage 4, rising half: ramp, turn-on and flip
* The ramp ends when the driven node XA leaves its rail by a tenth of the
* supply, so the trip device conducts; the turn-on ends at its switching
* point, half the supply, and the flip at the output's.
let lift = 0.1 * supply
let drop = 0.9 * supply
meas tran rise_d when v(xline.q3)=$&half rise=1 td=$&start
meas tran rise_lift when v(xline.xarray.xcell4.xa)=$&lift rise=1 td=$&rise_d
meas tran rise_xa when v(xline.xarray.xcell4.xa)=$&half rise=1 td=$&rise_d
meas tran rise_q when v(xline.q4)=$&half rise=1 td=$&rise_d
let ramp_rise_ps = 1e12 * (rise_lift - rise_d)
let turn_on_rise_ps = 1e12 * (rise_xa - rise_lift)
let flip_rise_ps = 1e12 * (rise_q - rise_xa)
print ramp_rise_ps turn_on_rise_ps flip_rise_ps

* stage 4, falling half, on YB
meas tran fall_d when v(xline.q3)=$&half fall=1 td=$&start
meas tran fall_lift when v(xline.xarray.xcell4.yb)=$&drop fall=1 td=$&fall_d
meas tran fall_yb when v(xline.xarray.xcell4.yb)=$&half fall=1 td=$&fall_d
meas tran fall_q when v(xline.q4)=$&half fall=1 td=$&fall_d
let ramp_fall_ps = 1e12 * (fall_lift - fall_d)
let turn_on_fall_ps = 1e12 * (fall_yb - fall_lift)
let flip_fall_ps = 1e12 * (fall_q - fall_yb)
print ramp_fall_ps turn_on_fall_ps flip_fall_ps

* trigger nodes at the switching point and beyond the rails
meas tran sink_switch find v(xline.xarray.sink4) at=$&rise_xa
meas tran source_switch find v(xline.xarray.source4) at=$&fall_yb
let sink_swing_mv = 1000 * (supply - sink_switch)
let source_swing_mv = 1000 * source_switch
print sink_swing_mv source_swing_mv
meas tran sink_peak max v(xline.xarray.sink4) from=$&start to=$&stop
meas tran source_floor min v(xline.xarray.source4) from=$&start to=$&stop
let sink_overshoot_mv = 1000 * (sink_peak - supply)
let source_overshoot_mv = -1000 * source_floor
let trigger_overshoot_mv = (sink_overshoot_mv + source_overshoot_mv + abs(sink_overshoot_mv - source_overshoot_mv)) / 2
print sink_overshoot_mv source_overshoot_mv trigger_overshoot_mv

* driven nodes beyond their rails
* Every counted stage from the first clock edge, since the first edges run
* on a bias line that has not recovered yet.
meas tran first_clock when v(CLK)=$&half rise=1
let xa_low = 0
let yb_high = supply
foreach stage 1 2 3 4 5 6 7 8
  meas tran stage_low min v(xline.xarray.xcell{$stage}.xa) from=$&first_clock
  meas tran stage_high max v(xline.xarray.xcell{$stage}.yb) from=$&first_clock
  let xa_low = (xa_low + stage_low - abs(xa_low - stage_low)) / 2
  let yb_high = (yb_high + stage_high + abs(yb_high - stage_high)) / 2
end
let xa_excursion_mv = -1000 * xa_low
let yb_excursion_mv = 1000 * (yb_high - supply)
let driven_excursion_mv = (xa_excursion_mv + yb_excursion_mv + abs(xa_excursion_mv - yb_excursion_mv)) / 2
print xa_excursion_mv yb_excursion_mv driven_excursion_mv

* least leg Vds - Vdsat of stage 4, at the driven nodes' switching point
meas tran sink_vds find @n.xline.xarray.xsink_short4.nsg13_lv_nmos[vds] at=$&rise_xa
meas tran sink_vdss find @n.xline.xarray.xsink_short4.nsg13_lv_nmos[vdss] at=$&rise_xa
meas tran source_vds find @n.xline.xarray.xsource_short4.nsg13_lv_pmos[vds] at=$&fall_yb
meas tran source_vdss find @n.xline.xarray.xsource_short4.nsg13_lv_pmos[vdss] at=$&fall_yb
let sink_margin = abs(sink_vds) - abs(sink_vdss)
let source_margin = abs(source_vds) - abs(source_vdss)
let leg_margin_mv = 500 * (sink_margin + source_margin - abs(sink_margin - source_margin))
print leg_margin_mv

* inputs of the post
set wr_singlescale
set wr_vecnames
wrdata taps.txt v(CLK) v(TAP0) v(TAP1) v(TAP2) v(TAP3) v(TAP4) v(TAP5) v(TAP6) v(TAP7) v(TAP8)
echo "vdd $&supply" > window.txt
echo "start $&start" >> window.txt
echo "stop $&stop" >> window.txt
echo "vbn_drift_pct $&vbn_drift" >> window.txt
echo "vbp_drift_pct $&vbp_drift" >> window.txt
.endc
.end
