reference_startup
* ============================================================================
* reference_startup.sp -- start-up of the current reference
* ============================================================================

* ----------------------------------------------------------------------------
* Supplies
* ----------------------------------------------------------------------------

vdd_fast VDD_FAST 0 pwl 0 0 10n {vdd}
vdd_mid  VDD_MID  0 pwl 0 0 1u {vdd}
vdd_slow VDD_SLOW 0 pwl 0 0 1m {vdd}
vdd_dip  VDD_DIP  0 pwl 0 0 10n {vdd} 100u {vdd} 100.01u 0.4 120u 0.4 120.01u {vdd}

* A time point at each read time, from the corners of an idle source
vread read 0 pwl 0 0 2u 0 3u 0 122.01u 0 1.002m 0
rread read 0 1k

* ----------------------------------------------------------------------------
* One reference per supply and TRIM code, each loaded by the DAC input
* ----------------------------------------------------------------------------

xfast0 0        0        iref_fast0 VDD_FAST 0 current_reference
vsense_fast0 iref_fast0 load_fast0 0
xload_fast0_0 load_fast0 load_fast0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast0_1 load_fast0 load_fast0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast0_2 load_fast0 load_fast0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast0_3 load_fast0 load_fast0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xfast1 VDD_FAST 0        iref_fast1 VDD_FAST 0 current_reference
vsense_fast1 iref_fast1 load_fast1 0
xload_fast1_0 load_fast1 load_fast1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast1_1 load_fast1 load_fast1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast1_2 load_fast1 load_fast1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast1_3 load_fast1 load_fast1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xfast2 0        VDD_FAST iref_fast2 VDD_FAST 0 current_reference
vsense_fast2 iref_fast2 load_fast2 0
xload_fast2_0 load_fast2 load_fast2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast2_1 load_fast2 load_fast2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast2_2 load_fast2 load_fast2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast2_3 load_fast2 load_fast2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xfast3 VDD_FAST VDD_FAST iref_fast3 VDD_FAST 0 current_reference
vsense_fast3 iref_fast3 load_fast3 0
xload_fast3_0 load_fast3 load_fast3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast3_1 load_fast3 load_fast3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast3_2 load_fast3 load_fast3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_fast3_3 load_fast3 load_fast3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xmid0 0        0        iref_mid0 VDD_MID 0 current_reference
vsense_mid0 iref_mid0 load_mid0 0
xload_mid0_0 load_mid0 load_mid0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid0_1 load_mid0 load_mid0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid0_2 load_mid0 load_mid0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid0_3 load_mid0 load_mid0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xmid1 VDD_MID  0        iref_mid1 VDD_MID 0 current_reference
vsense_mid1 iref_mid1 load_mid1 0
xload_mid1_0 load_mid1 load_mid1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid1_1 load_mid1 load_mid1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid1_2 load_mid1 load_mid1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid1_3 load_mid1 load_mid1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xmid2 0        VDD_MID  iref_mid2 VDD_MID 0 current_reference
vsense_mid2 iref_mid2 load_mid2 0
xload_mid2_0 load_mid2 load_mid2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid2_1 load_mid2 load_mid2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid2_2 load_mid2 load_mid2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid2_3 load_mid2 load_mid2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xmid3 VDD_MID  VDD_MID  iref_mid3 VDD_MID 0 current_reference
vsense_mid3 iref_mid3 load_mid3 0
xload_mid3_0 load_mid3 load_mid3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid3_1 load_mid3 load_mid3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid3_2 load_mid3 load_mid3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_mid3_3 load_mid3 load_mid3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xslow0 0        0        iref_slow0 VDD_SLOW 0 current_reference
vsense_slow0 iref_slow0 load_slow0 0
xload_slow0_0 load_slow0 load_slow0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow0_1 load_slow0 load_slow0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow0_2 load_slow0 load_slow0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow0_3 load_slow0 load_slow0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xslow1 VDD_SLOW 0        iref_slow1 VDD_SLOW 0 current_reference
vsense_slow1 iref_slow1 load_slow1 0
xload_slow1_0 load_slow1 load_slow1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow1_1 load_slow1 load_slow1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow1_2 load_slow1 load_slow1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow1_3 load_slow1 load_slow1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xslow2 0        VDD_SLOW iref_slow2 VDD_SLOW 0 current_reference
vsense_slow2 iref_slow2 load_slow2 0
xload_slow2_0 load_slow2 load_slow2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow2_1 load_slow2 load_slow2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow2_2 load_slow2 load_slow2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow2_3 load_slow2 load_slow2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xslow3 VDD_SLOW VDD_SLOW iref_slow3 VDD_SLOW 0 current_reference
vsense_slow3 iref_slow3 load_slow3 0
xload_slow3_0 load_slow3 load_slow3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow3_1 load_slow3 load_slow3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow3_2 load_slow3 load_slow3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_slow3_3 load_slow3 load_slow3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdip0 0        0        iref_dip0 VDD_DIP 0 current_reference
vsense_dip0 iref_dip0 load_dip0 0
xload_dip0_0 load_dip0 load_dip0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip0_1 load_dip0 load_dip0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip0_2 load_dip0 load_dip0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip0_3 load_dip0 load_dip0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdip1 VDD_DIP  0        iref_dip1 VDD_DIP 0 current_reference
vsense_dip1 iref_dip1 load_dip1 0
xload_dip1_0 load_dip1 load_dip1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip1_1 load_dip1 load_dip1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip1_2 load_dip1 load_dip1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip1_3 load_dip1 load_dip1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdip2 0        VDD_DIP  iref_dip2 VDD_DIP 0 current_reference
vsense_dip2 iref_dip2 load_dip2 0
xload_dip2_0 load_dip2 load_dip2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip2_1 load_dip2 load_dip2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip2_2 load_dip2 load_dip2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip2_3 load_dip2 load_dip2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdip3 VDD_DIP  VDD_DIP  iref_dip3 VDD_DIP 0 current_reference
vsense_dip3 iref_dip3 load_dip3 0
xload_dip3_0 load_dip3 load_dip3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip3_1 load_dip3 load_dip3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip3_2 load_dip3 load_dip3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload_dip3_3 load_dip3 load_dip3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1


.save @n.xfast0.xmn1.nsg13_lv_nmos[ids] @n.xfast0.xmb1.nsg13_lv_nmos[ids] i(vsense_fast0)
.save @n.xfast1.xmn1.nsg13_lv_nmos[ids] @n.xfast1.xmb1.nsg13_lv_nmos[ids] i(vsense_fast1)
.save @n.xfast2.xmn1.nsg13_lv_nmos[ids] @n.xfast2.xmb1.nsg13_lv_nmos[ids] i(vsense_fast2)
.save @n.xfast3.xmn1.nsg13_lv_nmos[ids] @n.xfast3.xmb1.nsg13_lv_nmos[ids] i(vsense_fast3)
.save @n.xmid0.xmn1.nsg13_lv_nmos[ids] @n.xmid0.xmb1.nsg13_lv_nmos[ids] i(vsense_mid0)
.save @n.xmid1.xmn1.nsg13_lv_nmos[ids] @n.xmid1.xmb1.nsg13_lv_nmos[ids] i(vsense_mid1)
.save @n.xmid2.xmn1.nsg13_lv_nmos[ids] @n.xmid2.xmb1.nsg13_lv_nmos[ids] i(vsense_mid2)
.save @n.xmid3.xmn1.nsg13_lv_nmos[ids] @n.xmid3.xmb1.nsg13_lv_nmos[ids] i(vsense_mid3)
.save @n.xslow0.xmn1.nsg13_lv_nmos[ids] @n.xslow0.xmb1.nsg13_lv_nmos[ids] i(vsense_slow0)
.save @n.xslow1.xmn1.nsg13_lv_nmos[ids] @n.xslow1.xmb1.nsg13_lv_nmos[ids] i(vsense_slow1)
.save @n.xslow2.xmn1.nsg13_lv_nmos[ids] @n.xslow2.xmb1.nsg13_lv_nmos[ids] i(vsense_slow2)
.save @n.xslow3.xmn1.nsg13_lv_nmos[ids] @n.xslow3.xmb1.nsg13_lv_nmos[ids] i(vsense_slow3)
.save @n.xdip0.xmn1.nsg13_lv_nmos[ids] @n.xdip0.xmb1.nsg13_lv_nmos[ids] i(vsense_dip0)
.save @n.xdip1.xmn1.nsg13_lv_nmos[ids] @n.xdip1.xmb1.nsg13_lv_nmos[ids] i(vsense_dip1)
.save @n.xdip2.xmn1.nsg13_lv_nmos[ids] @n.xdip2.xmb1.nsg13_lv_nmos[ids] i(vsense_dip2)
.save @n.xdip3.xmn1.nsg13_lv_nmos[ids] @n.xdip3.xmb1.nsg13_lv_nmos[ids] i(vsense_dip3)

.control
set num_threads=1

* ----------------------------------------------------------------------------
* Ramps and dip
* ----------------------------------------------------------------------------

* Nothing switches for most of the 1 ms ramp, so the step is left large.
tran 2u 1.01m

* ----------------------------------------------------------------------------
* Agreement and design windows
* ----------------------------------------------------------------------------

* Every run is compared with the run of the same TRIM code after the 10 ns
* ramp, read 2 us after its supply has settled: the core current and the
* ratios PTAT to core and IREF to core must agree within 1 %. The line's own
* benches start their clock soon after the ramp, so the reference must have
* settled by then. The 10 ns run must itself be started: the core is set by
* Vsg over rppd (about 9 uA at every corner, leakage is nA), the PTAT branch
* carries 0.16 to 0.39 of it from -20 to 105 C and IREF 1.1 to 1.3 of it. The
* windows hold at every corner, so no corner is told apart by its supply.
let spread = 0.01
let core_low = 5e-6
let core_high = 15e-6
let ptat_ratio_low = 0.08
let ptat_ratio_high = 0.6
let iref_ratio_low = 0.8
let iref_ratio_high = 1.6

* read times of the fast, mid, slow and dip supplies
let read_time = vector(4)
let read_time[0] = 2u
let read_time[1] = 3u
let read_time[2] = 1.002m
let read_time[3] = 122.01u

* first time point at or after each read time
let sample = vector(4)
let points = length(time)
let event_index = 0
while event_index < 4
  let later = time ge (read_time[event_index] - 1n)
  let sample[event_index] = floor(points - mean(later) * points + 0.5)
  let event_index = event_index + 1
end

* ----------------------------------------------------------------------------
* Checks
* ----------------------------------------------------------------------------

let passing_runs = 0
foreach code 0 1 2 3
  let core_first = @n.xfast{$code}.xmn1.nsg13_lv_nmos[ids][sample[0]]
  let ptat_first = @n.xfast{$code}.xmb1.nsg13_lv_nmos[ids][sample[0]] / core_first
  let iref_first = i(vsense_fast{$code})[sample[0]] / core_first
  let started_first = 1
  if core_first < core_low | core_first > core_high
    let started_first = 0
  end
  if ptat_first < ptat_ratio_low | ptat_first > ptat_ratio_high
    let started_first = 0
  end
  if iref_first < iref_ratio_low | iref_first > iref_ratio_high
    let started_first = 0
  end
  let event_index = 0
  foreach event fast mid slow dip
    let read = sample[event_index]
    let core = @n.x{$event}{$code}.xmn1.nsg13_lv_nmos[ids][read]
    let ptat = @n.x{$event}{$code}.xmb1.nsg13_lv_nmos[ids][read] / core
    let iref = i(vsense_{$event}{$code})[read] / core
    let pass = started_first
    if abs(core - core_first) > spread * abs(core_first)
      let pass = 0
    end
    if abs(ptat - ptat_first) > spread * abs(ptat_first)
      let pass = 0
    end
    if abs(iref - iref_first) > spread * abs(iref_first)
      let pass = 0
    end
    let passing_runs = passing_runs + pass
    let event_index = event_index + 1
  end
end

* ----------------------------------------------------------------------------
* Figures
* ----------------------------------------------------------------------------

let started = 0
if passing_runs = 16
  let started = 1
end
let core_ua = @n.xfast2.xmn1.nsg13_lv_nmos[ids][sample[0]] * 1e6
let ptat_ua = @n.xfast2.xmb1.nsg13_lv_nmos[ids][sample[0]] * 1e6
let iref_ua = i(vsense_fast2)[sample[0]] * 1e6
let read_us = time[sample[0]] * 1e6
echo read_us = $&read_us
echo core_ua = $&core_ua
echo ptat_ua = $&ptat_ua
echo iref_ua = $&iref_ua
let ptat_ratio = ptat_ua / core_ua
let iref_ratio = iref_ua / core_ua
echo ptat_ratio = $&ptat_ratio
echo iref_ratio = $&iref_ratio
echo passing_runs = $&passing_runs
echo started = $&started
.endc

.end
