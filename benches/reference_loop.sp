reference_loop
* ============================================================================
* reference_loop.sp -- loop gains of the current reference
* ============================================================================

* The loops cannot be cut in series from outside the block, so each return
* ratio comes from Blackman's formula at one node, T = Z(node, loop held) /
* Z(node, closed) - 1. The loop is held by 1 F shunts that short the
* controlling nodes at AC and leave the DC point alone. The shunts are kept
* at 1 fF during the ramp, which they would otherwise hold at zero. Amplifier loop: test
* current into vo, vx and vg held. PTAT loop: test current into vn, vp held.

* ----------------------------------------------------------------------------
* Supply
* ----------------------------------------------------------------------------

* The DC value serves the AC operating point, the ramp the transient.
vdd VDD 0 dc {vdd} pwl 0 0 1u {vdd}

* ----------------------------------------------------------------------------
* Four references at slope code 1 (the line's), each loaded by the DAC input
* ----------------------------------------------------------------------------

xamp VDD 0 iamp VDD 0 current_reference
xload_amp0 iamp iamp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_amp1 iamp iamp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_amp2 iamp iamp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_amp3 iamp iamp 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xampk VDD 0 iampk VDD 0 current_reference
xload_ampk0 iampk iampk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ampk1 iampk iampk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ampk2 iampk iampk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ampk3 iampk iampk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xptat VDD 0 iptat VDD 0 current_reference
xload_ptat0 iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ptat1 iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ptat2 iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ptat3 iptat iptat 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xptatk VDD 0 iptatk VDD 0 current_reference
xload_ptatk0 iptatk iptatk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ptatk1 iptatk iptatk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ptatk2 iptatk iptatk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_ptatk3 iptatk iptatk 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* ----------------------------------------------------------------------------
* Test currents and loop holds
* ----------------------------------------------------------------------------

itest_amp   0 xamp.vo   dc 0 ac 1
itest_ampk  0 xampk.vo  dc 0 ac 1
itest_ptat  0 xptat.vn  dc 0 ac 1
itest_ptatk 0 xptatk.vn dc 0 ac 1

chold_vx xampk.vx  0 1f
chold_vg xampk.vg  0 1f
chold_vp xptatk.vp 0 1f

.save v(xamp.vo) v(xampk.vo) v(xptat.vn) v(xptatk.vn)
.save @n.xamp.xmn1.nsg13_lv_nmos[ids]   @n.xamp.xmb1.nsg13_lv_nmos[ids]
.save @n.xampk.xmn1.nsg13_lv_nmos[ids]  @n.xampk.xmb1.nsg13_lv_nmos[ids]
.save @n.xptat.xmn1.nsg13_lv_nmos[ids]  @n.xptat.xmb1.nsg13_lv_nmos[ids]
.save @n.xptatk.xmn1.nsg13_lv_nmos[ids] @n.xptatk.xmb1.nsg13_lv_nmos[ids]

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Started state from the ramp
* ----------------------------------------------------------------------------

tran 20n 20u
let last = length(time) - 1
let ramp_core = vector(4)
let ramp_ptat = vector(4)
let ramp_core[0] = @n.xamp.xmn1.nsg13_lv_nmos[ids][last]
let ramp_core[1] = @n.xampk.xmn1.nsg13_lv_nmos[ids][last]
let ramp_core[2] = @n.xptat.xmn1.nsg13_lv_nmos[ids][last]
let ramp_core[3] = @n.xptatk.xmn1.nsg13_lv_nmos[ids][last]
let ramp_ptat[0] = @n.xamp.xmb1.nsg13_lv_nmos[ids][last]
let ramp_ptat[1] = @n.xampk.xmb1.nsg13_lv_nmos[ids][last]
let ramp_ptat[2] = @n.xptat.xmb1.nsg13_lv_nmos[ids][last]
let ramp_ptat[3] = @n.xptatk.xmb1.nsg13_lv_nmos[ids][last]

* ----------------------------------------------------------------------------
* AC operating point, which must be the started state
* ----------------------------------------------------------------------------

* A solver may settle on the dead state, which would give a meaningless AC
* answer, so the run stops unless every branch agrees with the ramp to 1 %.
alter chold_vx = 1
alter chold_vg = 1
alter chold_vp = 1
op
let ramp_core = tran1.ramp_core
let ramp_ptat = tran1.ramp_ptat
let op_core = vector(4)
let op_ptat = vector(4)
let op_core[0] = @n.xamp.xmn1.nsg13_lv_nmos[ids]
let op_core[1] = @n.xampk.xmn1.nsg13_lv_nmos[ids]
let op_core[2] = @n.xptat.xmn1.nsg13_lv_nmos[ids]
let op_core[3] = @n.xptatk.xmn1.nsg13_lv_nmos[ids]
let op_ptat[0] = @n.xamp.xmb1.nsg13_lv_nmos[ids]
let op_ptat[1] = @n.xampk.xmb1.nsg13_lv_nmos[ids]
let op_ptat[2] = @n.xptat.xmb1.nsg13_lv_nmos[ids]
let op_ptat[3] = @n.xptatk.xmb1.nsg13_lv_nmos[ids]
let core_error = vecmax(abs(op_core / ramp_core - 1))
let ptat_error = vecmax(abs(op_ptat / ramp_ptat - 1))
let least_current = vecmin(ramp_core)
let least_ptat = vecmin(ramp_ptat)
let operating_point_error_pct = 100 * (core_error + ptat_error)
echo operating_point_error_pct = $&operating_point_error_pct
if least_current < 1e-6 | least_ptat < 0.3e-6
  echo error: the reference did not start on the ramp
  quit 1
end
if core_error > 0.01 | ptat_error > 0.01
  echo error: the AC operating point is not the started state
  quit 1
end

* ----------------------------------------------------------------------------
* Amplifier loop
* ----------------------------------------------------------------------------

ac dec 40 1 1g
let loop = v(xampk.vo) / v(xamp.vo) - 1
let gain = abs(loop)
let phase = 180 / pi * cph(loop)
let amplifier_dc_gain = real(loop[0])
echo amplifier_dc_gain = $&amplifier_dc_gain
if amplifier_dc_gain < 1
  echo error: the amplifier loop has no gain to cross over
  quit 1
end

* first fall through unity, interpolated on a log frequency scale
let points = length(gain)
let index = 1
let found = 0
while index < points
  if found = 0 & gain[index] < 1
    let found = index
  end
  let index = index + 1
end
if found = 0
  echo error: the amplifier loop gain never falls below 1
  quit 1
end
let above = found - 1
let weight = ln(gain[above]) / (ln(gain[above]) - ln(gain[found]))
let crossover_phase = phase[above] + weight * (phase[found] - phase[above])
let crossover_log = log10(real(frequency[above])) + weight * (log10(real(frequency[found])) - log10(real(frequency[above])))
let crossover_mhz = 10^crossover_log / 1e6
let phase_margin_deg = 180 + crossover_phase
echo crossover_mhz = $&crossover_mhz
echo phase_margin_deg = $&phase_margin_deg

* ----------------------------------------------------------------------------
* PTAT loop
* ----------------------------------------------------------------------------

* The beta multiplier is positive feedback, so its return ratio is negative.
let ptat_return = v(xptatk.vn) / v(xptat.vn) - 1
let ptat_loop_gain = vecmax(abs(ptat_return))
let ptat_dc_return = real(ptat_return[0])
echo ptat_dc_return = $&ptat_dc_return
echo ptat_loop_gain = $&ptat_loop_gain
.endc

.end
