#!/usr/bin/env tclsh
# ============================================================================
# sweep.tcl -- runs the points of a sweep, then its post
# ============================================================================

# signoff runs this as a command bench, once a corner, in $SIGNOFF_DIR with
# the corner's models in $SIGNOFF_HEADER and the cells in $SIGNOFF_NETLIST.
# Each point is its own ngspice run of benches/sweep_point.sp. The points run
# one after another, because signoff already keeps one worker on each core
# and more runs than cores lengthen every run's CPU time.

# sweep, label and set value of each point
set points {
    supply_sweep      {vdd {vdd_1p08 1.08 vdd_1p20 1.20 vdd_1p32 1.32}}
    temperature_sweep {temp {temp_m20 -20 temp_27 27 temp_105 105}}
    temperature_sweep_long {temp {temp_m20 -20 temp_0 0 temp_27 27 temp_60 60 temp_105 105}}
}

# slope code unless signoff sets another with --at
set trim {trim0 1 trim1 0}

proc fail {message} {
    puts stderr "error: $message"
    exit 1
}

proc environment {name} {
    global env
    if {![info exists env($name)] || $env($name) eq ""} {
        fail "$name is not set; sweep.tcl runs as a signoff command bench"
    }
    return $env($name)
}

proc read_text {path} {
    if {![file readable $path]} {
        fail "$path is missing"
    }
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Decks
# ----------------------------------------------------------------------------

# One deck a point: title, models, cells, top level and tap loads, the set
# value, the slope code, then the body with the label in its file names.
proc point_deck {kind key label value body} {
    global env trim
    set lines [list "$kind $label" \
        ".include [environment SIGNOFF_HEADER]" \
        ".include [environment SIGNOFF_NETLIST]" \
        ".include [file join [pwd] spice delay_line.spice]" \
        ".include [file join [environment PDK_ROOT] ihp-sg13g2 libs.ref sg13g2_stdcell spice sg13g2_stdcell.spice]"]
    if {$key eq "vdd"} {
        lappend lines ".param vdd=$value"
    } else {
        lappend lines ".temp $value"
    }
    foreach {name default} $trim {
        set variable SIGNOFF_[string toupper $name]
        set level [expr {[info exists env($variable)] ? $env($variable) : $default}]
        lappend lines ".param $name=$level"
    }
    # the body's own title line is dropped
    set body [join [lrange [split $body \n] 1 end] \n]
    lappend lines [string map [list @label@ $label] $body]
    join $lines \n
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {[llength $argv] != 1 || ![dict exists $points [lindex $argv 0]]} {
    puts stderr "usage: tclsh sweep.tcl KIND   (KIND is one of: [join [dict keys $points] {, }])"
    exit 1
}
set kind [lindex $argv 0]
lassign [dict get $points $kind] key values
set folder [environment SIGNOFF_DIR]
set body [read_text [file join [file dirname [info script]] sweep_point.sp]]
if {[string first @label@ $body] < 0} {
    fail "sweep_point.sp names no file by @label@"
}

# run each point in turn; a failed or broken run fails the bench
set failed {}
foreach {label value} $values {
    set deck [file join $folder point_$label.sp]
    set channel [open $deck w]
    puts $channel [point_deck $kind $key $label $value $body]
    close $channel
    set log [file join $folder point_$label.log]
    puts "running $label at $key = $value"
    if {[catch {exec sh -c "cd '$folder' && exec ngspice -b '$deck' > '$log' 2>&1"} message]} {
        lappend failed "$label ($message)"
        continue
    }
    set text [read_text $log]
    foreach mark {"simulation(s) aborted" "Error:" "error:"} {
        if {[string first $mark $text] >= 0} {
            lappend failed "$label (its log says '$mark')"
            break
        }
    }
}
if {[llength $failed] > 0} {
    fail "runs failed: [join $failed {, }]; see point_*.log in $folder"
}

# the post reads the runs from $SIGNOFF_DIR
set post [file join [file dirname [info script]] line_post.tcl]
if {[catch {exec tclsh $post $kind 2>@1} output]} {
    puts $output
    fail "the post of $kind failed"
}
puts $output
