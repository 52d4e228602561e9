* current_dac kickback and bias settling
* ============================================================================
* review_kickback.sp -- bias kick from one switching leg, and bias settling
* ============================================================================

.include $ROOT/spice/stage_legs.spice

.param vdd = 1.2 code = 3 settle = 2u

* ----------------------------------------------------------------------------
* Supply, reference and code
* ----------------------------------------------------------------------------

vsup    vdd    0      pwl(0 0 100n {vdd})
vcode0  code0  0      {vdd * (code - 2 * floor(code / 2))}
vcode1  code1  0      {vdd * (floor(code / 2) - 2 * floor(code / 4))}
vcode2  code2  0      {vdd * (floor(code / 4) - 2 * floor(code / 8))}
vcode3  code3  0      {vdd * (floor(code / 8) - 2 * floor(code / 16))}
vcode4  code4  0      {vdd * floor(code / 16)}

xreference vdd 0 iref vdd 0 current_reference
xdut    iref code0 code1 code2 code3 code4 vbn vbp vcn vcp selhi selhib vdd 0 current_dac

* ----------------------------------------------------------------------------
* Ten stages' legs
* ----------------------------------------------------------------------------
* Stage 0 switches at 100 MHz for 20 periods after the settling wait. Stage 1
* is split in two, so that both of its halves conduct throughout and their
* currents are sensed. Stages 2 to 8 hold their inputs low. The trigger
* nodes sit 0.5 V from their rails.

vtoggle toggle 0 pulse(0 {vdd} {settle} 50p 50p {5n - 50p} 10n 20)
vsink   sink   0 {vdd - 0.5}
vsource source 0 0.5
vsense_sink   sink   sink1   0
vsense_source source1 source 0

xlegs0  toggle sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs1_sink   vdd sink1 idle1   vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs1_source 0   idle2 source1 vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs2  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs3  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs4  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs5  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs6  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs7  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
xlegs8  0      sink    source  vbn vbp vcn vcp selhi selhib vdd 0 stage_legs
vidle1  idle1  0 0
vidle2  idle2  0 {vdd}

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vbn) v(vbp) v(vcn) v(vcp) i(vsense_sink) i(vsense_source)

.control
set num_threads=1
tran 0.2n 2.2u 0 0.2n

* settling after the supply ramp, last time outside 0.1 % of the value
* just before the legs start switching
meas tran final_vbn find v(vbn) at=1.99u
meas tran final_vbp find v(vbp) at=1.99u
meas tran final_vcn find v(vcn) at=1.99u
meas tran final_vcp find v(vcp) at=1.99u
let outside_vbn = 0
let outside_vbp = 0
let outside_vcn = 0
let outside_vcp = 0
let point = 0
while time[point] < 1.99u
  if abs(v(vbn)[point] - final_vbn) > 0.001 * abs(final_vbn)
    let outside_vbn = time[point]
  end
  if abs(v(vbp)[point] - final_vbp) > 0.001 * abs(final_vbp)
    let outside_vbp = time[point]
  end
  if abs(v(vcn)[point] - final_vcn) > 0.001 * abs(final_vcn)
    let outside_vcn = time[point]
  end
  if abs(v(vcp)[point] - final_vcp) > 0.001 * abs(final_vcp)
    let outside_vcp = time[point]
  end
  let point = point + 1
end
let settle_vbn_us = 1e6 * outside_vbn
let settle_vbp_us = 1e6 * outside_vbp
let settle_vcn_us = 1e6 * outside_vcn
let settle_vcp_us = 1e6 * outside_vcp
let settle_us = max(max(settle_vbn_us, settle_vbp_us), max(settle_vcn_us, settle_vcp_us))

* bias ripple over the last three periods
meas tran high_vbn max v(vbn) from=2.17u to=2.2u
meas tran low_vbn min v(vbn) from=2.17u to=2.2u
meas tran high_vbp max v(vbp) from=2.17u to=2.2u
meas tran low_vbp min v(vbp) from=2.17u to=2.2u
meas tran high_vcn max v(vcn) from=2.17u to=2.2u
meas tran low_vcn min v(vcn) from=2.17u to=2.2u
meas tran high_vcp max v(vcp) from=2.17u to=2.2u
meas tran low_vcp min v(vcp) from=2.17u to=2.2u
let ripple_vbn_mv = 1000 * (high_vbn - low_vbn)
let ripple_vbp_mv = 1000 * (high_vbp - low_vbp)
let ripple_vcn_mv = 1000 * (high_vcn - low_vcn)
let ripple_vcp_mv = 1000 * (high_vcp - low_vcp)

* sensed stage current, switching stage on against off, last period
meas tran sink_on avg i(vsense_sink) from=2.19u to=2.195u
meas tran sink_off avg i(vsense_sink) from=2.195u to=2.2u
meas tran source_on avg i(vsense_source) from=2.19u to=2.195u
meas tran source_off avg i(vsense_source) from=2.195u to=2.2u
meas tran sink_settled avg i(vsense_sink) from=1.9u to=1.99u
meas tran source_settled avg i(vsense_source) from=1.9u to=1.99u
let kick_sink_pct = 200 * abs(sink_on - sink_off) / abs(sink_on + sink_off)
let kick_source_pct = 200 * abs(source_on - source_off) / abs(source_on + source_off)
let kick_pct = max(kick_sink_pct, kick_source_pct)

* shift of the mean current while the other stage switches
let shift_sink_pct = 100 * (abs(sink_on + sink_off) / 2 - abs(sink_settled)) / abs(sink_settled)
let shift_source_pct = 100 * (abs(source_on + source_off) / 2 - abs(source_settled)) / abs(source_settled)

print settle_vbn_us settle_vbp_us settle_vcn_us settle_vcp_us settle_us
print ripple_vbn_mv ripple_vbp_mv ripple_vcn_mv ripple_vcp_mv
print kick_sink_pct kick_source_pct kick_pct shift_sink_pct shift_source_pct
.endc

.end
