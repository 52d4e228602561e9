# ----------------------------------------------------------------------------
# device_sizes.tcl -- sizes of the legs, masters and bias devices
# ----------------------------------------------------------------------------

# Each entry is {kind width length fingers reason}. Widths and lengths are in
# um, and the width is the total over the fingers.

proc size {name kind width length fingers reason} {
    set ::device_size($name) [list $kind $width $length $fingers $reason]
}

# ----------------------------------------------------------------------------
# Stage legs
# ----------------------------------------------------------------------------

# sink side, codes 0 to 7
size sink_long           n  8    1.5   2  "long for matching at code 3, 12 um2"
size sink_cascode        n  4    0.3   1  "holds the long segment's Vds against the trigger node"
size sink_select_long    n  2    0.13  1  "static select, at most 8 units"

# sink side, codes 8 to 31
size sink_short          n  8    0.3   2  "short, so little channel charge is drawn from the trigger node"
size sink_select_short   n  4    0.13  1  "static select, 32 units at 20 mV or less"

# sink rail switch
size sink_switch         n  2    0.13  1  "rail end, gate loads the previous stage"

# source side, codes 0 to 7
size source_long         p  12   0.5   2  "6 um2, its drain sits behind the cascode"
size source_cascode      p  6    0.3   1  "holds the long segment's Vsd against the trigger node"
size source_select_long  p  4    0.13  1  "static select, at most 8 units"

# source side, codes 8 to 31
size source_short        p  12   0.2   2  "short, so little channel charge is drawn from the trigger node"
size source_select_short p  8    0.13  1  "static select, 32 units at 20 mV or less"

# source rail switch
size source_switch       p  4    0.13  1  "rail end, gate loads the previous stage"

# ----------------------------------------------------------------------------
# DAC input, bias branches and units
# ----------------------------------------------------------------------------

size dac_input           n  2    2     1  "one of four input diodes, so one unit is IREF/4"
size code_inverter_p     p  1    0.13  1  "static level, minimum size"
size code_inverter_n     n  0.5  0.13  1  "static level, minimum size"
size select_nor_p        p  2    0.13  1  "static level, series pair"
size select_nor_n        n  0.5  0.13  1  "static level"
size select_inverter_p   p  2    0.13  1  "drives twenty select gates, static"
size select_inverter_n   n  1    0.13  1  "drives twenty select gates, static"

size bias_unit_n         n  2    2     1  "about one unit from IREF"
size bias_cascode_wide   n  20   0.5   1  "wide cascode from IREF, keeps the bias currents off VDD"
size bias_cascode_n      n  16   2     1  "cascode replica, L=2u so PG moving with VDD barely reaches it"
size bias_diode_p        p  1    2     1  "weak diode, equal margins of pMOS unit and cascode at code 31, slow"
size bias_diode_n        n  0.65 2     1  "weak diode, equal margins of nMOS unit and cascode at code 31, slow"
size input_unit_p        p  8    2     2  "pMOS input, two DAC units a copy"
size input_switch_p      p  2    0.13  1  "static, switches MPINH off for codes 0 to 7"
size input_cascode_p     p  16   0.5   2  "input cascode, the diode is taken at its drain"

size unit_n              n  2    4     1  "a quarter of a leg unit at codes 8 to 31, low density for headroom under VBP"
size unit_cascode_n      n  4    0.5   1  "low Vdsat for 0.35 V of headroom"
size unit_p              p  4    2     1  "a quarter of a leg unit at codes 8 to 31, a whole one below"
size unit_cascode_p      p  8    0.5   1  "low Vdsat for 0.35 V of headroom"
size gate_switch         n  0.5  1     1  "L=1u against leakage out of the unit gate line when hot"
size gate_switch_p       p  0.5  1     1  "L=1u against leakage out of the unit gate line when hot"

# ----------------------------------------------------------------------------
# Masters
# ----------------------------------------------------------------------------

# The long masters copy their legs one to one. A short master is one series
# pair of leg fingers: a quarter of the leg current at the leg's gate area,
# which saves half of the master current at full code.
size master_sink_long            n  8    1.5   2  "a sink_long"
size master_sink_cascode         n  4    0.3   1  "a sink_cascode"
size master_sink_select_long     n  2    0.13  1  "a sink_select_long"
size master_sink_switch_long     n  2    0.13  1  "a sink_switch, always on"
size master_sink_short_finger    n  4    0.3   1  "one sink_short finger, two in series"
size master_sink_select_short    n  1    0.13  1  "a quarter of a sink_select_short"
size master_sink_switch_short    n  0.5  0.13  1  "a quarter of a sink_switch, always on"
size master_source_long          p  12   0.5   2  "a source_long"
size master_source_cascode       p  6    0.3   1  "a source_cascode"
size master_source_select_long   p  4    0.13  1  "a source_select_long"
size master_source_switch_long   p  4    0.13  1  "a source_switch, always on"
size master_source_short_finger  p  6    0.2   1  "one source_short finger, two in series"
size master_source_select_short  p  2    0.13  1  "a quarter of a source_select_short"
size master_source_switch_short  p  1    0.13  1  "a quarter of a source_switch, always on"

# ----------------------------------------------------------------------------
# Master amplifiers, codes 0 to 7
# ----------------------------------------------------------------------------

# Each amplifier's tail mirrors, through a wide diode, half-unit copies of
# the DAC units at its master's rail, so its gm follows the code as the
# masters' does; the diode's low overdrive leaves the tail its headroom at
# slow, code 7. A helper is three master fingers in series, a sixth of its
# long master, and is fed a sixth of the code current, so the master itself
# still carries n + 1 units. Each mirror device is a quarter of the long
# master at a quarter of its current, so its diode sits at the line's own
# level and the amplifier's pair sees equal drains.
size sink_helper          n  4    1.5   1  "a sink_long finger"
size sink_helper_cascode  n  0.7  0.3   1  "a sixth of the master's cascode, so the helper sees the master's Vds"
size sink_helper_select   n  1    0.13  1  "on for codes 0 to 7"
size sink_helper_feed     p  2    6.2   1  "a sixth of a DAC unit, the helper's own current; W/L tracks the unit over temperature"
size enable_p             p  4    0.13  1  "static, on for codes 0 to 7"
size sink_amp_copy        n  1    4     1  "half an nMOS DAC unit"
size sink_amp_tail        p  32   1     8  "weak inversion, about 0.1 V of Vdsat"
size sink_amp_pair        p  16   1     4  "weak inversion for headroom at slow, code 7, and 0.6 mV offset sigma"
size sink_amp_mirror      n  4    3     1  "a quarter of the long master"
size source_helper        p  6    0.5   1  "a source_long finger"
size source_helper_cascode p 1    0.3   1  "a sixth of the master's cascode, so the helper sees the master's Vds"
size source_helper_select p  2    0.13  1  "on for codes 0 to 7"
size source_helper_feed   n  1    12.5  1  "a sixth of a DAC unit, the helper's own current; wide, so its ratio holds over the corners"
size enable_n             n  2    0.13  1  "static, on for codes 0 to 7"
size source_amp_copy      p  2    2     1  "half a pMOS DAC unit"
size source_amp_tail      n  16   1     4  "weak inversion, about 0.1 V of Vdsat"
size source_amp_pair      n  8    1     2  "weak inversion for headroom at slow, code 7, and 1.4 mV offset sigma"
size source_amp_mirror    p  6    1     1  "a quarter of the long master"
size steer_p              p  1    0.13  1  "static, drives cascode gates only"
size steer_n              n  0.5  0.13  1  "static, drives cascode gates only"
size replica_switch_p     p  8    0.13  1  "static, 30 uA at code 7 with about 30 mV"
size replica_switch_n     n  4    0.13  1  "static, 20 uA at code 7"

# ----------------------------------------------------------------------------
# Cascode bias replicas
# ----------------------------------------------------------------------------

# Each replica carries the unit and the low three code bits, so its cascode
# gate follows the long segment's current from code 0 to code 7. The sink
# side adds four fixed units and drops the rest across rppd.
size cascode_n_diode     n  4    0.3   1  "sink_cascode copy, one Vgs above the triode drop"
size cascode_n_resistor  r  1    25    1  "rppd, its drop sets the long segment's Vds and barely moves with temperature"
size cascode_p_diode     p  6    0.3   1  "source_cascode copy, one Vsg below the triode drop"
size cascode_p_triode    p  3.5  1     1  "triode, sets the long segment's Vsd"

# ----------------------------------------------------------------------------
# Decoupling
# ----------------------------------------------------------------------------

# MOS capacitors in fingers of 10 um by 4 um. With these sizes one switching
# stage moves another's current 0.56 % (sink) and 0.59 % (source) at code 3
# (review_kickback, tt, schematic), and VBN settles 2.1 us after the supply
# ramp at code 0, slow, -20 C. About twice the capacitance would be needed
# for 0.3 %, and it would about double that settling time.
size decoupling_vbn      n  240  4     24 "960 um2, VBN carries the larger gate of the two sides"
size decoupling_vbp      p  120  4     12 "480 um2"
size decoupling_vcn      n  20   4     2  "80 um2, keeps the cascode gate's ripple near 1 mV"
size decoupling_vcp      p  20   4     2  "80 um2, keeps the cascode gate's ripple near 1 mV"

# ----------------------------------------------------------------------------
# Supply feed-forward
# ----------------------------------------------------------------------------

# Each stage runs near weak inversion from a fixed bias copy, so its gm does
# not move with the code. Its gate follows its diode below about 1 MHz and
# the rail that it senses above, set by the diode's 1/gm and its capacitor.
# The sizes come from an AC sweep of the legs' current against VDD at 7 MHz
# with the masters' amplifiers running (code 3, tt, slow and fast), matched
# to the slope that the reference gives at DC.
size feed_n              n  15   2     5  "five feed_n_diode fingers, near 4.4 uA"
size feed_n_diode        n  3    2     1  "sets feed_n's current"
size feed_n_bias         p  1    8     1  "a quarter of MPVC's current, 0.6 uA"
size feed_p              p  21   2     7  "seven feed_p_diode fingers, near 4.3 uA"
size feed_p_diode        p  3    2     1  "sets feed_p's current"
size feed_p_bias         n  1    6     1  "a quarter of a DAC input diode's current, 0.6 uA"
size feed_gate_cap_n     p  20   8     2  "160 um2 to VDD, so the gate follows VDD above 1 MHz"
size feed_gate_cap_p     n  20   8     2  "160 um2 to VSS, so the gate stays put above 1 MHz"
size feed_resistor_n     r  1    110   1  "rppd, 29 kOhm"
size feed_resistor_p     r  1    180   1  "rppd, 47 kOhm"
size feed_cap_n          c  18   18    1  "MIM, 0.49 pF onto VBN"
size feed_cap_p          c  18   18    1  "MIM, 0.49 pF onto VBP"

# ----------------------------------------------------------------------------
# Estimated wire loads
# ----------------------------------------------------------------------------

array set wire_load {
    trigger  2f
    output   4f
    bias     50f
    cascode  50f
    select   50f
}

# ----------------------------------------------------------------------------
# Access
# ----------------------------------------------------------------------------

proc size_of {name} {
    if {![info exists ::device_size($name)]} {
        error "device_sizes.tcl has no size for $name"
    }
    return $::device_size($name)
}

proc micron {value} {
    set text [string trimright [string trimright [format %.3f $value] 0] .]
    return ${text}u
}

# kit device with its size, as on a SPICE instance line
proc kit_device {name} {
    lassign [size_of $name] kind width length fingers
    set model [expr {$kind eq "n" ? "sg13_lv_nmos" : "sg13_lv_pmos"}]
    return "$model w=[micron $width] l=[micron $length] ng=$fingers"
}

proc reason_of {name} {
    return [lindex [size_of $name] 4]
}
