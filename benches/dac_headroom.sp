* current_dac headroom at code 31
* ============================================================================
* dac_headroom.sp -- current_dac headroom at code 31 with its legs
* ============================================================================

.param vdd = 1.2

* ----------------------------------------------------------------------------
* Supply, reference current and code
* ----------------------------------------------------------------------------
* The reference current is an ideal source in the testbench alone. It ramps
* with the supply so that the input diode never sees current at 0 V.

vsup    vdd    0      pwl(0 0 1u {vdd})
iref    vdd    iref   pwl(0 0 1u 10u)

xdut    iref   vdd vdd vdd vdd vdd   vbn vbp   vdd 0   current_dac

* ----------------------------------------------------------------------------
* Local legs on VBN and VBP
* ----------------------------------------------------------------------------
* Nine stages' legs with their rail-end switches. Leg 0 is the one stage
* that conducts, legs 1 to 8 idle with their switches open. Drains sit on a
* mid-rail node so that the on leg stays saturated.

vmid    mid    0      {vdd/2}
vsense0 mid    dn0    0
xln0    dn0    vbn    sn0    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn0    sn0    vdd    0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp0    dp0    vbp    sp0    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp0    sp0    0      vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
vsensp0 dp0    mid    0
xln1    mid    vbn    sn1    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn1    sn1    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp1    mid    vbp    sp1    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp1    sp1    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln2    mid    vbn    sn2    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn2    sn2    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp2    mid    vbp    sp2    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp2    sp2    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln3    mid    vbn    sn3    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn3    sn3    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp3    mid    vbp    sp3    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp3    sp3    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln4    mid    vbn    sn4    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn4    sn4    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp4    mid    vbp    sp4    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp4    sp4    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln5    mid    vbn    sn5    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn5    sn5    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp5    mid    vbp    sp5    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp5    sp5    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln6    mid    vbn    sn6    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn6    sn6    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp6    mid    vbp    sp6    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp6    sp6    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln7    mid    vbn    sn7    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn7    sn7    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp7    mid    vbp    sp7    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp7    sp7    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1
xln8    mid    vbn    sn8    0      sg13_lv_nmos w=8u l=1.5u ng=2
xsn8    sn8    0      0      0      sg13_lv_nmos w=2u l=0.13u ng=1
xlp8    mid    vbp    sp8    vdd    sg13_lv_pmos w=12u l=0.5u ng=2
xsp8    sp8    vdd    vdd    vdd    sg13_lv_pmos w=4u l=0.13u ng=1

* ----------------------------------------------------------------------------
* Run
* ----------------------------------------------------------------------------
* At code 31 the slowest bias pole is below 50 ns, so 2 us after the ramp is
* settled many times over. Only the margins' operands are saved.

.save v(vbn) v(vbp) i(vsense0) i(vsensp0)
.save @n.xdut.xmmn.nsg13_lv_nmos[ids] @n.xdut.xmmp.nsg13_lv_pmos[ids]
.save
+ @n.xdut.xmnuu.nsg13_lv_nmos[vds] @n.xdut.xmnuu.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnu0.nsg13_lv_nmos[vds] @n.xdut.xmnu0.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnu1.nsg13_lv_nmos[vds] @n.xdut.xmnu1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnu2.nsg13_lv_nmos[vds] @n.xdut.xmnu2.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnu3.nsg13_lv_nmos[vds] @n.xdut.xmnu3.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnu4.nsg13_lv_nmos[vds] @n.xdut.xmnu4.nsg13_lv_nmos[vdss]
+ @n.xdut.xmncu.nsg13_lv_nmos[vds] @n.xdut.xmncu.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnc0.nsg13_lv_nmos[vds] @n.xdut.xmnc0.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnc1.nsg13_lv_nmos[vds] @n.xdut.xmnc1.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnc2.nsg13_lv_nmos[vds] @n.xdut.xmnc2.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnc3.nsg13_lv_nmos[vds] @n.xdut.xmnc3.nsg13_lv_nmos[vdss]
+ @n.xdut.xmnc4.nsg13_lv_nmos[vds] @n.xdut.xmnc4.nsg13_lv_nmos[vdss]
+ @n.xdut.xmmn.nsg13_lv_nmos[vds] @n.xdut.xmmn.nsg13_lv_nmos[vdss]
+ @n.xdut.xmpuu.nsg13_lv_pmos[vds] @n.xdut.xmpuu.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpu0.nsg13_lv_pmos[vds] @n.xdut.xmpu0.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpu1.nsg13_lv_pmos[vds] @n.xdut.xmpu1.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpu2.nsg13_lv_pmos[vds] @n.xdut.xmpu2.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpu3.nsg13_lv_pmos[vds] @n.xdut.xmpu3.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpu4.nsg13_lv_pmos[vds] @n.xdut.xmpu4.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpcu.nsg13_lv_pmos[vds] @n.xdut.xmpcu.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpc0.nsg13_lv_pmos[vds] @n.xdut.xmpc0.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpc1.nsg13_lv_pmos[vds] @n.xdut.xmpc1.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpc2.nsg13_lv_pmos[vds] @n.xdut.xmpc2.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpc3.nsg13_lv_pmos[vds] @n.xdut.xmpc3.nsg13_lv_pmos[vdss]
+ @n.xdut.xmpc4.nsg13_lv_pmos[vds] @n.xdut.xmpc4.nsg13_lv_pmos[vdss]
+ @n.xdut.xmmp.nsg13_lv_pmos[vds] @n.xdut.xmmp.nsg13_lv_pmos[vdss]

.control
set num_threads=1
tran 2n 3u

* bias lines and master currents
meas tran vbn_end find v(vbn) at=3u
meas tran vbp_end find v(vbp) at=3u
let isink = @n.xdut.xmmn.nsg13_lv_nmos[ids]
let isource = @n.xdut.xmmp.nsg13_lv_pmos[ids]
meas tran isink_end find isink at=3u
meas tran isource_end find isource at=3u

* least Vds - Vdsat over outputs, cascodes and masters
* A device that is not found leaves m at its preset -1 V, so the row fails.
let margin = 1
foreach dev xmnuu xmnu0 xmnu1 xmnu2 xmnu3 xmnu4 xmncu xmnc0 xmnc1 xmnc2 xmnc3 xmnc4 xmmn
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vds])
  let vdss = abs(@n.xdut.{$dev}.nsg13_lv_nmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
foreach dev xmpuu xmpu0 xmpu1 xmpu2 xmpu3 xmpu4 xmpcu xmpc0 xmpc1 xmpc2 xmpc3 xmpc4 xmmp
  let m = -1
  let vds = 0
  let vdss = 0
  let vds = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vds])
  let vdss = abs(@n.xdut.{$dev}.nsg13_lv_pmos[vdss])
  let m = vds[length(vds) - 1] - vdss[length(vdss) - 1]
  if m < margin
    let margin = m
  end
end
let dac_saturation_margin_mv = 1000 * margin
print dac_saturation_margin_mv
let vbn_v = vbn_end
let vbp_v = vbp_end
let master_sink_ua = 1e6 * abs(isink_end)
let master_source_ua = 1e6 * abs(isource_end)
print vbn_v vbp_v master_sink_ua master_source_ua
.endc

.end
