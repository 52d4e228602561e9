review_trip_threshold -- trip threshold of the delay cell at two supplies
* ============================================================================
* review_trip_threshold.sp -- trip threshold at Vds of 1.08 and 1.32 V
* ============================================================================

* The trip level is read as the gate drive at which a trip device carries
* 1 uA with its drain held at the far rail, so its Vds is the whole supply.
* The drains are held by zero-volt sources that also sense the current, and
* the trigger nodes follow one swept drive through behavioural sources,
* which belong to the bench and stand in no block.

.param trip_current=1u

* supplies
Vlow  VDD_LOW  0 1.08
Vhigh VDD_HIGH 0 1.32
Vss   VSS      0 0
Vdrive drive   0 0

* rising half armed, D high, trigger node SINK swept down from the rail
Xsink_low  VDD_LOW  q_sink_low  sink_low  source_sink_low  VDD_LOW  VSS delay_cell
Xsink_high VDD_HIGH q_sink_high sink_high source_sink_high VDD_HIGH VSS delay_cell
Bsink_low  sink_low  0 V = 1.08 - v(drive)
Bsink_high sink_high 0 V = 1.32 - v(drive)
Vxa_low  xsink_low.xa  0 0
Vxa_high xsink_high.xa 0 0

* falling half armed, D low, trigger node SOURCE swept up from ground
Xsource_low  VSS q_source_low  sink_source_low  source_low  VDD_LOW  VSS delay_cell
Xsource_high VSS q_source_high sink_source_high source_high VDD_HIGH VSS delay_cell
Bsource_low  source_low  0 V = v(drive)
Bsource_high source_high 0 V = v(drive)
Vyb_low  VDD_LOW  xsource_low.yb  0
Vyb_high VDD_HIGH xsource_high.yb 0

.dc Vdrive 0 0.8 0.5m

.control
run

* gate drive at the trip current
let sink_current_low  = i(vxa_low)
let sink_current_high = i(vxa_high)
let source_current_low  = i(vyb_low)
let source_current_high = i(vyb_high)
meas dc sink_trip_low    find v(drive) when sink_current_low=1u
meas dc sink_trip_high   find v(drive) when sink_current_high=1u
meas dc source_trip_low  find v(drive) when source_current_low=1u
meas dc source_trip_high find v(drive) when source_current_high=1u

* shift over the supply range
let sink_trip_mv   = 1000 * sink_trip_low
let source_trip_mv = 1000 * source_trip_low
let sink_shift_mv   = 1000 * (sink_trip_low - sink_trip_high)
let source_shift_mv = 1000 * (source_trip_low - source_trip_high)
let sink_shift_pct   = 100 * (sink_trip_low - sink_trip_high) / sink_trip_low
let source_shift_pct = 100 * (source_trip_low - source_trip_high) / source_trip_low
print sink_trip_mv sink_shift_mv sink_shift_pct
print source_trip_mv source_shift_mv source_shift_pct
.endc
.end
