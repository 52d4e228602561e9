#!/usr/bin/env tclsh
# ============================================================================
# unit_currents_post.tcl -- leg currents in units of code 0
# ============================================================================

set header {code sink_a source_a started}
set codes  32
set sides  {sink source}

# ----------------------------------------------------------------------------
# Messages and printing
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] post_figures.tcl]

# ----------------------------------------------------------------------------
# Table
# ----------------------------------------------------------------------------

# Returns a dict of each side to its currents, code 0 first.
proc read_table {path} {
    global header codes sides
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set number 0
    set headed 0
    set rows {}
    foreach line $lines {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {!$headed} {
            if {$fields ne $header} {
                fail "$path line $number is not the header '$header': $line"
            }
            set headed 1
            continue
        }
        if {[llength $fields] != [llength $header]} {
            fail "$path line $number has [llength $fields] fields, not [llength $header]"
        }
        foreach field $fields {
            if {![finite $field]} {
                fail "$path line $number has a field that is not a number: $field"
            }
        }
        lappend rows [list $number {*}$fields]
    }
    if {!$headed} {
        fail "$path is empty"
    }
    if {[llength $rows] != $codes} {
        fail "$path holds [llength $rows] codes, not $codes"
    }

    set table [dict create sink {} source {}]
    set expected 0
    foreach row $rows {
        lassign $row number code sink source started
        if {![string is integer -strict $code] || $code != $expected} {
            fail "$path line $number gives code $code where code $expected belongs"
        }
        if {$started != 1} {
            fail "the reference at code $code lies outside its design window"
        }
        foreach side $sides current [list $sink $source] {
            if {$current <= 0} {
                fail "$path gives the $side side [format %.4g $current] A at code $code"
            }
            dict lappend table $side $current
        }
        incr expected
    }
    return $table
}

# ----------------------------------------------------------------------------
# Units and departures
# ----------------------------------------------------------------------------

proc units {currents} {
    set unit [lindex $currents 0]
    lmap current $currents {expr {$current / $unit}}
}

# departure of each code from n + 1 units, in percent
proc departures {currents} {
    set code 0
    lmap ratio [units $currents] {
        set nominal [expr {$code + 1}]
        incr code
        expr {100.0 * abs($ratio - $nominal) / $nominal}
    }
}

# {percent code} of the largest departure; the lower code wins a tie
proc worst {currents} {
    set largest 0.0
    set where 0
    set code 0
    foreach departure [departures $currents] {
        if {$departure > $largest} {
            set largest $departure
            set where $code
        }
        incr code
    }
    list $largest $where
}

proc check_rising {side currents} {
    for {set code 1} {$code < [llength $currents]} {incr code} {
        if {[lindex $currents $code] <= [lindex $currents [expr {$code - 1}]]} {
            fail "the $side side does not rise from code [expr {$code - 1}] to code $code"
        }
    }
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {$argc > 1} {
    puts stderr "usage: tclsh unit_currents_post.tcl ?TABLE?"
    exit 1
}
if {$argc == 1} {
    set path [lindex $argv 0]
} elseif {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set path [file join $env(SIGNOFF_DIR) unit_currents.txt]
} else {
    set path unit_currents.txt
}
set table [read_table $path]

# table in units of code 0
puts [format "%-5s %10s %10s %9s %10s %12s %11s" \
    code sink_ua sink_units sink_pct source_ua source_units source_pct]
foreach side $sides {
    set currents($side) [dict get $table $side]
    set unitList($side) [units $currents($side)]
    set departureList($side) [departures $currents($side)]
}
for {set code 0} {$code < $codes} {incr code} {
    set line [format "%-5d" $code]
    append line [format " %10.4f %10.4f %9.3f" [expr {1e6 * [lindex $currents(sink) $code]}] \
        [lindex $unitList(sink) $code] [lindex $departureList(sink) $code]]
    append line [format " %10.4f %12.4f %11.3f" [expr {1e6 * [lindex $currents(source) $code]}] \
        [lindex $unitList(source) $code] [lindex $departureList(source) $code]]
    puts $line
}
puts ""

foreach side $sides {
    check_rising $side $currents($side)
}

# figures
# The step from code 7 to code 8 crosses from the long to the short
# segment, and is given against its nominal 9/8.
set overall {0.0 0 sink}
foreach side $sides {
    lassign [worst $currents($side)] largest where
    set step [expr {[lindex $currents($side) 8] / [lindex $currents($side) 7]}]
    figure ${side}_error_pct $largest %.3f
    figure ${side}_worst_code $where %d
    figure ${side}_step_ratio $step %.4f
    figure ${side}_step_error_pct [expr {100.0 * ($step / (9.0 / 8.0) - 1.0)}] %.3f
    if {$largest > [lindex $overall 0]} {
        set overall [list $largest $where $side]
    }
}
lassign $overall largest where side
figure unit_current_error_pct $largest %.3f
puts "Largest departure from n + 1 units: $side side, code $where"
