reference_headroom
* ============================================================================
* reference_headroom.sp -- saturation margin of the current reference
* ============================================================================

.param vtrim = {vdd}

* ----------------------------------------------------------------------------
* Supply and trim codes
* ----------------------------------------------------------------------------

vdd   VDD 0 pwl 0 0 1u {vdd}
vhigh HI  0 pwl 0 0 1u {vtrim}

* ----------------------------------------------------------------------------
* One reference per TRIM code, each loaded by the DAC input
* ----------------------------------------------------------------------------

xdut0 0   0   iref0 VDD 0 current_reference
vsense0 iref0 load0 0
xload00 load0 load0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload01 load0 load0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload02 load0 load0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload03 load0 load0 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdut1 HI  0   iref1 VDD 0 current_reference
vsense1 iref1 load1 0
xload10 load1 load1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload11 load1 load1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload12 load1 load1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload13 load1 load1 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdut2 0   HI  iref2 VDD 0 current_reference
vsense2 iref2 load2 0
xload20 load2 load2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload21 load2 load2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload22 load2 load2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload23 load2 load2 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

xdut3 HI  HI  iref3 VDD 0 current_reference
vsense3 iref3 load3 0
xload30 load3 load3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload31 load3 load3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload32 load3 load3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1
xload33 load3 load3 0 0 sg13_lv_nmos w=2u l=2u ng=1 m=1

* Vdsat is the PSP model's own vdss operating-point output. The list holds
* every device that must be saturated; the trim switches (triode), the
* disabled PTAT units, the start-up devices (off) and the diodes, MPV among
* them, are left out.

.save @n.xdut0.xmp1.nsg13_lv_pmos[vds] @n.xdut0.xmp1.nsg13_lv_pmos[vdss] @n.xdut0.xma1.nsg13_lv_pmos[vds] @n.xdut0.xma1.nsg13_lv_pmos[vdss]
.save @n.xdut0.xma2.nsg13_lv_pmos[vds] @n.xdut0.xma2.nsg13_lv_pmos[vdss] @n.xdut0.xma5.nsg13_lv_pmos[vds] @n.xdut0.xma5.nsg13_lv_pmos[vdss]
.save @n.xdut0.xmpt.nsg13_lv_pmos[vds] @n.xdut0.xmpt.nsg13_lv_pmos[vdss] @n.xdut0.xmpb.nsg13_lv_pmos[vds] @n.xdut0.xmpb.nsg13_lv_pmos[vdss]
.save @n.xdut0.xmps.nsg13_lv_pmos[vds] @n.xdut0.xmps.nsg13_lv_pmos[vdss] @n.xdut0.xmpsc.nsg13_lv_pmos[vds] @n.xdut0.xmpsc.nsg13_lv_pmos[vdss]
.save @n.xdut0.xmpo.nsg13_lv_pmos[vds] @n.xdut0.xmpo.nsg13_lv_pmos[vdss] @n.xdut0.xmpoc.nsg13_lv_pmos[vds] @n.xdut0.xmpoc.nsg13_lv_pmos[vdss]
.save @n.xdut0.xmb3.nsg13_lv_pmos[vds] @n.xdut0.xmb3.nsg13_lv_pmos[vdss] @n.xdut0.xmb4.nsg13_lv_pmos[vds] @n.xdut0.xmb4.nsg13_lv_pmos[vdss]
.save @n.xdut0.xmn1.nsg13_lv_nmos[vds] @n.xdut0.xmn1.nsg13_lv_nmos[vdss] @n.xdut0.xmn2.nsg13_lv_nmos[vds] @n.xdut0.xmn2.nsg13_lv_nmos[vdss]
.save @n.xdut0.xma3.nsg13_lv_nmos[vds] @n.xdut0.xma3.nsg13_lv_nmos[vdss] @n.xdut0.xma4.nsg13_lv_nmos[vds] @n.xdut0.xma4.nsg13_lv_nmos[vdss]
.save @n.xdut0.xmnt.nsg13_lv_nmos[vds] @n.xdut0.xmnt.nsg13_lv_nmos[vdss] @n.xdut0.xmn5.nsg13_lv_nmos[vds] @n.xdut0.xmn5.nsg13_lv_nmos[vdss]
.save @n.xdut0.xmn3.nsg13_lv_nmos[vds] @n.xdut0.xmn3.nsg13_lv_nmos[vdss] @n.xdut0.xmb1.nsg13_lv_nmos[vds] @n.xdut0.xmb1.nsg13_lv_nmos[vdss]
.save @n.xdut0.xmb2.nsg13_lv_nmos[vds] @n.xdut0.xmb2.nsg13_lv_nmos[vdss] @n.xdut1.xmp1.nsg13_lv_pmos[vds] @n.xdut1.xmp1.nsg13_lv_pmos[vdss]
.save @n.xdut1.xma1.nsg13_lv_pmos[vds] @n.xdut1.xma1.nsg13_lv_pmos[vdss] @n.xdut1.xma2.nsg13_lv_pmos[vds] @n.xdut1.xma2.nsg13_lv_pmos[vdss]
.save @n.xdut1.xma5.nsg13_lv_pmos[vds] @n.xdut1.xma5.nsg13_lv_pmos[vdss] @n.xdut1.xmpt.nsg13_lv_pmos[vds] @n.xdut1.xmpt.nsg13_lv_pmos[vdss]
.save @n.xdut1.xmpb.nsg13_lv_pmos[vds] @n.xdut1.xmpb.nsg13_lv_pmos[vdss] @n.xdut1.xmps.nsg13_lv_pmos[vds] @n.xdut1.xmps.nsg13_lv_pmos[vdss]
.save @n.xdut1.xmpsc.nsg13_lv_pmos[vds] @n.xdut1.xmpsc.nsg13_lv_pmos[vdss] @n.xdut1.xmpo.nsg13_lv_pmos[vds] @n.xdut1.xmpo.nsg13_lv_pmos[vdss]
.save @n.xdut1.xmpoc.nsg13_lv_pmos[vds] @n.xdut1.xmpoc.nsg13_lv_pmos[vdss] @n.xdut1.xmb3.nsg13_lv_pmos[vds] @n.xdut1.xmb3.nsg13_lv_pmos[vdss]
.save @n.xdut1.xmb4.nsg13_lv_pmos[vds] @n.xdut1.xmb4.nsg13_lv_pmos[vdss] @n.xdut1.xmn1.nsg13_lv_nmos[vds] @n.xdut1.xmn1.nsg13_lv_nmos[vdss]
.save @n.xdut1.xmn2.nsg13_lv_nmos[vds] @n.xdut1.xmn2.nsg13_lv_nmos[vdss] @n.xdut1.xma3.nsg13_lv_nmos[vds] @n.xdut1.xma3.nsg13_lv_nmos[vdss]
.save @n.xdut1.xma4.nsg13_lv_nmos[vds] @n.xdut1.xma4.nsg13_lv_nmos[vdss] @n.xdut1.xmnt.nsg13_lv_nmos[vds] @n.xdut1.xmnt.nsg13_lv_nmos[vdss]
.save @n.xdut1.xmn5.nsg13_lv_nmos[vds] @n.xdut1.xmn5.nsg13_lv_nmos[vdss] @n.xdut1.xmn3.nsg13_lv_nmos[vds] @n.xdut1.xmn3.nsg13_lv_nmos[vdss]
.save @n.xdut1.xmb1.nsg13_lv_nmos[vds] @n.xdut1.xmb1.nsg13_lv_nmos[vdss] @n.xdut1.xmb2.nsg13_lv_nmos[vds] @n.xdut1.xmb2.nsg13_lv_nmos[vdss]
.save @n.xdut1.xmt0.nsg13_lv_nmos[vds] @n.xdut1.xmt0.nsg13_lv_nmos[vdss] @n.xdut2.xmp1.nsg13_lv_pmos[vds] @n.xdut2.xmp1.nsg13_lv_pmos[vdss]
.save @n.xdut2.xma1.nsg13_lv_pmos[vds] @n.xdut2.xma1.nsg13_lv_pmos[vdss] @n.xdut2.xma2.nsg13_lv_pmos[vds] @n.xdut2.xma2.nsg13_lv_pmos[vdss]
.save @n.xdut2.xma5.nsg13_lv_pmos[vds] @n.xdut2.xma5.nsg13_lv_pmos[vdss] @n.xdut2.xmpt.nsg13_lv_pmos[vds] @n.xdut2.xmpt.nsg13_lv_pmos[vdss]
.save @n.xdut2.xmpb.nsg13_lv_pmos[vds] @n.xdut2.xmpb.nsg13_lv_pmos[vdss] @n.xdut2.xmps.nsg13_lv_pmos[vds] @n.xdut2.xmps.nsg13_lv_pmos[vdss]
.save @n.xdut2.xmpsc.nsg13_lv_pmos[vds] @n.xdut2.xmpsc.nsg13_lv_pmos[vdss] @n.xdut2.xmpo.nsg13_lv_pmos[vds] @n.xdut2.xmpo.nsg13_lv_pmos[vdss]
.save @n.xdut2.xmpoc.nsg13_lv_pmos[vds] @n.xdut2.xmpoc.nsg13_lv_pmos[vdss] @n.xdut2.xmb3.nsg13_lv_pmos[vds] @n.xdut2.xmb3.nsg13_lv_pmos[vdss]
.save @n.xdut2.xmb4.nsg13_lv_pmos[vds] @n.xdut2.xmb4.nsg13_lv_pmos[vdss] @n.xdut2.xmn1.nsg13_lv_nmos[vds] @n.xdut2.xmn1.nsg13_lv_nmos[vdss]
.save @n.xdut2.xmn2.nsg13_lv_nmos[vds] @n.xdut2.xmn2.nsg13_lv_nmos[vdss] @n.xdut2.xma3.nsg13_lv_nmos[vds] @n.xdut2.xma3.nsg13_lv_nmos[vdss]
.save @n.xdut2.xma4.nsg13_lv_nmos[vds] @n.xdut2.xma4.nsg13_lv_nmos[vdss] @n.xdut2.xmnt.nsg13_lv_nmos[vds] @n.xdut2.xmnt.nsg13_lv_nmos[vdss]
.save @n.xdut2.xmn5.nsg13_lv_nmos[vds] @n.xdut2.xmn5.nsg13_lv_nmos[vdss] @n.xdut2.xmn3.nsg13_lv_nmos[vds] @n.xdut2.xmn3.nsg13_lv_nmos[vdss]
.save @n.xdut2.xmb1.nsg13_lv_nmos[vds] @n.xdut2.xmb1.nsg13_lv_nmos[vdss] @n.xdut2.xmb2.nsg13_lv_nmos[vds] @n.xdut2.xmb2.nsg13_lv_nmos[vdss]
.save @n.xdut2.xmt1.nsg13_lv_nmos[vds] @n.xdut2.xmt1.nsg13_lv_nmos[vdss] @n.xdut3.xmp1.nsg13_lv_pmos[vds] @n.xdut3.xmp1.nsg13_lv_pmos[vdss]
.save @n.xdut3.xma1.nsg13_lv_pmos[vds] @n.xdut3.xma1.nsg13_lv_pmos[vdss] @n.xdut3.xma2.nsg13_lv_pmos[vds] @n.xdut3.xma2.nsg13_lv_pmos[vdss]
.save @n.xdut3.xma5.nsg13_lv_pmos[vds] @n.xdut3.xma5.nsg13_lv_pmos[vdss] @n.xdut3.xmpt.nsg13_lv_pmos[vds] @n.xdut3.xmpt.nsg13_lv_pmos[vdss]
.save @n.xdut3.xmpb.nsg13_lv_pmos[vds] @n.xdut3.xmpb.nsg13_lv_pmos[vdss] @n.xdut3.xmps.nsg13_lv_pmos[vds] @n.xdut3.xmps.nsg13_lv_pmos[vdss]
.save @n.xdut3.xmpsc.nsg13_lv_pmos[vds] @n.xdut3.xmpsc.nsg13_lv_pmos[vdss] @n.xdut3.xmpo.nsg13_lv_pmos[vds] @n.xdut3.xmpo.nsg13_lv_pmos[vdss]
.save @n.xdut3.xmpoc.nsg13_lv_pmos[vds] @n.xdut3.xmpoc.nsg13_lv_pmos[vdss] @n.xdut3.xmb3.nsg13_lv_pmos[vds] @n.xdut3.xmb3.nsg13_lv_pmos[vdss]
.save @n.xdut3.xmb4.nsg13_lv_pmos[vds] @n.xdut3.xmb4.nsg13_lv_pmos[vdss] @n.xdut3.xmn1.nsg13_lv_nmos[vds] @n.xdut3.xmn1.nsg13_lv_nmos[vdss]
.save @n.xdut3.xmn2.nsg13_lv_nmos[vds] @n.xdut3.xmn2.nsg13_lv_nmos[vdss] @n.xdut3.xma3.nsg13_lv_nmos[vds] @n.xdut3.xma3.nsg13_lv_nmos[vdss]
.save @n.xdut3.xma4.nsg13_lv_nmos[vds] @n.xdut3.xma4.nsg13_lv_nmos[vdss] @n.xdut3.xmnt.nsg13_lv_nmos[vds] @n.xdut3.xmnt.nsg13_lv_nmos[vdss]
.save @n.xdut3.xmn5.nsg13_lv_nmos[vds] @n.xdut3.xmn5.nsg13_lv_nmos[vdss] @n.xdut3.xmn3.nsg13_lv_nmos[vds] @n.xdut3.xmn3.nsg13_lv_nmos[vdss]
.save @n.xdut3.xmb1.nsg13_lv_nmos[vds] @n.xdut3.xmb1.nsg13_lv_nmos[vdss] @n.xdut3.xmb2.nsg13_lv_nmos[vds] @n.xdut3.xmb2.nsg13_lv_nmos[vdss]
.save @n.xdut3.xmt0.nsg13_lv_nmos[vds] @n.xdut3.xmt0.nsg13_lv_nmos[vdss] @n.xdut3.xmt1.nsg13_lv_nmos[vds] @n.xdut3.xmt1.nsg13_lv_nmos[vdss]
.save @n.xdut0.xmpi.nsg13_lv_pmos[vds] @n.xdut0.xmpi.nsg13_lv_pmos[vdss]
.save @n.xdut1.xmpi.nsg13_lv_pmos[vds] @n.xdut1.xmpi.nsg13_lv_pmos[vdss]
.save @n.xdut2.xmpi.nsg13_lv_pmos[vds] @n.xdut2.xmpi.nsg13_lv_pmos[vdss]
.save @n.xdut3.xmpi.nsg13_lv_pmos[vds] @n.xdut3.xmpi.nsg13_lv_pmos[vdss]
.save i(vsense0) i(vsense1) i(vsense2) i(vsense3)

.control
set num_threads=1
tran 50n 30u
let last = length(time) - 1
let least = 10

let margin = @n.xdut0.xmp1.nsg13_lv_pmos[vds][last] - @n.xdut0.xmp1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xma1.nsg13_lv_pmos[vds][last] - @n.xdut0.xma1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xma2.nsg13_lv_pmos[vds][last] - @n.xdut0.xma2.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xma5.nsg13_lv_pmos[vds][last] - @n.xdut0.xma5.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmpt.nsg13_lv_pmos[vds][last] - @n.xdut0.xmpt.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmpb.nsg13_lv_pmos[vds][last] - @n.xdut0.xmpb.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmps.nsg13_lv_pmos[vds][last] - @n.xdut0.xmps.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmpsc.nsg13_lv_pmos[vds][last] - @n.xdut0.xmpsc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmpo.nsg13_lv_pmos[vds][last] - @n.xdut0.xmpo.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmpi.nsg13_lv_pmos[vds][last] - @n.xdut0.xmpi.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmpoc.nsg13_lv_pmos[vds][last] - @n.xdut0.xmpoc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmb3.nsg13_lv_pmos[vds][last] - @n.xdut0.xmb3.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmb4.nsg13_lv_pmos[vds][last] - @n.xdut0.xmb4.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmn1.nsg13_lv_nmos[vds][last] - @n.xdut0.xmn1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmn2.nsg13_lv_nmos[vds][last] - @n.xdut0.xmn2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xma3.nsg13_lv_nmos[vds][last] - @n.xdut0.xma3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xma4.nsg13_lv_nmos[vds][last] - @n.xdut0.xma4.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmnt.nsg13_lv_nmos[vds][last] - @n.xdut0.xmnt.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmn5.nsg13_lv_nmos[vds][last] - @n.xdut0.xmn5.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmn3.nsg13_lv_nmos[vds][last] - @n.xdut0.xmn3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmb1.nsg13_lv_nmos[vds][last] - @n.xdut0.xmb1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut0.xmb2.nsg13_lv_nmos[vds][last] - @n.xdut0.xmb2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmp1.nsg13_lv_pmos[vds][last] - @n.xdut1.xmp1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xma1.nsg13_lv_pmos[vds][last] - @n.xdut1.xma1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xma2.nsg13_lv_pmos[vds][last] - @n.xdut1.xma2.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xma5.nsg13_lv_pmos[vds][last] - @n.xdut1.xma5.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmpt.nsg13_lv_pmos[vds][last] - @n.xdut1.xmpt.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmpb.nsg13_lv_pmos[vds][last] - @n.xdut1.xmpb.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmps.nsg13_lv_pmos[vds][last] - @n.xdut1.xmps.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmpsc.nsg13_lv_pmos[vds][last] - @n.xdut1.xmpsc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmpo.nsg13_lv_pmos[vds][last] - @n.xdut1.xmpo.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmpi.nsg13_lv_pmos[vds][last] - @n.xdut1.xmpi.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmpoc.nsg13_lv_pmos[vds][last] - @n.xdut1.xmpoc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmb3.nsg13_lv_pmos[vds][last] - @n.xdut1.xmb3.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmb4.nsg13_lv_pmos[vds][last] - @n.xdut1.xmb4.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmn1.nsg13_lv_nmos[vds][last] - @n.xdut1.xmn1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmn2.nsg13_lv_nmos[vds][last] - @n.xdut1.xmn2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xma3.nsg13_lv_nmos[vds][last] - @n.xdut1.xma3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xma4.nsg13_lv_nmos[vds][last] - @n.xdut1.xma4.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmnt.nsg13_lv_nmos[vds][last] - @n.xdut1.xmnt.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmn5.nsg13_lv_nmos[vds][last] - @n.xdut1.xmn5.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmn3.nsg13_lv_nmos[vds][last] - @n.xdut1.xmn3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmb1.nsg13_lv_nmos[vds][last] - @n.xdut1.xmb1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmb2.nsg13_lv_nmos[vds][last] - @n.xdut1.xmb2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut1.xmt0.nsg13_lv_nmos[vds][last] - @n.xdut1.xmt0.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmp1.nsg13_lv_pmos[vds][last] - @n.xdut2.xmp1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xma1.nsg13_lv_pmos[vds][last] - @n.xdut2.xma1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xma2.nsg13_lv_pmos[vds][last] - @n.xdut2.xma2.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xma5.nsg13_lv_pmos[vds][last] - @n.xdut2.xma5.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmpt.nsg13_lv_pmos[vds][last] - @n.xdut2.xmpt.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmpb.nsg13_lv_pmos[vds][last] - @n.xdut2.xmpb.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmps.nsg13_lv_pmos[vds][last] - @n.xdut2.xmps.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmpsc.nsg13_lv_pmos[vds][last] - @n.xdut2.xmpsc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmpo.nsg13_lv_pmos[vds][last] - @n.xdut2.xmpo.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmpi.nsg13_lv_pmos[vds][last] - @n.xdut2.xmpi.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmpoc.nsg13_lv_pmos[vds][last] - @n.xdut2.xmpoc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmb3.nsg13_lv_pmos[vds][last] - @n.xdut2.xmb3.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmb4.nsg13_lv_pmos[vds][last] - @n.xdut2.xmb4.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmn1.nsg13_lv_nmos[vds][last] - @n.xdut2.xmn1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmn2.nsg13_lv_nmos[vds][last] - @n.xdut2.xmn2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xma3.nsg13_lv_nmos[vds][last] - @n.xdut2.xma3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xma4.nsg13_lv_nmos[vds][last] - @n.xdut2.xma4.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmnt.nsg13_lv_nmos[vds][last] - @n.xdut2.xmnt.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmn5.nsg13_lv_nmos[vds][last] - @n.xdut2.xmn5.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmn3.nsg13_lv_nmos[vds][last] - @n.xdut2.xmn3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmb1.nsg13_lv_nmos[vds][last] - @n.xdut2.xmb1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmb2.nsg13_lv_nmos[vds][last] - @n.xdut2.xmb2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut2.xmt1.nsg13_lv_nmos[vds][last] - @n.xdut2.xmt1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmp1.nsg13_lv_pmos[vds][last] - @n.xdut3.xmp1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xma1.nsg13_lv_pmos[vds][last] - @n.xdut3.xma1.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xma2.nsg13_lv_pmos[vds][last] - @n.xdut3.xma2.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xma5.nsg13_lv_pmos[vds][last] - @n.xdut3.xma5.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmpt.nsg13_lv_pmos[vds][last] - @n.xdut3.xmpt.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmpb.nsg13_lv_pmos[vds][last] - @n.xdut3.xmpb.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmps.nsg13_lv_pmos[vds][last] - @n.xdut3.xmps.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmpsc.nsg13_lv_pmos[vds][last] - @n.xdut3.xmpsc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmpo.nsg13_lv_pmos[vds][last] - @n.xdut3.xmpo.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmpi.nsg13_lv_pmos[vds][last] - @n.xdut3.xmpi.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmpoc.nsg13_lv_pmos[vds][last] - @n.xdut3.xmpoc.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmb3.nsg13_lv_pmos[vds][last] - @n.xdut3.xmb3.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmb4.nsg13_lv_pmos[vds][last] - @n.xdut3.xmb4.nsg13_lv_pmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmn1.nsg13_lv_nmos[vds][last] - @n.xdut3.xmn1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmn2.nsg13_lv_nmos[vds][last] - @n.xdut3.xmn2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xma3.nsg13_lv_nmos[vds][last] - @n.xdut3.xma3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xma4.nsg13_lv_nmos[vds][last] - @n.xdut3.xma4.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmnt.nsg13_lv_nmos[vds][last] - @n.xdut3.xmnt.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmn5.nsg13_lv_nmos[vds][last] - @n.xdut3.xmn5.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmn3.nsg13_lv_nmos[vds][last] - @n.xdut3.xmn3.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmb1.nsg13_lv_nmos[vds][last] - @n.xdut3.xmb1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmb2.nsg13_lv_nmos[vds][last] - @n.xdut3.xmb2.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmt0.nsg13_lv_nmos[vds][last] - @n.xdut3.xmt0.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let margin = @n.xdut3.xmt1.nsg13_lv_nmos[vds][last] - @n.xdut3.xmt1.nsg13_lv_nmos[vdss][last]
let least = (least + margin - abs(least - margin)) / 2
let saturation_margin_mv = least * 1000
echo saturation_margin_mv = $&saturation_margin_mv
let iref_ua_code0 = i(vsense0)[last] * 1e6
echo iref_ua_code0 = $&iref_ua_code0
let iref_ua_code1 = i(vsense1)[last] * 1e6
echo iref_ua_code1 = $&iref_ua_code1
let iref_ua_code2 = i(vsense2)[last] * 1e6
echo iref_ua_code2 = $&iref_ua_code2
let iref_ua_code3 = i(vsense3)[last] * 1e6
echo iref_ua_code3 = $&iref_ua_code3
.endc

.end
