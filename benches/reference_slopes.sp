reference_slopes
* ============================================================================
* reference_slopes.sp -- supply and temperature slope of IREF, each slope code
* ============================================================================

* Four references, one per slope code, each loaded by a DAC at code 3. The
* operating point is taken at 1.08, 1.20 and 1.32 V at the corner's
* temperature, and at -20, 27 and 105 C at the corner's supply.

vsup VDD 0 {vdd}
vhigh HI 0 {vdd}

* simulator temperature, read back
Btemperature temperature 0 V=temper
Rtemperature temperature 0 1meg

xref0 0  0  iref0 VDD 0 current_reference
vsense0 iref0 load0 0
xdac0 load0 HI HI 0 0 0 vbn0 vbp0 vcn0 vcp0 selhi0 selhib0 VDD 0 current_dac

xref1 HI 0  iref1 VDD 0 current_reference
vsense1 iref1 load1 0
xdac1 load1 HI HI 0 0 0 vbn1 vbp1 vcn1 vcp1 selhi1 selhib1 VDD 0 current_dac

xref2 0  HI iref2 VDD 0 current_reference
vsense2 iref2 load2 0
xdac2 load2 HI HI 0 0 0 vbn2 vbp2 vcn2 vcp2 selhi2 selhib2 VDD 0 current_dac

xref3 HI HI iref3 VDD 0 current_reference
vsense3 iref3 load3 0
xdac3 load3 HI HI 0 0 0 vbn3 vbp3 vcn3 vcp3 selhi3 selhib3 VDD 0 current_dac

.control
* Each op opens a new plot, so every reading is kept as a variable.
* the corner itself
op
let reading = v(temperature)
set corner_temp = "$&reading"
let reading = v(VDD)
set corner_vdd = "$&reading"
echo "corner_vdd_v = $corner_vdd"
echo "corner_temp_c = $corner_temp"

* supply, slope code 1 (the line's), at the corner's temperature
alter vsup dc = 1.08
alter vhigh dc = 1.08
op
let reading = 1e6 * i(vsense1)
set supply_low = "$&reading"
alter vsup dc = 1.20
alter vhigh dc = 1.20
op
let reading = 1e6 * i(vsense1)
set supply_nominal = "$&reading"
alter vsup dc = 1.32
alter vhigh dc = 1.32
op
let reading = 1e6 * i(vsense1)
set supply_high = "$&reading"
let iref_1p08_ua = $supply_low
let iref_1p20_ua = $supply_nominal
let iref_1p32_ua = $supply_high
let iref_supply_change_pct = 100 * (iref_1p32_ua - iref_1p08_ua) / iref_1p20_ua
print iref_1p08_ua iref_1p20_ua iref_1p32_ua iref_supply_change_pct

* temperature, every slope code, at the corner's supply
alter vsup dc = $corner_vdd
alter vhigh dc = $corner_vdd
set temp = -20
op
let reading = 1e6 * i(vsense0)
set code0_cold = "$&reading"
let reading = 1e6 * i(vsense1)
set code1_cold = "$&reading"
let reading = 1e6 * i(vsense2)
set code2_cold = "$&reading"
let reading = 1e6 * i(vsense3)
set code3_cold = "$&reading"
set temp = 27
op
let reading = 1e6 * i(vsense0)
set code0_room = "$&reading"
let reading = 1e6 * i(vsense1)
set code1_room = "$&reading"
let reading = 1e6 * i(vsense2)
set code2_room = "$&reading"
let reading = 1e6 * i(vsense3)
set code3_room = "$&reading"
set temp = 105
op
let reading = 1e6 * i(vsense0)
set code0_hot = "$&reading"
let reading = 1e6 * i(vsense1)
set code1_hot = "$&reading"
let reading = 1e6 * i(vsense2)
set code2_hot = "$&reading"
let reading = 1e6 * i(vsense3)
set code3_hot = "$&reading"
set temp = $corner_temp
let iref_code0_ua = $code0_room
let cold_code0_pct = 100 * ($code0_cold - $code0_room) / $code0_room
let hot_code0_pct = 100 * ($code0_hot - $code0_room) / $code0_room
print iref_code0_ua cold_code0_pct hot_code0_pct
let iref_code1_ua = $code1_room
let cold_code1_pct = 100 * ($code1_cold - $code1_room) / $code1_room
let hot_code1_pct = 100 * ($code1_hot - $code1_room) / $code1_room
print iref_code1_ua cold_code1_pct hot_code1_pct
let iref_code2_ua = $code2_room
let cold_code2_pct = 100 * ($code2_cold - $code2_room) / $code2_room
let hot_code2_pct = 100 * ($code2_hot - $code2_room) / $code2_room
print iref_code2_ua cold_code2_pct hot_code2_pct
let iref_code3_ua = $code3_room
let cold_code3_pct = 100 * ($code3_cold - $code3_room) / $code3_room
let hot_code3_pct = 100 * ($code3_hot - $code3_room) / $code3_room
print iref_code3_ua cold_code3_pct hot_code3_pct
.endc
.end
