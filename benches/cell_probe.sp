cell_probe -- one delay cell between cells, two-segment legs, bench bias
* ============================================================================
* cell_probe.sp -- one stage between cells, with two-segment legs
* ============================================================================

.include $PDK_ROOT/ihp-sg13g2/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice

* timing and code
* The first run is code 31 at the corner's supply, the next three are code 3
* at 1.08, 1.20 and 1.32 V; the control section sets them. The unit current
* is the same at every corner, so the figures leave out the reference.
.param code=31 supply={vdd} period=4n settle=200n unit=2.5u
.param cycles=10
.param selected={code > 7 ? supply : 0}

* ----------------------------------------------------------------------------
* Stage with its legs
* ----------------------------------------------------------------------------
* Each side has a long cascoded segment (codes 0 to 7) and a short segment
* (codes 8 to 31) behind one rail-end switch, selected in their sources.

.subckt probe_stage D Q VBN VCN VBP VCP SELHI SELHIB VDD VSS
Xcell D Q SINK SOURCE VDD VSS delay_cell

* sink side
Xsink_cascode      SINK       VCN sink_mid        VSS sg13_lv_nmos w=4u  l=0.3u  ng=1
Xsink_long         sink_mid   VBN sink_long_tail  VSS sg13_lv_nmos w=8u  l=1.5u  ng=2
Xsink_short        SINK       VBN sink_short_tail VSS sg13_lv_nmos w=8u  l=0.3u  ng=2
Xsink_select_long  sink_long_tail  SELHIB sink_tail VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xsink_select_short sink_short_tail SELHI  sink_tail VSS sg13_lv_nmos w=4u l=0.13u ng=1
Xsink_switch       sink_tail  D   VSS             VSS sg13_lv_nmos w=2u  l=0.13u ng=1

* source side
Xsource_cascode      SOURCE     VCP source_mid        VDD sg13_lv_pmos w=6u  l=0.3u  ng=1
Xsource_long         source_mid VBP source_long_tail  VDD sg13_lv_pmos w=12u l=0.5u  ng=2
Xsource_short        SOURCE     VBP source_short_tail VDD sg13_lv_pmos w=12u l=0.2u  ng=2
Xsource_select_long  source_long_tail  SELHI  source_tail VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xsource_select_short source_short_tail SELHIB source_tail VDD sg13_lv_pmos w=8u l=0.13u ng=1
Xsource_switch       source_tail D   VDD              VDD sg13_lv_pmos w=4u  l=0.13u ng=1

* wire loads
Xwire_sink   SINK   VSS cparasitic C=2f
Xwire_source SOURCE VSS cparasitic C=2f
Xwire_q      Q      VSS cparasitic C=4f
.ends probe_stage

* ----------------------------------------------------------------------------
* Supply, clock and code
* ----------------------------------------------------------------------------

Vdd VDD 0 pwl(0 0 20n {supply})
Vload VDDLOAD 0 pwl(0 0 20n {supply})
Vss VSS 0 0
Vclock clock_source VSS pulse(0 {supply} {settle} 50p 50p {period/2 - 50p} {period})
Rsource clock_source CLK 50
Vselect SELHI VSS pwl(0 0 20n {selected})
Vselect_bar SELHIB VSS pwl(0 0 20n {supply - selected})

* ----------------------------------------------------------------------------
* Bench bias
* ----------------------------------------------------------------------------
* The bench current enters master diodes of the legs' own geometry, each
* behind its select and a replica of the rail-end switch. Each cascode gate
* sits one Vgs of its cascode above a diode of the long segment.

Isink_bias VDD VBN pwl(0 0 20n {(code + 1)*unit})
Xmaster_sink_cascode VBN VCN master_sink_mid VSS sg13_lv_nmos w=4u l=0.3u ng=1
Xmaster_sink_long master_sink_mid VBN master_sink_long_tail VSS sg13_lv_nmos w=8u l=1.5u ng=2
Xmaster_sink_short VBN VBN master_sink_short_tail VSS sg13_lv_nmos w=8u l=0.3u ng=2
Xmaster_sink_select_long master_sink_long_tail SELHIB master_sink_tail VSS sg13_lv_nmos w=2u l=0.13u ng=1
Xmaster_sink_select_short master_sink_short_tail SELHI master_sink_tail VSS sg13_lv_nmos w=4u l=0.13u ng=1
Xmaster_sink_switch master_sink_tail VDD VSS VSS sg13_lv_nmos w=2u l=0.13u ng=1

Isink_cascode VDD VCN pwl(0 0 20n {(code + 1)*unit})
Xreplica_sink_cascode VCN VCN replica_sink_mid VSS sg13_lv_nmos w=4u l=0.3u ng=1
Xreplica_sink_long replica_sink_mid replica_sink_mid VSS VSS sg13_lv_nmos w=8u l=1.5u ng=2

Isource_bias VBP VSS pwl(0 0 20n {(code + 1)*unit})
Xmaster_source_cascode VBP VCP master_source_mid VDD sg13_lv_pmos w=6u l=0.3u ng=1
Xmaster_source_long master_source_mid VBP master_source_long_tail VDD sg13_lv_pmos w=12u l=0.5u ng=2
Xmaster_source_short VBP VBP master_source_short_tail VDD sg13_lv_pmos w=12u l=0.2u ng=2
Xmaster_source_select_long master_source_long_tail SELHI master_source_tail VDD sg13_lv_pmos w=4u l=0.13u ng=1
Xmaster_source_select_short master_source_short_tail SELHIB master_source_tail VDD sg13_lv_pmos w=8u l=0.13u ng=1
Xmaster_source_switch master_source_tail VSS VDD VDD sg13_lv_pmos w=4u l=0.13u ng=1

Isource_cascode VCP VSS pwl(0 0 20n {(code + 1)*unit})
Xreplica_source_cascode VCP VCP replica_source_mid VDD sg13_lv_pmos w=6u l=0.3u ng=1
Xreplica_source_long replica_source_mid replica_source_mid VDD VDD sg13_lv_pmos w=12u l=0.5u ng=2

* decoupling
Xdecouple_vbn VSS VBN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
Xdecouple_vcn VSS VCN VSS VSS sg13_lv_nmos w=10u l=10u ng=1
Xdecouple_vbp VDD VBP VDD VDD sg13_lv_pmos w=10u l=10u ng=1
Xdecouple_vcp VDD VCP VDD VDD sg13_lv_pmos w=10u l=10u ng=1

* ----------------------------------------------------------------------------
* Signal path
* ----------------------------------------------------------------------------
* The driving stage gives the stage under test a cell's edge, and the load
* stage with a restorer and its inverter gives it a cell's load.

Xreceiver CLK D0 VDD VSS input_receiver
Xwire_clk CLK VSS cparasitic C=20f
Xdriver D0 Q1 VBN VCN VBP VCP SELHI SELHIB VDD VSS probe_stage
Xrestorer1 Q1 TAP1 VDD VSS edge_restorer
Xdut Q1 Q2 VBN VCN VBP VCP SELHI SELHIB VDD VSS probe_stage
Xrestorer2 Q2 TAP2 VDD VSS edge_restorer
Xload Q2 Q3 VBN VCN VBP VCP SELHI SELHIB VDD VSS probe_stage
Xrestorer3 Q3 TAP3 VDD VSS edge_restorer
Xinv1 out1 TAP1 VDDLOAD VSS sg13g2_inv_1
Xinv2 out2 TAP2 VDDLOAD VSS sg13g2_inv_1
Xinv3 out3 TAP3 VDDLOAD VSS sg13g2_inv_1
Xwire_tap1 TAP1 VSS cparasitic C=5f
Xwire_tap2 TAP2 VSS cparasitic C=5f
Xwire_tap3 TAP3 VSS cparasitic C=5f

.save v(VDD) v(Q1) v(Q2) v(Q3)
.save v(xdut.sink) v(xdut.source) v(xdut.xcell.xa) v(xdut.xcell.yb)
.save @n.xdut.xcell.xmp1.nsg13_lv_pmos[ids] @n.xdut.xcell.xmn1.nsg13_lv_nmos[ids]

.tran 100p {settle + cycles*period} 0 20p

* ----------------------------------------------------------------------------
* Runs
* ----------------------------------------------------------------------------

.control
set codes    = ( 31 3 3 3 )
set periods  = ( 4e-9 10e-9 10e-9 10e-9 )
set supplies = ( 0 1.08 1.20 1.32 )
set labels   = ( full v108 v120 v132 )
let function = 1
foreach index 1 2 3 4
  set label = $labels[$index]
  set period_value = $periods[$index]
  alterparam code = $codes[$index]
  alterparam period = $period_value
  if $index > 1
    alterparam supply = $supplies[$index]
  end
  reset
  run

  meas tran level avg v(VDD) from=50n to=150n
  let half = level / 2
  let half_period = $period_value / 2

  * stage delay, mean of five edges each way
  * The stage under test and the load stage must each pass every edge
  * within half a period, or the function flag drops.
  let rise_sum = 0
  let fall_sum = 0
  let edge = 3
  while edge < 8
    meas tran in_rise  when v(Q1)=$&half rise=$&edge
    meas tran out_rise when v(Q2)=$&half rise=$&edge
    meas tran end_rise when v(Q3)=$&half rise=$&edge
    meas tran in_fall  when v(Q1)=$&half fall=$&edge
    meas tran out_fall when v(Q2)=$&half fall=$&edge
    meas tran end_fall when v(Q3)=$&half fall=$&edge
    let delays = vector(4)
    let delays[0] = out_rise - in_rise
    let delays[1] = out_fall - in_fall
    let delays[2] = end_rise - out_rise
    let delays[3] = end_fall - out_fall
    if vecmin(delays) <= 0
      let function = 0
    end
    if vecmax(delays) >= half_period
      let function = 0
    end
    let rise_sum = rise_sum + delays[0]
    let fall_sum = fall_sum + delays[1]
    let edge = edge + 1
  end
  let rise_ps = 1e12 * rise_sum / 5
  let fall_ps = 1e12 * fall_sum / 5
  echo delay_rise_ps_$label = $&rise_ps
  echo delay_fall_ps_$label = $&fall_ps
  set rise_$label = "$&rise_ps"
  set fall_$label = "$&fall_ps"

  if $index = 1
    * ramp, turn-on and flip of the fifth edges
    * The ramp ends when the trip device carries 1 uA, the trip level of
    * review_trip_threshold, and the turn-on ends when the driven node
    * crosses mid-rail.
    let trip_p = abs(@n.xdut.xcell.xmp1.nsg13_lv_pmos[ids])
    let trip_n = abs(@n.xdut.xcell.xmn1.nsg13_lv_nmos[ids])
    meas tran rise_in   when v(Q1)=$&half rise=5
    meas tran rise_trip when trip_p=1u rise=1 td=$&rise_in
    meas tran rise_xa   when v(xdut.xcell.xa)=$&half rise=1 td=$&rise_in
    meas tran rise_out  when v(Q2)=$&half rise=1 td=$&rise_in
    meas tran fall_in   when v(Q1)=$&half fall=5
    meas tran fall_trip when trip_n=1u rise=1 td=$&fall_in
    meas tran fall_yb   when v(xdut.xcell.yb)=$&half fall=1 td=$&fall_in
    meas tran fall_out  when v(Q2)=$&half fall=1 td=$&fall_in
    let ramp_rise_ps    = 1e12 * (rise_trip - rise_in)
    let turn_on_rise_ps = 1e12 * (rise_xa - rise_trip)
    let flip_rise_ps    = 1e12 * (rise_out - rise_xa)
    let ramp_fall_ps    = 1e12 * (fall_trip - fall_in)
    let turn_on_fall_ps = 1e12 * (fall_yb - fall_trip)
    let flip_fall_ps    = 1e12 * (fall_out - fall_yb)
    print ramp_rise_ps turn_on_rise_ps flip_rise_ps
    print ramp_fall_ps turn_on_fall_ps flip_fall_ps

    * excursions beyond the rails, from the third edge on
    meas tran from_edge when v(Q1)=$&half rise=3
    meas tran sink_max   max v(xdut.sink)      from=$&from_edge
    meas tran sink_min   min v(xdut.sink)      from=$&from_edge
    meas tran source_max max v(xdut.source)    from=$&from_edge
    meas tran source_min min v(xdut.source)    from=$&from_edge
    meas tran xa_max     max v(xdut.xcell.xa)  from=$&from_edge
    meas tran xa_min     min v(xdut.xcell.xa)  from=$&from_edge
    meas tran yb_max     max v(xdut.xcell.yb)  from=$&from_edge
    meas tran yb_min     min v(xdut.xcell.yb)  from=$&from_edge
    let sink_above_mv   = 1000 * (sink_max - level)
    let sink_below_mv   = -1000 * sink_min
    let source_above_mv = 1000 * (source_max - level)
    let source_below_mv = -1000 * source_min
    let xa_above_mv     = 1000 * (xa_max - level)
    let xa_below_mv     = -1000 * xa_min
    let yb_above_mv     = 1000 * (yb_max - level)
    let yb_below_mv     = -1000 * yb_min
    print sink_above_mv sink_below_mv source_above_mv source_below_mv
    print xa_above_mv xa_below_mv yb_above_mv yb_below_mv
  end
end

* change of the code-3 delay over the supply range
let change_rise_pct = 100 * ($rise_v132 - $rise_v108) / $rise_v120
let change_fall_pct = 100 * ($fall_v132 - $fall_v108) / $fall_v120
print change_rise_pct change_fall_pct function
.endc
.end
