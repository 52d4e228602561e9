* stage delay across the code 7/8 segment boundary
* ============================================================================
* code_boundary.sp -- stage delay at codes 6 to 9 and the step at 7 to 8
* ============================================================================

.include $ROOT/spice/stage_legs.spice

.param vdd = 1.2 settle = 2u period = 10n

* ----------------------------------------------------------------------------
* Supply and clock
* ----------------------------------------------------------------------------

vsup   vdd    0      pwl(0 0 100n {vdd})
vclock clock_source 0 pulse(0 {vdd} {settle} 50p 50p {period/2 - 50p} {period})

* ----------------------------------------------------------------------------
* One bias tree and three stages a code
* ----------------------------------------------------------------------------
* Each code has its own reference and DAC. The first stage gives the counted
* stage a cell's edge, the last gives it a cell's load.

.subckt boundary_stage clock_source q1 vdd code0 code1 code2 code3 code4
rsource clock_source d0 50
xreference vdd 0 iref vdd 0 current_reference
xdac iref code0 code1 code2 code3 code4 vbn vbp vcn vcp selhi selhib vdd 0 current_dac
xcell0 d0 q0 sink0 source0 vdd 0 delay_cell
xlegs0 d0 sink0 source0 vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xcell1 q0 q1 sink1 source1 vdd 0 delay_cell
xlegs1 q0 sink1 source1 vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xcell2 q1 q2 sink2 source2 vdd 0 delay_cell
xlegs2 q1 sink2 source2 vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xwire_sink0 sink0 0 cparasitic C=2f
xwire_source0 source0 0 cparasitic C=2f
xwire_sink1 sink1 0 cparasitic C=2f
xwire_source1 source1 0 cparasitic C=2f
xwire_sink2 sink2 0 cparasitic C=2f
xwire_source2 source2 0 cparasitic C=2f
xwire_q0 q0 0 cparasitic C=4f
xwire_q1 q1 0 cparasitic C=4f
xwire_q2 q2 0 cparasitic C=4f
.ends boundary_stage

* code n: CODE0 to CODE4 as vdd or 0
xcode6 clock_source q6 vdd 0   vdd vdd 0   0 boundary_stage
xcode7 clock_source q7 vdd vdd vdd vdd 0   0 boundary_stage
xcode8 clock_source q8 vdd 0   0   0   vdd 0 boundary_stage
xcode9 clock_source q9 vdd vdd 0   0   vdd 0 boundary_stage

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vdd) v(clock_source) v(xcode6.q0) v(q6) v(xcode7.q0) v(q7)
.save v(xcode8.q0) v(q8) v(xcode9.q0) v(q9)

.tran 10p {settle + 4 * period} 0 100p

.control
run

* third clock period, both edges of the counted stage
meas tran supply avg v(vdd) from=1u to=1.5u
let half = supply / 2
meas tran from when v(clock_source)=$&half rise=3
foreach code 6 7 8 9
  meas tran rise_in when v(xcode{$code}.q0)=$&half rise=1 td=$&from
  meas tran rise_out when v(q{$code})=$&half rise=1 td=$&from
  meas tran fall_in when v(xcode{$code}.q0)=$&half fall=1 td=$&from
  meas tran fall_out when v(q{$code})=$&half fall=1 td=$&from
  let rise_ps = 1e12 * (rise_out - rise_in)
  let fall_ps = 1e12 * (fall_out - fall_in)
  echo "code $code rise_ps $&rise_ps fall_ps $&fall_ps"
  if $code = 7
    let rise7 = rise_ps
    let fall7 = fall_ps
  end
  if $code = 8
    let rise8 = rise_ps
    let fall8 = fall_ps
  end
end

* A step at or above zero is a delay that does not fall from code 7 to 8.
let step_rise_pct = 100 * (rise8 - rise7) / rise7
let step_fall_pct = 100 * (fall8 - fall7) / fall7
let step_pct = max(step_rise_pct, step_fall_pct)
print rise7 rise8 fall7 fall8
print step_rise_pct step_fall_pct step_pct
.endc

.end
