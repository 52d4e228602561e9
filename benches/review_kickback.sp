* current_dac kickback and bias settling
* ============================================================================
* review_kickback.sp -- bias kick from one switching leg, and bias tau
* ============================================================================

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supply and reference currents
* ----------------------------------------------------------------------------
* Both reference currents are ideal sources in the testbench alone. Each steps
* up by 10 % once its DAC has settled, and the step response gives the bias
* time constant (63 % point of the larger of VBN and VBP).

vsup    vdd    0      pwl(0 0 1u {vdd})
vmid    mid    0      {vdd/2}
iref3   vdd    iref3  pwl(0 0 1u 10u 4u 10u 4.001u 11u)
iref0   vdd    iref0  pwl(0 0 1u 10u 6u 10u 6.001u 11u)

* ----------------------------------------------------------------------------
* Code 3 with one switching stage
* ----------------------------------------------------------------------------
* Leg 0 of each line is switched at 100 MHz for 20 periods from 3 us, leg 1
* conducts throughout and its current is sensed, legs 2 to 8 idle.

xdut3   iref3  vdd vdd 0 0 0   vbn3 vbp3   vdd 0   current_dac

vtog tog 0 pwl(0 0 3u 0
+ 3000.05n {vdd} 3005n {vdd} 3005.05n 0 3010n 0
+ 3010.05n {vdd} 3015n {vdd} 3015.05n 0 3020n 0
+ 3020.05n {vdd} 3025n {vdd} 3025.05n 0 3030n 0
+ 3030.05n {vdd} 3035n {vdd} 3035.05n 0 3040n 0
+ 3040.05n {vdd} 3045n {vdd} 3045.05n 0 3050n 0
+ 3050.05n {vdd} 3055n {vdd} 3055.05n 0 3060n 0
+ 3060.05n {vdd} 3065n {vdd} 3065.05n 0 3070n 0
+ 3070.05n {vdd} 3075n {vdd} 3075.05n 0 3080n 0
+ 3080.05n {vdd} 3085n {vdd} 3085.05n 0 3090n 0
+ 3090.05n {vdd} 3095n {vdd} 3095.05n 0 3100n 0
+ 3100.05n {vdd} 3105n {vdd} 3105.05n 0 3110n 0
+ 3110.05n {vdd} 3115n {vdd} 3115.05n 0 3120n 0
+ 3120.05n {vdd} 3125n {vdd} 3125.05n 0 3130n 0
+ 3130.05n {vdd} 3135n {vdd} 3135.05n 0 3140n 0
+ 3140.05n {vdd} 3145n {vdd} 3145.05n 0 3150n 0
+ 3150.05n {vdd} 3155n {vdd} 3155.05n 0 3160n 0
+ 3160.05n {vdd} 3165n {vdd} 3165.05n 0 3170n 0
+ 3170.05n {vdd} 3175n {vdd} 3175.05n 0 3180n 0
+ 3180.05n {vdd} 3185n {vdd} 3185.05n 0 3190n 0
+ 3190.05n {vdd} 3195n {vdd} 3195.05n 0 3200n 0)
vtogb togb 0 pwl(0 {vdd} 3u {vdd}
+ 3000.05n 0 3005n 0 3005.05n {vdd} 3010n {vdd}
+ 3010.05n 0 3015n 0 3015.05n {vdd} 3020n {vdd}
+ 3020.05n 0 3025n 0 3025.05n {vdd} 3030n {vdd}
+ 3030.05n 0 3035n 0 3035.05n {vdd} 3040n {vdd}
+ 3040.05n 0 3045n 0 3045.05n {vdd} 3050n {vdd}
+ 3050.05n 0 3055n 0 3055.05n {vdd} 3060n {vdd}
+ 3060.05n 0 3065n 0 3065.05n {vdd} 3070n {vdd}
+ 3070.05n 0 3075n 0 3075.05n {vdd} 3080n {vdd}
+ 3080.05n 0 3085n 0 3085.05n {vdd} 3090n {vdd}
+ 3090.05n 0 3095n 0 3095.05n {vdd} 3100n {vdd}
+ 3100.05n 0 3105n 0 3105.05n {vdd} 3110n {vdd}
+ 3110.05n 0 3115n 0 3115.05n {vdd} 3120n {vdd}
+ 3120.05n 0 3125n 0 3125.05n {vdd} 3130n {vdd}
+ 3130.05n 0 3135n 0 3135.05n {vdd} 3140n {vdd}
+ 3140.05n 0 3145n 0 3145.05n {vdd} 3150n {vdd}
+ 3150.05n 0 3155n 0 3155.05n {vdd} 3160n {vdd}
+ 3160.05n 0 3165n 0 3165.05n {vdd} 3170n {vdd}
+ 3170.05n 0 3175n 0 3175.05n {vdd} 3180n {vdd}
+ 3180.05n 0 3185n 0 3185.05n {vdd} 3190n {vdd}
+ 3190.05n 0 3195n 0 3195.05n {vdd} 3200n {vdd})

vsensn  mid    kdn1   0
vsensp  kdp1   mid    0
xkln0  mid     vbn3  ksn0  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn0  ksn0   tog   0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp0  mid     vbp3  ksp0  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp0  ksp0   togb  vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln1  kdn1    vbn3  ksn1  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn1  ksn1   vdd   0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp1  kdp1    vbp3  ksp1  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp1  ksp1   0     vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln2  mid     vbn3  ksn2  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn2  ksn2   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp2  mid     vbp3  ksp2  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp2  ksp2   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln3  mid     vbn3  ksn3  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn3  ksn3   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp3  mid     vbp3  ksp3  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp3  ksp3   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln4  mid     vbn3  ksn4  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn4  ksn4   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp4  mid     vbp3  ksp4  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp4  ksp4   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln5  mid     vbn3  ksn5  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn5  ksn5   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp5  mid     vbp3  ksp5  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp5  ksp5   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln6  mid     vbn3  ksn6  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn6  ksn6   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp6  mid     vbp3  ksp6  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp6  ksp6   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln7  mid     vbn3  ksn7  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn7  ksn7   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp7  mid     vbp3  ksp7  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp7  ksp7   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xkln8  mid     vbn3  ksn8  0    sg13_lv_nmos w=8u l=1.5u ng=2
xksn8  ksn8   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xklp8  mid     vbp3  ksp8  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xksp8  ksp8   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Code 0, idle legs
* ----------------------------------------------------------------------------

xdut0   iref0  0 0 0 0 0       vbn0 vbp0   vdd 0   current_dac

xzln0  mid     vbn0  zsn0  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn0  zsn0   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp0  mid     vbp0  zsp0  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp0  zsp0   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln1  mid     vbn0  zsn1  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn1  zsn1   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp1  mid     vbp0  zsp1  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp1  zsp1   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln2  mid     vbn0  zsn2  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn2  zsn2   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp2  mid     vbp0  zsp2  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp2  zsp2   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln3  mid     vbn0  zsn3  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn3  zsn3   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp3  mid     vbp0  zsp3  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp3  zsp3   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln4  mid     vbn0  zsn4  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn4  zsn4   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp4  mid     vbp0  zsp4  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp4  zsp4   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln5  mid     vbn0  zsn5  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn5  zsn5   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp5  mid     vbp0  zsp5  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp5  zsp5   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln6  mid     vbn0  zsn6  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn6  zsn6   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp6  mid     vbp0  zsp6  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp6  zsp6   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln7  mid     vbn0  zsn7  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn7  zsn7   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp7  mid     vbp0  zsp7  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp7  zsp7   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1
xzln8  mid     vbn0  zsn8  0    sg13_lv_nmos w=8u l=1.5u ng=2
xzsn8  zsn8   0     0      0    sg13_lv_nmos w=2u l=0.13u ng=1
xzlp8  mid     vbp0  zsp8  vdd  sg13_lv_pmos w=12u l=0.5u ng=2
xzsp8  zsp8   vdd   vdd    vdd  sg13_lv_pmos w=4u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------

.save v(vbn3) v(vbp3) v(vbn0) v(vbp0) i(vsensn) i(vsensp)

.control
set num_threads=1
tran 1n 10u

* bias ripple over the last three periods
meas tran vbn_hi max v(vbn3) from=3.17u to=3.2u
meas tran vbn_lo min v(vbn3) from=3.17u to=3.2u
meas tran vbp_hi max v(vbp3) from=3.17u to=3.2u
meas tran vbp_lo min v(vbp3) from=3.17u to=3.2u
let vbn_ripple_mv = 1000 * (vbn_hi - vbn_lo)
let vbp_ripple_mv = 1000 * (vbp_hi - vbp_lo)

* steady leg current, switching leg on against off, last period
meas tran isink_on avg i(vsensn) from=3.19u to=3.195u
meas tran isink_off avg i(vsensn) from=3.195u to=3.2u
meas tran isource_on avg i(vsensp) from=3.19u to=3.195u
meas tran isource_off avg i(vsensp) from=3.195u to=3.2u
let kick_sink_pct = 200 * abs(isink_on - isink_off) / abs(isink_on + isink_off)
let kick_source_pct = 200 * abs(isource_on - isource_off) / abs(isource_on + isource_off)
let kick_pct = max(kick_sink_pct, kick_source_pct)

* time constants from the reference step
meas tran vbn3_start find v(vbn3) at=3.999u
meas tran vbn3_end find v(vbn3) at=6u
meas tran vbp3_start find v(vbp3) at=3.999u
meas tran vbp3_end find v(vbp3) at=6u
meas tran vbn0_start find v(vbn0) at=5.999u
meas tran vbn0_end find v(vbn0) at=10u
meas tran vbp0_start find v(vbp0) at=5.999u
meas tran vbp0_end find v(vbp0) at=10u
let level = vbn3_start + 0.632 * (vbn3_end - vbn3_start)
meas tran tn3 when v(vbn3)=$&level cross=1 from=4u
let level = vbp3_start + 0.632 * (vbp3_end - vbp3_start)
meas tran tp3 when v(vbp3)=$&level cross=1 from=4u
let level = vbn0_start + 0.632 * (vbn0_end - vbn0_start)
meas tran tn0 when v(vbn0)=$&level cross=1 from=6u
let level = vbp0_start + 0.632 * (vbp0_end - vbp0_start)
meas tran tp0 when v(vbp0)=$&level cross=1 from=6u
let tau_code3_ns = 1e9 * (max(tn3, tp3) - 4u)
let tau_code0_ns = 1e9 * (max(tn0, tp0) - 6u)

print vbn_ripple_mv vbp_ripple_mv kick_sink_pct kick_source_pct kick_pct
print tau_code0_ns tau_code3_ns
.endc

.end
