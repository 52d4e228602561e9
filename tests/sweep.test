# ============================================================================
# sweep.test -- tests of the sweep driver
# ============================================================================

# A stand-in ngspice on PATH takes the place of the simulator, so these tests
# check the decks that the driver writes and how it treats a failed run.

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::sweep_test {
    variable script [file join [file dirname [file dirname [file normalize [info script]]]] benches sweep.tcl]
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] sweep_[pid]]
    variable serial 0
}

# ----------------------------------------------------------------------------
# Helpers
# ----------------------------------------------------------------------------

proc ::sweep_test::write {path text {mode {}}} {
    set channel [open $path w]
    puts -nonewline $channel $text
    close $channel
    if {$mode ne ""} {
        file attributes $path -permissions $mode
    }
}

# A folder with a header, a netlist and a stand-in ngspice whose shell body
# is given.
proc ::sweep_test::setup {simulator} {
    variable root
    variable serial
    set folder [file join $root [incr serial]]
    file mkdir [file join $folder bin]
    write [file join $folder header.spice] "* header\n.temp 105\n.param vdd=1.32\n"
    write [file join $folder cells.spice] "* cells\n"
    write [file join $folder bin ngspice] "#!/bin/sh\n$simulator\n" 0755
    return $folder
}

# Runs the driver with the folder's environment; returns exit code and output.
proc ::sweep_test::drive {folder kind {extra {}}} {
    variable script
    set saved [array get ::env]
    set ::env(SIGNOFF_DIR) $folder
    set ::env(SIGNOFF_HEADER) [file join $folder header.spice]
    set ::env(SIGNOFF_NETLIST) [file join $folder cells.spice]
    set ::env(PATH) [file join $folder bin]:$::env(PATH)
    if {![info exists ::env(PDK_ROOT)]} {
        set ::env(PDK_ROOT) /opt/pdk
    }
    foreach {name value} $extra {
        set ::env($name) $value
    }
    set code [catch {exec tclsh $script $kind 2>@1} output]
    restore $saved
    list $code $output
}

# Puts the environment back; unsetting the whole env array would unlink it
# from the processes that exec starts.
proc ::sweep_test::restore {saved} {
    foreach name [array names ::env] {
        if {![dict exists $saved $name]} {
            unset ::env($name)
        }
    }
    dict for {name value} $saved {
        set ::env($name) $value
    }
}

proc ::sweep_test::read_file {path} {
    set channel [open $path r]
    set text [read $channel]
    close $channel
    return $text
}

# ----------------------------------------------------------------------------
# Tests
# ----------------------------------------------------------------------------

namespace eval ::sweep_test {

    test sweep-1.1 {an unknown sweep fails} -body {
        set folder [setup {exit 0}]
        lassign [drive $folder nokind] code output
        list $code [regexp {usage} $output]
    } -result {1 1}

    test sweep-1.2 {a missing signoff folder fails} -body {
        variable script
        set saved [array get ::env]
        unset -nocomplain ::env(SIGNOFF_DIR)
        set code [catch {exec tclsh $script supply_sweep 2>@1} output]
        restore $saved
        list $code [regexp {SIGNOFF_DIR is not set} $output]
    } -result {1 1}

    test sweep-2.1 {each point's deck sets its own temperature after the header} -body {
        set folder [setup {exit 0}]
        drive $folder temperature_sweep
        set text [read_file [file join $folder point_temp_m20.sp]]
        set header [string first header.spice $text]
        set temperature [string first "\n.temp -20\n" $text]
        list [expr {$header >= 0 && $temperature > $header}] \
            [regexp {window_temp_m20\.txt} $text] [regexp {@label@} $text] \
            [llength [glob -directory $folder point_*.sp]]
    } -result {1 1 0 3}

    test sweep-2.4 {the long temperature sweep writes five points, 0 and 60 C among them} -body {
        set folder [setup {exit 0}]
        drive $folder temperature_sweep_long
        set text [read_file [file join $folder point_temp_60.sp]]
        list [regexp {\n\.temp 60\n} $text] [regexp {window_temp_60\.txt} $text] \
            [lsort [lmap path [glob -directory $folder point_*.sp] {file tail $path}]]
    } -result {1 1 {point_temp_0.sp point_temp_105.sp point_temp_27.sp point_temp_60.sp point_temp_m20.sp}}

    test sweep-2.2 {each point's deck sets its own supply after the header} -body {
        set folder [setup {exit 0}]
        drive $folder supply_sweep
        set low [read_file [file join $folder point_vdd_1p08.sp]]
        set high [read_file [file join $folder point_vdd_1p32.sp]]
        list [regexp {\n\.param vdd=1\.08\n} $low] [regexp {\n\.param vdd=1\.32\n} $high] \
            [regexp {taps_vdd_1p32\.txt} $high] [llength [glob -directory $folder point_*.sp]]
    } -result {1 1 1 3}

    test sweep-2.3 {the slope code follows signoff's setting} -body {
        set folder [setup {exit 0}]
        drive $folder supply_sweep {SIGNOFF_TRIM0 0 SIGNOFF_TRIM1 1}
        set text [read_file [file join $folder point_vdd_1p20.sp]]
        list [regexp {\n\.param trim0=0\n} $text] [regexp {\n\.param trim1=1\n} $text]
    } -result {1 1}

    test sweep-2.5 {the points run one after another, never two at once} -body {
        # Each stand-in run marks itself busy, waits, and fails if another
        # run is busy; it also logs its start so the count of runs is known.
        set folder [setup {
            if [ -e busy ]; then echo "Error: two runs at once"; exit 4; fi
            touch busy; echo run >> starts; sleep 0.2; rm -f busy; exit 0
        }]
        lassign [drive $folder temperature_sweep] code output
        list [regexp {two runs at once|runs failed} $output] \
            [llength [split [string trim [read_file [file join $folder starts]]] \n]]
    } -result {0 3}

    test sweep-3.1 {a run that exits with an error fails the sweep} -body {
        set folder [setup {exit 3}]
        lassign [drive $folder supply_sweep] code output
        list $code [regexp {runs failed: vdd_1p08} $output]
    } -result {1 1}

    test sweep-3.2 {a run whose log reports an error fails the sweep} -body {
        set folder [setup {echo "Error: measure start failed"}]
        lassign [drive $folder temperature_sweep] code output
        list $code [regexp {its log says 'Error:'} $output]
    } -result {1 1}

    test sweep-3.3 {runs that write nothing leave the post without input} -body {
        set folder [setup {exit 0}]
        lassign [drive $folder supply_sweep] code output
        list $code [regexp {the post of supply_sweep failed} $output]
    } -result {1 1}

    cleanupTests
}

file delete -force $::sweep_test::root
namespace delete ::sweep_test
