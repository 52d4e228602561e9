#!/usr/bin/env tclsh
# ----------------------------------------------------------------------------
# draw_current_dac.tcl -- types out the current_dac schematic
# ----------------------------------------------------------------------------

source [file join [file dirname [info script]] device_sizes.tcl]

set devices {}

# Widths in the table are for one unit; weight multiplies width and fingers.
proc device {name size drain gate source bulk {weight 1} {note ""}} {
    lassign [size_of $size] kind width length fingers reason
    set width   [expr {$width * $weight}]
    set fingers [expr {$fingers * $weight}]
    if {$note ne ""} {
        set reason "$reason, $note"
    }
    lappend ::devices [list $name $kind $width $length $fingers $drain $gate $source $bulk $reason]
}

proc resistor {name size plus minus} {
    lassign [size_of $size] kind width length fingers reason
    lappend ::devices [list $name r $width $length $fingers $plus {} $minus VSS $reason]
}

# gate line of a DAC branch: the unit's own line or its bit's switched one
proc unit_gate {tag unit bit} {
    expr {$tag eq "U" ? $unit : "$bit$tag"}
}

proc capacitor {name size plus minus} {
    lassign [size_of $size] kind width length fingers reason
    lappend ::devices [list $name c $width $length $fingers $plus {} $minus {} $reason]
}

# ----------------------------------------------------------------------------
# Input, code inverters and segment select
# ----------------------------------------------------------------------------

for {set i 0} {$i < 4} {incr i} {
    device MIN$i dac_input IREF IREF VSS VSS
}

for {set k 0} {$k < 5} {incr k} {
    device MIVP$k code_inverter_p CODEB$k CODE$k VDD VDD
    device MIVN$k code_inverter_n CODEB$k CODE$k VSS VSS
}

# SELHI is CODE3 or CODE4, codes 8 to 31
device MSELP3 select_nor_p     select_series CODE3  VDD           VDD
device MSELP4 select_nor_p     SELHIB        CODE4  select_series VDD
device MSELN3 select_nor_n     SELHIB        CODE3  VSS           VSS
device MSELN4 select_nor_n     SELHIB        CODE4  VSS           VSS
device MSELP  select_inverter_p SELHI        SELHIB VDD           VDD
device MSELN  select_inverter_n SELHI        SELHIB VSS           VSS

# ----------------------------------------------------------------------------
# Bias branches of the DAC
# ----------------------------------------------------------------------------

device MNB1  bias_unit_n       NB1        IREF       VSS  VSS
device MNB1C bias_cascode_wide PCASCODE   IREF       NB1  VSS
device MPVC  bias_diode_p      PCASCODE   PCASCODE   VDD  VDD
device MPB4  bias_diode_p      NREPLICA   PCASCODE   VDD  VDD 1 "copy for the NREPLICA stack"
device MNX2  bias_cascode_n    NREPLICA   NREPLICA   NX   VSS
device MNX1  dac_input         NX         NX         VSS  VSS 1 "input diode replica"
device MNB2  dac_input         NB2        IREF       VSS  VSS 2 "two input copies, so PG slews fast at start-up"
device MNB2C bias_cascode_n    PG         NREPLICA   NB2  VSS 2
device MPIN  input_unit_p      PIS        PG         PIN  VDD
device MPINS input_switch_p    PIN        VSS        VDD  VDD 1 "always on, replica of MPINHS"
device MPINH input_unit_p      PIS        PG         PINH VDD 3 "on for codes 8 to 31 only, so a unit is a quarter of a leg unit there"
device MPINHS input_switch_p   PINH       SELHIB     VDD  VDD 3
device MPINC input_cascode_p   PG         PCASCODE   PIS  VDD 2
device MPR   unit_p            PRS        PG         VDD  VDD 4 "four units into the nMOS DAC input, so NG slews fast at start-up"
device MPRC  unit_cascode_p    NG         PCASCODE   PRS  VDD 4
device MNR   unit_n            NRS        NG         VSS  VSS 4 "nMOS DAC input, four units"
device MNRC  unit_cascode_n    NG         NCASCODE   NRS  VSS 4 "the diode is taken at its drain"
device MPB3  unit_p            NCASCODE   PG         VDD  VDD 3 "feeds the NCASCODE diode, three units so the nMOS units keep their margin at code 31"
device MNVC  bias_diode_n      NCASCODE   NCASCODE   VSS  VSS

# ----------------------------------------------------------------------------
# nMOS DAC, sinks the code current from the source master
# ----------------------------------------------------------------------------

set branches {U 1 0 1 1 2 2 4 3 8 4 16}
foreach {tag weight} $branches {
    set gate [unit_gate $tag NG NGS]
    device MNU$tag unit_n         NS$tag $gate    VSS     VSS $weight
    if {$tag in {3 4}} {
        device MNC$tag unit_cascode_n VBP NCASCODE_HIGH NS$tag VSS $weight "off for codes 0 to 7, where its parked source would leak into VBP when hot"
    } else {
        device MNC$tag  unit_cascode_n source_sum NCASCODE_LOW  NS$tag VSS $weight "codes 0 to 7"
        device MNCH$tag unit_cascode_n VBP        NCASCODE_HIGH NS$tag VSS $weight "codes 8 to 31"
    }
}
for {set k 0} {$k < 5} {incr k} {
    device MNTN$k gate_switch   NGS$k CODE$k  NG  VSS
    device MNTP$k gate_switch_p NGS$k CODEB$k NG  VDD
    device MNOF$k gate_switch   NGS$k CODEB$k VSS VSS 1 "holds the units off"
    device MNPU$k gate_switch_p NS$k  CODE$k  VDD VDD 1 "parks NS at VDD so an off branch draws nothing from VBP"
}

# ----------------------------------------------------------------------------
# pMOS DAC, sources the code current into the sink master
# ----------------------------------------------------------------------------

foreach {tag weight} $branches {
    set gate [unit_gate $tag PG PUG]
    device MPU$tag unit_p         PS$tag $gate    VDD    VDD $weight
    if {$tag in {3 4}} {
        device MPC$tag unit_cascode_p VBN PCASCODE_HIGH PS$tag VDD $weight "off for codes 0 to 7, where its parked source would leak out of VBN when hot"
    } else {
        device MPC$tag  unit_cascode_p sink_sum PCASCODE_LOW  PS$tag VDD $weight "codes 0 to 7"
        device MPCH$tag unit_cascode_p VBN      PCASCODE_HIGH PS$tag VDD $weight "codes 8 to 31"
    }
}
for {set k 0} {$k < 5} {incr k} {
    device MPTN$k gate_switch   PUG$k CODE$k  PG  VSS
    device MPTP$k gate_switch_p PUG$k CODEB$k PG  VDD
    device MPOF$k gate_switch_p PUG$k CODE$k  VDD VDD 1 "holds the units off"
    device MPPD$k gate_switch   PS$k  CODEB$k VSS VSS 1 "parks PS at VSS so an off branch puts nothing into VBN"
}

# ----------------------------------------------------------------------------
# Sink master on VBN
# ----------------------------------------------------------------------------

# For codes 0 to 7 three quarters of the pMOS input (MPINH) are switched off,
# so every DAC unit carries a whole leg unit and the long masters copy their
# legs one to one; for codes 8 to 31 a unit is a quarter of a leg unit and
# the short masters copy a quarter of their legs.
device Msink_cascode      master_sink_cascode      sink_sum          VCN    sink_drain        VSS
device Msink_long         master_sink_long         sink_drain        VBN    sink_long_source  VSS
device Msink_select_long  master_sink_select_long  sink_long_source  SELHIB sink_long_tail    VSS
device Msink_switch_long  master_sink_switch_long  sink_long_tail    VDD    VSS               VSS
device Msink_short1       master_sink_short_finger VBN               VBN    sink_series       VSS
device Msink_short2       master_sink_short_finger sink_series       VBN    sink_short_source VSS
device Msink_select_short master_sink_select_short sink_short_source SELHI  sink_short_tail   VSS
device Msink_switch_short master_sink_switch_short sink_short_tail   VDD    VSS               VSS

# ----------------------------------------------------------------------------
# Source master on VBP
# ----------------------------------------------------------------------------

device Msource_cascode      master_source_cascode      source_sum          VCP    source_drain        VDD
device Msource_long         master_source_long         source_drain        VBP    source_long_source  VDD
device Msource_select_long  master_source_select_long  source_long_source  SELHI  source_long_tail    VDD
device Msource_switch_long  master_source_switch_long  source_long_tail    VSS    VDD                 VDD
device Msource_short1       master_source_short_finger VBP                 VBP    source_series       VDD
device Msource_short2       master_source_short_finger source_series       VBP    source_short_source VDD
device Msource_select_short master_source_select_short source_short_source SELHIB source_short_tail   VDD
device Msource_switch_short master_source_switch_short source_short_tail   VSS    VDD                 VDD

# ----------------------------------------------------------------------------
# Master amplifiers, codes 0 to 7
# ----------------------------------------------------------------------------

# For codes 0 to 7 the units of the low bits and the long master meet at a
# summing node, and an amplifier drives the bias line so that the summing
# node follows it. The line then recovers from the legs' kicks through the
# amplifier's gm times the master's gain onto the summing node, about five
# times faster than through the master's own gm, at every code. For codes 8
# to 31 the amplifiers are off, the low bits' units feed the line through
# their second cascodes, and the short master is a plain diode again.
set low_bits {U 1 0 1 1 2 2 4}

# series stack of equal fingers from top to bottom, one gate
proc stack {name size count top gate bottom bulk} {
    set below $top
    for {set finger 1} {$finger <= $count} {incr finger} {
        set next [expr {$finger < $count ? "[string tolower [string range $name 1 end]]_series$finger" : $bottom}]
        device $name$finger $size $below $gate $next $bulk
        set below $next
    }
}

# Each steered cascode gate line is passed for codes 0 to 7 (low) or 8 to 31
# (high) by a transmission gate, since a lone pass device left a line
# charged at power-up where the line's level sat near its threshold, and is
# held at the rail that turns its cascodes off otherwise.
proc steer {line gate range off} {
    if {$range eq "low"} {
        lassign {SELHIB SELHI} on_n on_p
    } else {
        lassign {SELHI SELHIB} on_n on_p
    }
    set codes [expr {$range eq "low" ? "0 to 7" : "8 to 31"}]
    device M${line}N steer_n $line $on_n $gate VSS 1 "passes $gate for codes $codes"
    device M${line}P steer_p $line $on_p $gate VDD 1 "passes $gate for codes $codes"
    if {$off eq "VDD"} {
        device M${line}O steer_p $line $on_n VDD VDD 1 "holds $line at VDD otherwise"
    } else {
        device M${line}O steer_n $line $on_p VSS VSS 1 "holds $line at VSS otherwise"
    }
}

# The units of the low bits are steered by their cascodes' gates, so no
# switch carries a unit's current.
steer PCASCODE_LOW  PCASCODE low  VDD
steer PCASCODE_HIGH PCASCODE high VDD
steer NCASCODE_LOW  NCASCODE low  VSS
steer NCASCODE_HIGH NCASCODE high VSS

# Parking of the summing nodes for codes 8 to 31, which carry no current
# there and would otherwise float.
device Msink_park   steer_n sink_sum   SELHI VBN VSS 1 "parks sink_sum on VBN for codes 8 to 31"
device Msource_park steer_n source_sum SELHI VBP VSS 1 "parks source_sum on VBP for codes 8 to 31"

# One master amplifier with its helper. The helper sits beside the master
# under a copy of its cascode and is fed from the far rail by copies of the
# DAC units there; the amplifier's tail mirrors copies of the DAC units at
# the master's own (near) rail, and its pair drives the line so that the
# summing node follows it. Every net but the line, the cascode gate and the
# side's name follows from the near rail.
proc master_amplifier {side line cascode near} {
    # far rail, the word for a node tied towards a rail, the select that
    # turns a switch at a rail on for codes 0 to 7, the unit and bit gate
    # lines of the DAC at a rail and the enable switch at a rail
    set rails {
        VSS {far VDD tied return on SELHIB unit NG bit NGS enable enable_n}
        VDD {far VSS tied supply on SELHI  unit PG bit PUG enable enable_p}
    }
    set here  [dict get $rails $near]
    set far   [dict get $here far]
    set there [dict get $rails $far]
    set sum        ${side}_sum
    set amp_rail   ${side}_amp_[dict get $here tied]
    set feed_rail  ${side}_feed_[dict get $there tied]

    device M${side}_helper_cascode ${side}_helper_cascode $sum $cascode ${side}_helper_drain $near
    stack  M${side}_helper ${side}_helper 3 ${side}_helper_drain $sum ${side}_helper_source $near
    device M${side}_helper_select ${side}_helper_select ${side}_helper_source [dict get $here on] $near $near
    device M${side}_feed_enable [dict get $there enable] $feed_rail [dict get $there on] $far $far
    foreach {tag weight} $::low_bits {
        set gate [unit_gate $tag [dict get $there unit] [dict get $there bit]]
        device M${side}_feed$tag ${side}_helper_feed $sum $gate $feed_rail $far $weight
    }
    device M${side}_amp_enable [dict get $here enable] $amp_rail [dict get $here on] $near $near
    foreach {tag weight} $::low_bits {
        set gate [unit_gate $tag [dict get $here unit] [dict get $here bit]]
        device M${side}_amp_copy$tag ${side}_amp_copy ${side}_amp_bias $gate $amp_rail $near $weight
    }
    device M${side}_amp_bias   ${side}_amp_tail   ${side}_amp_bias  ${side}_amp_bias  $far                $far
    device M${side}_amp_tail   ${side}_amp_tail   ${side}_amp_tail  ${side}_amp_bias  $far                $far
    device M${side}_amp_plus   ${side}_amp_pair   ${side}_amp_diode $sum              ${side}_amp_tail    $far
    device M${side}_amp_minus  ${side}_amp_pair   $line             $line             ${side}_amp_tail    $far
    device M${side}_amp_diode  ${side}_amp_mirror ${side}_amp_diode ${side}_amp_diode $near               $near
    device M${side}_amp_mirror ${side}_amp_mirror $line             ${side}_amp_diode $near               $near
}

master_amplifier sink   VBN VCN VSS
master_amplifier source VBP VCP VDD

# ----------------------------------------------------------------------------
# Cascode bias replicas
# ----------------------------------------------------------------------------

# Each replica is fed by uncascoded copies of the unit and of bits 0 to 2
# through one switch, open for codes 8 to 31, where no long segment is
# selected, so the replicas then carry nothing.
device MCNU unit_p vcn_feed PG VDD VDD 1 "unit copy for VCN"
foreach {k weight} {0 1 1 2 2 4} {
    device MCN$k unit_p vcn_feed PUG$k VDD VDD $weight "bit copy for VCN"
}
device MCNF unit_p vcn_feed PG VDD VDD 4 "fixed copies for VCN, so the drop changes less than the code"
device MCNS replica_switch_p VCN SELHI vcn_feed VDD
device MCND cascode_n_diode  VCN VCN VCN_drop VSS
resistor RCN cascode_n_resistor VCN_drop VSS

device MCPU unit_n vcp_feed NG VSS VSS 1 "unit copy for VCP"
foreach {k weight} {0 1 1 2 2 4} {
    device MCP$k unit_n vcp_feed NGS$k VSS VSS $weight "bit copy for VCP"
}
device MCPS replica_switch_n VCP SELHIB vcp_feed VSS
device MCPD cascode_p_diode  VCP            VCP VCP_triode VDD
device MCPT cascode_p_triode VCP_triode     VCP VDD        VDD

# ----------------------------------------------------------------------------
# Decoupling
# ----------------------------------------------------------------------------

device MDN  decoupling_vbn VSS VBN VSS VSS
device MDP  decoupling_vbp VDD VBP VDD VDD
device MDCN decoupling_vcn VSS VCN VSS VSS
device MDCP decoupling_vcp VDD VCP VDD VDD

# ----------------------------------------------------------------------------
# Supply feed-forward
# ----------------------------------------------------------------------------

# Above the bias lines' corner the reference's supply slope no longer reaches
# the legs. The sink side's common-source stage turns VDD into a node that
# falls as VDD rises, the source side's into one that rises faster than VDD,
# and a MIM capacitor carries each onto its bias line, so that the legs'
# current still falls as VDD rises. Each stage's gate sits on a diode, which
# sets its current, and on a capacitor to the rail that the gate must follow
# above about 1 MHz. An rppd between diode and gate, tried first, left the
# operating point without a solution in gmin stepping (a singular matrix at
# the gate).
device    MFBN  feed_n_bias        FDN   PCASCODE VDD VDD
device    MFDN  feed_n_diode       FDN   FDN      VSS VSS
device    MCGN  feed_gate_cap_n    VDD   FDN      VDD VDD
device    MFN   feed_n             NFEED FDN      VSS VSS
resistor  RFN   feed_resistor_n    VDD   NFEED
capacitor CFN   feed_cap_n         NFEED VBN

device    MFBP  feed_p_bias        FDP   IREF     VSS VSS
device    MFDP  feed_p_diode       FDP   FDP      VDD VDD
device    MCGP  feed_gate_cap_p    VSS   FDP      VSS VSS
device    MFP   feed_p             PFEED FDP      VDD VDD
resistor  RFP   feed_resistor_p    PFEED VSS
capacitor CFP   feed_cap_p         PFEED VBP

# ----------------------------------------------------------------------------
# Schematic
# ----------------------------------------------------------------------------

set out {}
lappend out "v {xschem version=3.4.5 file_version=1.2}"
foreach tag {G K V S E} {
    lappend out "$tag {}"
}
lappend out "T {current_dac.sch -- cascoded binary-weighted bias DAC} -400 -800 0 0 0.4 0.4 {}"
lappend out "T {Generated by scripts/draw_current_dac.tcl from scripts/device_sizes.tcl; edit those, not this file.} -400 -760 0 0 0.25 0.25 {}"

set ports {{ipin IREF}}
for {set k 0} {$k < 5} {incr k} {
    lappend ports [list ipin CODE$k]
}
foreach pin {VBN VBP VCN VCP SELHI SELHIB} {
    lappend ports [list opin $pin]
}
lappend ports {iopin VDD} {iopin VSS}
set index 0
foreach port $ports {
    lassign $port symbol label
    lappend out [format "C {%s.sym} -400 %d 0 0 {name=p%d lab=%s}" $symbol [expr {-680 + 40 * $index}] [expr {$index + 1}] $label]
    incr index
}

set label 0
set columns 8
set index 0
foreach entry $devices {
    lassign $entry name kind width length fingers drain gate source bulk reason
    set x [expr {400 * ($index % $columns)}]
    set y [expr {300 * ($index / $columns)}]
    # two-terminal parts: the rppd resistor and the MIM capacitor
    if {$kind in {r c}} {
        if {$kind eq "r"} {
            set symbol rppd
            set attributes "w=${width}e-6 l=${length}e-6 model=rppd body=VSS spiceprefix=X b=0 m=1"
        } else {
            set symbol cap_cmim
            set attributes "model=cap_cmim w=${width}e-6 l=${length}e-6 m=1 spiceprefix=X"
        }
        lappend out [format "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s %s}" $symbol $x $y $name $attributes]
        foreach pin [list [list $x [expr {$y - 30}] $drain] [list $x [expr {$y + 30}] $source]] {
            lassign $pin px py net
            incr label
            lappend out [format "C {lab_pin.sym} %d %d 0 0 {name=l%d lab=%s}" $px $py $label $net]
        }
        lappend out [format "T {%s} %d %d 0 0 0.2 0.2 {}" $reason [expr {$x - 60}] [expr {$y + 50}]]
        incr index
        continue
    }
    set symbol [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    lappend out [format "C {sg13g2_pr/%s.sym} %d %d 0 0 {name=%s l=%s w=%s ng=%d m=1 model=%s spiceprefix=X}" \
                     $symbol $x $y $name [micron $length] [micron $width] $fingers $symbol]
    if {$kind eq "n"} {
        set drain_y [expr {$y - 30}]
        set source_y [expr {$y + 30}]
    } else {
        set drain_y [expr {$y + 30}]
        set source_y [expr {$y - 30}]
    }
    foreach pin [list [list [expr {$x - 20}] $y $gate 0] \
                     [list [expr {$x + 20}] $drain_y $drain 1] \
                     [list [expr {$x + 20}] $source_y $source 1] \
                     [list [expr {$x + 20}] $y $bulk 1]] {
        lassign $pin px py net flip
        incr label
        lappend out [format "C {lab_pin.sym} %d %d 0 %d {name=l%d lab=%s}" $px $py $flip $label $net]
    }
    lappend out [format "T {%s} %d %d 0 0 0.2 0.2 {}" $reason [expr {$x - 60}] [expr {$y + 50}]]
    incr index
}

set path [expr {$argc > 0 ? [lindex $argv 0] : "current_dac.sch"}]
set handle [open $path w]
puts $handle [join $out \n]
close $handle
