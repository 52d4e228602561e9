# ============================================================================
# unit_currents.test -- tests of the unit-current post-processing
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::unit_currents_test {
    variable tests  [file dirname [file normalize [info script]]]
    variable script [file join [file dirname $tests] benches unit_currents_post.tcl]
    variable cases  [file join $tests cases unit_currents]
    variable root   [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] unit_currents_[pid]]
    variable serial 0
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

# Returns {exit-code output}.
proc ::unit_currents_test::post {args} {
    variable script
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$code} {
        lassign [dict get $options -errorcode] class - status
        if {$class ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc ::unit_currents_test::value {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

# ok when every named figure is within tolerance of its expected value
proc ::unit_currents_test::near {output expected tolerance} {
    set wrong {}
    dict for {name target} $expected {
        set value [value $output $name]
        if {![string is double -strict $value] || abs($value - $target) > $tolerance} {
            lappend wrong "$name $value (expected $target)"
        }
    }
    if {[llength $wrong]} {
        return $wrong
    }
    return ok
}

proc ::unit_currents_test::lines_of {name} {
    variable cases
    set handle [open [file join $cases $name]]
    set lines [split [string trimright [read $handle] \n] \n]
    close $handle
    return $lines
}

# Writes lines into a fresh folder as unit_currents.txt and returns the path.
proc ::unit_currents_test::table {lines} {
    variable root
    variable serial
    set folder [file join $root [incr serial]]
    file mkdir $folder
    set path [file join $folder unit_currents.txt]
    set handle [open $path w]
    puts $handle [join $lines \n]
    close $handle
    return $path
}

# The clean sink-worst table with line index (header 0, code n at n + 1)
# replaced by text, or removed when text is empty.
proc ::unit_currents_test::edited {index text} {
    set lines [lines_of sink_worst.txt]
    if {$text eq ""} {
        set lines [lreplace $lines $index $index]
    } else {
        lset lines $index $text
    }
    table $lines
}

# Runs the post on the given arguments; returns its exit code and whether
# its output matches the pattern.
proc ::unit_currents_test::fails {arguments pattern} {
    lassign [post {*}$arguments] code output
    list $code [string match $pattern $output]
}

namespace eval ::unit_currents_test {
    file mkdir $root

    # ------------------------------------------------------------------------
    # Known tables
    # ------------------------------------------------------------------------

    test unit_currents-1.1 {worst departure on the sink side} -body {
        lassign [post [file join $cases sink_worst.txt]] code output
        list $code [near $output {unit_current_error_pct 2.6 sink_error_pct 2.6 sink_worst_code 12
            source_error_pct 1.5 source_worst_code 5 sink_step_ratio 1.13625 sink_step_error_pct 1.0
            source_step_ratio 1.136364 source_step_error_pct 1.0101} 0.0011]
    } -result {0 ok}

    test unit_currents-1.2 {worst departure on the source side} -body {
        lassign [post [file join $cases source_worst.txt]] code output
        list $code [near $output {unit_current_error_pct 3.5 sink_error_pct 2.0 sink_worst_code 20
            source_error_pct 3.5 source_worst_code 3 sink_step_ratio 1.125 sink_step_error_pct 0.0
            source_step_ratio 1.09125 source_step_error_pct -3.0} 0.0011]
    } -result {0 ok}

    test unit_currents-1.3 {table in units of code 0 and the side of the worst} -body {
        lassign [post [file join $cases sink_worst.txt]] code output
        list $code [regexp -line {^12\s+33\.3450\s+13\.3380\s+2\.600\s+24\.7000\s+13\.0000\s+0\.000$} $output] \
            [string match "*Largest departure from n + 1 units: sink side, code 12*" $output]
    } -result {0 1 1}

    test unit_currents-1.4 {table read from SIGNOFF_DIR} -body {
        set path [table [lines_of source_worst.txt]]
        set saved [array get ::env SIGNOFF_DIR]
        set ::env(SIGNOFF_DIR) [file dirname $path]
        lassign [post] code output
        unset ::env(SIGNOFF_DIR)
        array set ::env $saved
        list $code [value $output unit_current_error_pct]
    } -result {0 3.500}

    # ------------------------------------------------------------------------
    # Missing and garbled tables
    # ------------------------------------------------------------------------

    test unit_currents-2.1 {missing table} -body {
        fails [file join $root none unit_currents.txt] "*unit_currents.txt is missing*"
    } -result {1 1}

    test unit_currents-2.2 {empty table} -body {
        fails [table {}] "*is empty*"
    } -result {1 1}

    test unit_currents-2.3 {header alone} -body {
        fails [table {{code sink_a source_a started}}] "*holds 0 codes, not 32*"
    } -result {1 1}

    test unit_currents-2.4 {code 31 missing at the end} -body {
        fails [edited 32 ""] "*holds 31 codes, not 32*"
    } -result {1 1}

    test unit_currents-2.5 {sides swapped in the header} -body {
        fails [edited 0 "code source_a sink_a started"] "*is not the header*"
    } -result {1 1}

    test unit_currents-2.6 {garbled number} -body {
        fails [edited 6 "5 1.5E-0x 1.1229E-05 1"] "*not a number: 1.5E-0x*"
    } -result {1 1}

    test unit_currents-2.7 {current that is not a number} -body {
        fails [edited 10 "9 2.5E-05 nan 1"] "*not a number: nan*"
    } -result {1 1}

    test unit_currents-2.8 {line without its last field} -body {
        fails [edited 4 "3 1E-05 7.6E-06"] "*line 5 has 3 fields, not 4*"
    } -result {1 1}

    test unit_currents-2.9 {codes out of order} -body {
        set lines [lines_of sink_worst.txt]
        set lines [lreplace $lines 5 6 [lindex $lines 6] [lindex $lines 5]]
        fails [table $lines] "*gives code 5 where code 4 belongs*"
    } -result {1 1}

    test unit_currents-2.10 {code 13 missing, 32 rows} -body {
        set lines [lreplace [lines_of sink_worst.txt] 14 14]
        lappend lines "32 8.25E-05 6.27E-05 1"
        fails [table $lines] "*gives code 14 where code 13 belongs*"
    } -result {1 1}

    test unit_currents-2.11 {code that is not an integer} -body {
        fails [edited 3 "2.5 7.5E-06 5.7E-06 1"] "*gives code 2.5 where code 2 belongs*"
    } -result {1 1}

    test unit_currents-2.12 {zero current on the sink side} -body {
        fails [edited 1 "0 0 1.9E-06 1"] "*gives the sink side 0 A at code 0*"
    } -result {1 1}

    test unit_currents-2.13 {negative current on the source side} -body {
        fails [edited 18 "17 4.5E-05 -3.42E-05 1"] "*gives the source side -3.42e-05 A at code 17*"
    } -result {1 1}

    test unit_currents-2.14 {sink side falls from code 8 to code 9} -body {
        fails [edited 10 "9 2.2E-05 1.9E-05 1"] "*sink side does not rise from code 8 to code 9*"
    } -result {1 1}

    test unit_currents-2.15 {source side flat from code 30 to code 31} -body {
        fails [edited 32 "31 8E-05 5.89E-05 1"] "*source side does not rise from code 30 to code 31*"
    } -result {1 1}

    test unit_currents-2.16 {reference outside its design window} -body {
        fails [edited 18 "17 4.5E-05 3.42E-05 0"] "*reference at code 17 lies outside its design window*"
    } -result {1 1}

    test unit_currents-2.17 {two tables named} -body {
        set path [file join $cases sink_worst.txt]
        fails [list $path $path] "*usage:*"
    } -result {1 1}

    file delete -force $root
}

cleanupTests
