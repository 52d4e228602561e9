unit_currents -- leg current of each side at all 32 codes
* ============================================================================
* unit_currents.sp -- leg currents of both sides at all 32 codes
* ============================================================================

.include $ROOT/spice/stage_legs.spice

* The trigger nodes are held 0.5 V from their rails, as in dac_headroom: that
* is the trigger node at the driven node's switching point at the slow
* corner, its lowest point in a counted ramp.
.param vdd = 1.2 swing = 0.5

* ----------------------------------------------------------------------------
* Supply, code and held trigger nodes
* ----------------------------------------------------------------------------

vsup    vdd    0 {vdd}
vcode0  code0  0 0
vcode1  code1  0 0
vcode2  code2  0 0
vcode3  code3  0 0
vcode4  code4  0 0
vsink   sink   0 {vdd - swing}
vsource source 0 {swing}

* ----------------------------------------------------------------------------
* Bias tree and two conducting legs
* ----------------------------------------------------------------------------
* Slope code 1 as in the line. The sink legs conduct with D high and the
* source legs with D low, and the idle trigger node of each stays at its
* precharge rail.

xreference vdd 0 iref vdd 0 current_reference
xdac    iref code0 code1 code2 code3 code4 vbn vbp vcn vcp selhi selhib vdd 0 current_dac
xsink   vdd  sink  0      vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xsource 0    vdd   source vbn vbp vcn vcp selhi selhib vdd 0 stage_legs

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* One operating point a code. The reference must lie in the design window
* of reference_startup (core 5 to 15 uA, PTAT branch 0.08 to 0.6 of it) at
* every code, so a point left in a zero-current or half-started state is
* refused by the post. These points agreed within 0.013 % with all 32 codes
* started together from a supply ramp at tt, slow and fast, which takes four
* times as long.

.control
set num_threads=1
op
let supply = v(vdd)
set supply = "$&supply"

echo "code sink_a source_a started" > unit_currents.txt
foreach code 0 1 2 3 4 5 6 7 8 9 10 11 12 13 14 15 16 17 18 19 20 21 22 23 24 25 26 27 28 29 30 31

  * code pins
  * The last point's vectors are destroyed first, so a point that fails
  * leaves a broken line in the table rather than the code before it.
  destroy all
  let remainder = $code
  foreach bit 0 1 2 3 4
    let level = (remainder - 2 * floor(remainder / 2)) * $supply
    alter vcode{$bit} = $&level
    let remainder = floor(remainder / 2)
  end
  op

  * leg currents and the reference's state
  let sink = -i(vsink)
  let source = i(vsource)
  let core = @n.xreference.xmn1.nsg13_lv_nmos[ids]
  let ptat = @n.xreference.xmb1.nsg13_lv_nmos[ids] / core
  let started = 1
  if core < 5e-6 | core > 15e-6
    let started = 0
  end
  if ptat < 0.08 | ptat > 0.6
    let started = 0
  end
  echo "$code $&sink $&source $&started" >> unit_currents.txt

  * short segment against its master's two fingers at code 8, in mV
  if $code = 8
    echo "code 8 short segment    vds_mv    vth_mv"
    foreach device xsink.xsink_short xdac.xmsink_short1 xdac.xmsink_short2
      let vds_mv = 1000 * @n.{$device}.nsg13_lv_nmos[vds]
      let vth_mv = 1000 * @n.{$device}.nsg13_lv_nmos[vth]
      echo "$device $&vds_mv $&vth_mv"
    end
    foreach device xsource.xsource_short xdac.xmsource_short1 xdac.xmsource_short2
      let vds_mv = 1000 * @n.{$device}.nsg13_lv_pmos[vds]
      let vth_mv = 1000 * @n.{$device}.nsg13_lv_pmos[vth]
      echo "$device $&vds_mv $&vth_mv"
    end
  end
end
.endc

.end
