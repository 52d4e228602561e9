* current_dac headroom at codes 31 and 7
* ============================================================================
* dac_headroom.sp -- current_dac and leg headroom at codes 31 and 7
* ============================================================================

.include $ROOT/spice/stage_legs.spice

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supply, references and codes
* ----------------------------------------------------------------------------
* Each code has its own reference and DAC, slope code 1 as in the line.

vsup    vdd    0      pwl(0 0 100n {vdd})

xreference31 vdd 0 iref31 vdd 0 current_reference
xdac31  iref31 vdd vdd vdd vdd vdd vbn31 vbp31 vcn31 vcp31 selhi31 selhib31 vdd 0 current_dac
xreference7  vdd 0 iref7 vdd 0 current_reference
xdac7   iref7  vdd vdd vdd 0 0     vbn7 vbp7 vcn7 vcp7 selhi7 selhib7 vdd 0 current_dac

* ----------------------------------------------------------------------------
* One conducting stage a code
* ----------------------------------------------------------------------------
* The sink half conducts with its trigger node 0.5 V below VDD, the source
* half with its trigger node 0.5 V above VSS. That is the trigger node at the
* driven node's switching point at the slow corner, its lowest point in a
* counted ramp.

vsink   sink   0 {vdd - 0.5}
vsource source 0 0.5
vidle_n idle_n 0 0
vidle_p idle_p 0 {vdd}

xsink31   vdd sink   idle_n vbn31 vbp31 vcn31 vcp31 selhi31 selhib31 vdd 0 stage_legs
xsource31 0   idle_p source vbn31 vbp31 vcn31 vcp31 selhi31 selhib31 vdd 0 stage_legs
xsink7    vdd sink   idle_n vbn7  vbp7  vcn7  vcp7  selhi7  selhib7  vdd 0 stage_legs
xsource7  0   idle_p source vbn7  vbp7  vcn7  vcp7  selhi7  selhib7  vdd 0 stage_legs

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* The reference has started and every line has settled long before 3 us.
* The masters' select and rail switches run in triode by design and are not
* counted, nor are the lower devices of the short masters' series pairs and
* of the helpers' stacks. At code 31 the low bits run through their second
* cascodes; at code 7 the masters' amplifiers, helpers and feeds are counted.

.save v(vbn31) v(vbp31) v(vbn7) v(vbp7) v(vcn7) v(vcp7)
.save
+ @n.xdac31.xmnuu.nsg13_lv_nmos[vds] @n.xdac31.xmnuu.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnu0.nsg13_lv_nmos[vds] @n.xdac31.xmnu0.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnu1.nsg13_lv_nmos[vds] @n.xdac31.xmnu1.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnu2.nsg13_lv_nmos[vds] @n.xdac31.xmnu2.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnu3.nsg13_lv_nmos[vds] @n.xdac31.xmnu3.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnu4.nsg13_lv_nmos[vds] @n.xdac31.xmnu4.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnchu.nsg13_lv_nmos[vds] @n.xdac31.xmnchu.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnch0.nsg13_lv_nmos[vds] @n.xdac31.xmnch0.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnch1.nsg13_lv_nmos[vds] @n.xdac31.xmnch1.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnch2.nsg13_lv_nmos[vds] @n.xdac31.xmnch2.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnc3.nsg13_lv_nmos[vds] @n.xdac31.xmnc3.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmnc4.nsg13_lv_nmos[vds] @n.xdac31.xmnc4.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmsink_short1.nsg13_lv_nmos[vds] @n.xdac31.xmsink_short1.nsg13_lv_nmos[vdss]
+ @n.xdac31.xmpuu.nsg13_lv_pmos[vds] @n.xdac31.xmpuu.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpu0.nsg13_lv_pmos[vds] @n.xdac31.xmpu0.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpu1.nsg13_lv_pmos[vds] @n.xdac31.xmpu1.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpu2.nsg13_lv_pmos[vds] @n.xdac31.xmpu2.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpu3.nsg13_lv_pmos[vds] @n.xdac31.xmpu3.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpu4.nsg13_lv_pmos[vds] @n.xdac31.xmpu4.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpchu.nsg13_lv_pmos[vds] @n.xdac31.xmpchu.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpch0.nsg13_lv_pmos[vds] @n.xdac31.xmpch0.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpch1.nsg13_lv_pmos[vds] @n.xdac31.xmpch1.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpch2.nsg13_lv_pmos[vds] @n.xdac31.xmpch2.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpc3.nsg13_lv_pmos[vds] @n.xdac31.xmpc3.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmpc4.nsg13_lv_pmos[vds] @n.xdac31.xmpc4.nsg13_lv_pmos[vdss]
+ @n.xdac31.xmsource_short1.nsg13_lv_pmos[vds] @n.xdac31.xmsource_short1.nsg13_lv_pmos[vdss]
+ @n.xsink31.xsink_short.nsg13_lv_nmos[vds] @n.xsink31.xsink_short.nsg13_lv_nmos[vdss]
+ @n.xsource31.xsource_short.nsg13_lv_pmos[vds] @n.xsource31.xsource_short.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmnuu.nsg13_lv_nmos[vds] @n.xdac7.xmnuu.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmnu0.nsg13_lv_nmos[vds] @n.xdac7.xmnu0.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmnu1.nsg13_lv_nmos[vds] @n.xdac7.xmnu1.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmnu2.nsg13_lv_nmos[vds] @n.xdac7.xmnu2.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmncu.nsg13_lv_nmos[vds] @n.xdac7.xmncu.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmnc0.nsg13_lv_nmos[vds] @n.xdac7.xmnc0.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmnc1.nsg13_lv_nmos[vds] @n.xdac7.xmnc1.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmnc2.nsg13_lv_nmos[vds] @n.xdac7.xmnc2.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_long.nsg13_lv_nmos[vds] @n.xdac7.xmsink_long.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_cascode.nsg13_lv_nmos[vds] @n.xdac7.xmsink_cascode.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmcpu.nsg13_lv_nmos[vds] @n.xdac7.xmcpu.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmcp0.nsg13_lv_nmos[vds] @n.xdac7.xmcp0.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmcp1.nsg13_lv_nmos[vds] @n.xdac7.xmcp1.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmcp2.nsg13_lv_nmos[vds] @n.xdac7.xmcp2.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_helper_cascode.nsg13_lv_nmos[vds] @n.xdac7.xmsink_helper_cascode.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_amp_mirror.nsg13_lv_nmos[vds] @n.xdac7.xmsink_amp_mirror.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_feedu.nsg13_lv_nmos[vds] @n.xdac7.xmsource_feedu.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_feed0.nsg13_lv_nmos[vds] @n.xdac7.xmsource_feed0.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_feed1.nsg13_lv_nmos[vds] @n.xdac7.xmsource_feed1.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_feed2.nsg13_lv_nmos[vds] @n.xdac7.xmsource_feed2.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_amp_tail.nsg13_lv_nmos[vds] @n.xdac7.xmsource_amp_tail.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_amp_copyu.nsg13_lv_nmos[vds] @n.xdac7.xmsink_amp_copyu.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_amp_copy0.nsg13_lv_nmos[vds] @n.xdac7.xmsink_amp_copy0.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_amp_copy1.nsg13_lv_nmos[vds] @n.xdac7.xmsink_amp_copy1.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsink_amp_copy2.nsg13_lv_nmos[vds] @n.xdac7.xmsink_amp_copy2.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_amp_plus.nsg13_lv_nmos[vds] @n.xdac7.xmsource_amp_plus.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmsource_amp_minus.nsg13_lv_nmos[vds] @n.xdac7.xmsource_amp_minus.nsg13_lv_nmos[vdss]
+ @n.xdac7.xmpuu.nsg13_lv_pmos[vds] @n.xdac7.xmpuu.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpu0.nsg13_lv_pmos[vds] @n.xdac7.xmpu0.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpu1.nsg13_lv_pmos[vds] @n.xdac7.xmpu1.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpu2.nsg13_lv_pmos[vds] @n.xdac7.xmpu2.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpcu.nsg13_lv_pmos[vds] @n.xdac7.xmpcu.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpc0.nsg13_lv_pmos[vds] @n.xdac7.xmpc0.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpc1.nsg13_lv_pmos[vds] @n.xdac7.xmpc1.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmpc2.nsg13_lv_pmos[vds] @n.xdac7.xmpc2.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_long.nsg13_lv_pmos[vds] @n.xdac7.xmsource_long.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_cascode.nsg13_lv_pmos[vds] @n.xdac7.xmsource_cascode.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmcnu.nsg13_lv_pmos[vds] @n.xdac7.xmcnu.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmcn0.nsg13_lv_pmos[vds] @n.xdac7.xmcn0.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmcn1.nsg13_lv_pmos[vds] @n.xdac7.xmcn1.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmcn2.nsg13_lv_pmos[vds] @n.xdac7.xmcn2.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_helper_cascode.nsg13_lv_pmos[vds] @n.xdac7.xmsource_helper_cascode.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_amp_mirror.nsg13_lv_pmos[vds] @n.xdac7.xmsource_amp_mirror.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_feedu.nsg13_lv_pmos[vds] @n.xdac7.xmsink_feedu.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_feed0.nsg13_lv_pmos[vds] @n.xdac7.xmsink_feed0.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_feed1.nsg13_lv_pmos[vds] @n.xdac7.xmsink_feed1.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_feed2.nsg13_lv_pmos[vds] @n.xdac7.xmsink_feed2.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_amp_tail.nsg13_lv_pmos[vds] @n.xdac7.xmsink_amp_tail.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_amp_copyu.nsg13_lv_pmos[vds] @n.xdac7.xmsource_amp_copyu.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_amp_copy0.nsg13_lv_pmos[vds] @n.xdac7.xmsource_amp_copy0.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_amp_copy1.nsg13_lv_pmos[vds] @n.xdac7.xmsource_amp_copy1.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsource_amp_copy2.nsg13_lv_pmos[vds] @n.xdac7.xmsource_amp_copy2.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_amp_plus.nsg13_lv_pmos[vds] @n.xdac7.xmsink_amp_plus.nsg13_lv_pmos[vdss]
+ @n.xdac7.xmsink_amp_minus.nsg13_lv_pmos[vds] @n.xdac7.xmsink_amp_minus.nsg13_lv_pmos[vdss]
+ @n.xsink7.xsink_long.nsg13_lv_nmos[vds] @n.xsink7.xsink_long.nsg13_lv_nmos[vdss]
+ @n.xsink7.xsink_cascode.nsg13_lv_nmos[vds] @n.xsink7.xsink_cascode.nsg13_lv_nmos[vdss]
+ @n.xsource7.xsource_long.nsg13_lv_pmos[vds] @n.xsource7.xsource_long.nsg13_lv_pmos[vdss]
+ @n.xsource7.xsource_cascode.nsg13_lv_pmos[vds] @n.xsource7.xsource_cascode.nsg13_lv_pmos[vdss]

.control
set num_threads=1
tran 5n 3u

* least Vds - Vdsat at code 31, short segments
* A device that is not found leaves m at its preset -1 V, so the row fails.
let margin = 1
foreach device xmnuu xmnu0 xmnu1 xmnu2 xmnu3 xmnu4 xmnchu xmnch0 xmnch1 xmnch2 xmnc3 xmnc4 xmsink_short1
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xdac31.{$device}.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xdac31.{$device}.nsg13_lv_nmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach device xmpuu xmpu0 xmpu1 xmpu2 xmpu3 xmpu4 xmpchu xmpch0 xmpch1 xmpch2 xmpc3 xmpc4 xmsource_short1
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xdac31.{$device}.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xdac31.{$device}.nsg13_lv_pmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach device xsink_short
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xsink31.{$device}.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xsink31.{$device}.nsg13_lv_nmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach device xsource_short
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xsource31.{$device}.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xsource31.{$device}.nsg13_lv_pmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
let margin_code31_mv = 1000 * margin

* least Vds - Vdsat at code 7, long segments and cascodes
let margin = 1
foreach device xmnuu xmnu0 xmnu1 xmnu2 xmncu xmnc0 xmnc1 xmnc2 xmsink_long xmsink_cascode xmcpu xmcp0 xmcp1 xmcp2 xmsink_helper_cascode xmsink_amp_mirror xmsource_feedu xmsource_feed0 xmsource_feed1 xmsource_feed2 xmsource_amp_tail xmsink_amp_copyu xmsink_amp_copy0 xmsink_amp_copy1 xmsink_amp_copy2 xmsource_amp_plus xmsource_amp_minus
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xdac7.{$device}.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xdac7.{$device}.nsg13_lv_nmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach device xmpuu xmpu0 xmpu1 xmpu2 xmpcu xmpc0 xmpc1 xmpc2 xmsource_long xmsource_cascode xmcnu xmcn0 xmcn1 xmcn2 xmsource_helper_cascode xmsource_amp_mirror xmsink_feedu xmsink_feed0 xmsink_feed1 xmsink_feed2 xmsink_amp_tail xmsource_amp_copyu xmsource_amp_copy0 xmsource_amp_copy1 xmsource_amp_copy2 xmsink_amp_plus xmsink_amp_minus
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xdac7.{$device}.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xdac7.{$device}.nsg13_lv_pmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach device xsink_long xsink_cascode
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xsink7.{$device}.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xsink7.{$device}.nsg13_lv_nmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach device xsource_long xsource_cascode
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xsource7.{$device}.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xsource7.{$device}.nsg13_lv_pmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
let margin_code7_mv = 1000 * margin

let dac_saturation_margin_mv = min(margin_code31_mv, margin_code7_mv)
print dac_saturation_margin_mv margin_code31_mv margin_code7_mv
let last = length(time) - 1
let vbn_code31_v = v(vbn31)[last]
let vbp_code31_v = v(vbp31)[last]
let vcn_code7_v = v(vcn7)[last]
let vcp_code7_v = v(vcp7)[last]
print vbn_code31_v vbp_code31_v vcn_code7_v vcp_code7_v
.endc

.end
