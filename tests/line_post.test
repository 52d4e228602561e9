# ============================================================================
# line_post.test -- tests of the whole-line post-processing
# ============================================================================

package require tcltest 2.5
namespace import ::tcltest::*

namespace eval ::line_post_test {
    variable script [file join [file dirname [file dirname [file normalize [info script]]]] benches line_post.tcl]
    variable signals {clk tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8}
    variable root [file join [expr {[info exists ::env(TMPDIR)] ? $::env(TMPDIR) : "/tmp"}] line_post_[pid]]
    variable serial 0
}

# ----------------------------------------------------------------------------
# Synthetic line
# ----------------------------------------------------------------------------

proc ::line_post_test::ps {values} {
    lmap value $values {expr {$value * 1e-12}}
}

# Edge lists {time polarity} of CLK and the nine taps. The clock rises at
# 1 ns + cycle * period. extra maps "cycle,polarity" to a delay in seconds
# added to stage 1 of that edge.
proc ::line_post_test::line {period cycles rise fall {extra {}} {receiver {150e-12 170e-12}}} {
    variable signals
    set edges [dict create]
    foreach name $signals {
        dict set edges $name {}
    }
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        foreach polarity {1 0} offset {0 0.5} {
            set time [expr {1e-9 + ($cycle + $offset) * $period}]
            dict lappend edges clk [list $time $polarity]
            set delays [expr {$polarity ? $rise : $fall}]
            set time [expr {$time + [lindex $receiver [expr {1 - $polarity}]]}]
            dict lappend edges tap0 [list $time $polarity]
            for {set stage 1} {$stage <= 8} {incr stage} {
                set time [expr {$time + [lindex $delays [expr {$stage - 1}]]}]
                if {$stage == 1 && [dict exists $extra $cycle,$polarity]} {
                    set time [expr {$time + [dict get $extra $cycle,$polarity]}]
                }
                dict lappend edges tap$stage [list $time $polarity]
            }
        }
    }
    return $edges
}

# Slow warm-up and cool-down cycles outside the usual window, so a window
# that is not honoured shows in every figure.
proc ::line_post_test::outside {{cycles 10} {window {2 7}} {delay 80e-12}} {
    set extra [dict create]
    for {set cycle 0} {$cycle < $cycles} {incr cycle} {
        if {$cycle < [lindex $window 0] || $cycle > [lindex $window 1]} {
            dict set extra $cycle,1 $delay
            dict set extra $cycle,0 $delay
        }
    }
    return $extra
}

proc ::line_post_test::remove_pulse {edges cycle firstTap} {
    for {set tap $firstTap} {$tap <= 8} {incr tap} {
        set list [dict get $edges tap$tap]
        dict set edges tap$tap [lreplace $list [expr {2 * $cycle}] [expr {2 * $cycle + 1}]]
    }
    return $edges
}

# The tap stays high from the fall of this cycle to the rise of the next.
proc ::line_post_test::remove_low_pulse {edges cycle firstTap} {
    for {set tap $firstTap} {$tap <= 8} {incr tap} {
        set list [dict get $edges tap$tap]
        dict set edges tap$tap [lreplace $list [expr {2 * $cycle + 1}] [expr {2 * $cycle + 2}]]
    }
    return $edges
}

proc ::line_post_test::add_pulse {edges tap start width polarity} {
    set list [dict get $edges tap$tap]
    lappend list [list $start $polarity] [list [expr {$start + $width}] [expr {1 - $polarity}]]
    dict set edges tap$tap [lsort -real -index 0 $list]
    return $edges
}

# ----------------------------------------------------------------------------
# Files as the benches write them
# ----------------------------------------------------------------------------

# Trapezoids with 20 ps edges on a non-uniform grid, a few samples on each
# edge, in the layout of ngspice wrdata with wr_singlescale and wr_vecnames.
# A garbled row replaces TIME with the time of the row it stands for.
proc ::line_post_test::write_taps {path vdd edges args} {
    variable signals
    set options [dict merge {-names v -order {} -drop {} -add {} -step 1.0 -garble {}} $args]
    set half 10e-12

    set end 0.0
    dict for {name list} $edges {
        foreach edge $list {
            set end [expr {max($end, [lindex $edge 0])}]
        }
    }
    set end [expr {$end + 1e-9}]

    set grid {}
    set time 0.0
    set steps {37e-12 113e-12 71e-12 151e-12 89e-12}
    set index 0
    while {$time < $end} {
        lappend grid $time
        set time [expr {$time + [dict get $options -step] * [lindex $steps [expr {$index % 5}]]}]
        incr index
    }
    dict for {name list} $edges {
        foreach edge $list {
            set center [lindex $edge 0]
            foreach offset {-10e-12 -6.3e-12 2.7e-12 7.9e-12 10e-12} {
                lappend grid [expr {$center + $offset}]
            }
        }
    }
    set grid [lsort -real -unique $grid]

    set columns {}
    foreach name $signals {
        set list [dict get $edges $name]
        set values {}
        set pointer 0
        set level 0.0
        foreach time $grid {
            while {$pointer < [llength $list] && [lindex $list $pointer 0] - $half <= $time} {
                incr pointer
            }
            if {$pointer == 0} {
                lappend values 0.0
                continue
            }
            lassign [lindex $list [expr {$pointer - 1}]] center polarity
            set fraction [expr {min(1.0, ($time - ($center - $half)) / (2 * $half))}]
            if {!$polarity} {
                set fraction [expr {1.0 - $fraction}]
            }
            lappend values [expr {$vdd * $fraction}]
        }
        dict set columns $name $values
    }

    set order [dict get $options -order]
    if {$order eq ""} {
        set order $signals
    }
    set names {}
    foreach name [list time {*}$order] {
        if {$name in [dict get $options -drop]} {
            continue
        }
        lappend names $name
    }
    lappend names {*}[dict get $options -add]

    set handle [open $path w]
    set header ""
    foreach name $names {
        if {[dict get $options -names] eq "v" && $name ne "time"} {
            set name v($name)
        }
        append header [format " %-15s" $name]
    }
    puts $handle $header
    for {set row 0} {$row < [llength $grid]} {incr row} {
        set line ""
        foreach name $names {
            if {$name eq "time"} {
                set value [lindex $grid $row]
            } elseif {[dict exists $columns $name]} {
                set value [lindex [dict get $columns $name] $row]
            } else {
                set value 0.0
            }
            append line [format " %-15s" [format %.8e $value]]
        }
        if {[dict exists [dict get $options -garble] $row]} {
            set line [string map [list TIME [format %.8e [lindex $grid $row]]] [dict get [dict get $options -garble] $row]]
        }
        puts $handle $line
    }
    close $handle
}

proc ::line_post_test::write_window {path values} {
    set handle [open $path w]
    dict for {key value} $values {
        puts $handle "$key $value"
    }
    close $handle
}

# ----------------------------------------------------------------------------
# Running the script
# ----------------------------------------------------------------------------

proc ::line_post_test::folder {} {
    variable root
    variable serial
    set path [file join $root case[incr serial]]
    file mkdir $path
    return $path
}

proc ::line_post_test::window {args} {
    dict merge {vdd 1.2 start 8.5e-9 stop 31.5e-9 vbn_drift_pct 0.02 vbp_drift_pct -0.08} $args
}

# A clean run of one label: taps and window written into the folder.
proc ::line_post_test::run_files {folder label edges {windowArgs {}} args} {
    set suffix [expr {$label eq "" ? "" : "_$label"}]
    set values [window {*}$windowArgs]
    write_taps [file join $folder taps$suffix.txt] [dict get $values vdd] $edges {*}$args
    write_window [file join $folder window$suffix.txt] $values
}

# Returns {exit-code output}.
proc ::line_post_test::post {folder args} {
    variable script
    set saved [expr {[info exists ::env(SIGNOFF_DIR)] ? $::env(SIGNOFF_DIR) : ""}]
    set ::env(SIGNOFF_DIR) $folder
    set code [catch {exec [info nameofexecutable] $script {*}$args 2>@1} output options]
    if {$saved eq ""} {
        unset ::env(SIGNOFF_DIR)
    } else {
        set ::env(SIGNOFF_DIR) $saved
    }
    if {$code} {
        lassign [dict get $options -errorcode] class - status
        if {$class ne "CHILDSTATUS"} {
            return [list crash $output]
        }
        return [list $status $output]
    }
    return [list 0 $output]
}

proc ::line_post_test::value {output name} {
    if {![regexp -line "^$name = (\\S+)\$" $output -> value]} {
        return missing
    }
    return $value
}

# 1 when every named figure is within tolerance of its expected value
proc ::line_post_test::near {output expected tolerance} {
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

proc ::line_post_test::figure_names {output} {
    lmap line [split $output \n] {
        if {![regexp {^\s*([A-Za-z_]\w*)\s*=} $line -> name]} continue
        set name
    }
}

# Full code runs at 250 MHz, code 3 at 100 MHz, both with cycles 2 to 7 in
# the window.
proc ::line_post_test::timing {kind} {
    if {$kind eq "full_code"} {
        return {4e-9 {}}
    }
    return {10e-9 {start 20.5e-9 stop 78e-9}}
}

proc ::line_post_test::clean_case {kind rise fall {extra {}} {windowArgs {}} args} {
    set folder [folder]
    if {$extra eq ""} {
        set extra [outside]
    }
    lassign [timing $kind] period window
    run_files $folder "" [line $period 10 [ps $rise] [ps $fall] $extra] [concat $window $windowArgs] {*}$args
    post $folder $kind
}

namespace eval ::line_post_test {
    file mkdir $root

    # ------------------------------------------------------------------------
    # Clean lines
    # ------------------------------------------------------------------------

    test line_post-1.1 {full code, slowest stage first on the rising edge} -body {
        lassign [clean_case full_code {390 300 300 300 300 300 300 300} {260 260 260 260 260 260 260 240}] code output
        list $code [near $output {edge_errors 0 stage_delay_max_ps 390.0 stage_delay_min_ps 240.0
            stage_rise_mean_ps 311.25 stage_fall_mean_ps 257.5} 0.06] [value $output bias_drift_pct]
    } -result {0 ok 0.0800}

    test line_post-1.2 {full code, slowest stage last on the falling edge, bare vector names} -body {
        lassign [clean_case full_code {220 300 300 300 300 300 300 300} {350 350 350 350 350 350 350 410} {} {} -names plain] code output
        list $code [near $output {edge_errors 0 stage_delay_max_ps 410.0 stage_delay_min_ps 220.0
            stage_rise_mean_ps 290.0 stage_fall_mean_ps 357.5} 0.06]
    } -result {0 ok}

    test line_post-1.3 {lowest code at 25 MHz, smallest on the first rising stage, columns reordered} -body {
        set folder [folder]
        set edges [line 40e-9 6 [ps {3950 4100 4100 4100 4100 4100 4100 4100}] [ps {4200 4200 4200 4200 4200 4200 4200 4300}] \
            [dict create 0,1 300e-12 0,0 300e-12 5,1 300e-12 5,0 300e-12]]
        run_files $folder "" $edges {start 40e-9 stop 180e-9} -step 20 \
            -order {tap8 tap3 clk tap0 tap1 tap2 tap4 tap5 tap6 tap7}
        lassign [post $folder lowest_code] code output
        list $code [near $output {edge_errors 0 stage_delay_min_ps 3950.0 stage_delay_max_ps 4300.0} 0.06]
    } -result {0 ok}

    test line_post-1.4 {lowest code, smallest on the first falling stage, largest last on rising} -body {
        set folder [folder]
        set edges [line 40e-9 6 [ps {4100 4100 4100 4100 4100 4100 4100 4350}] [ps {4020 4200 4200 4200 4200 4200 4200 4200}]]
        run_files $folder "" $edges {start 40e-9 stop 180e-9} -step 20
        lassign [post $folder lowest_code] code output
        list $code [near $output {edge_errors 0 stage_delay_min_ps 4020.0 stage_delay_max_ps 4350.0} 0.06]
    } -result {0 ok}

    test line_post-1.5 {code 3 table and mean stage delay} -body {
        lassign [clean_case line_code3 {1100 1120 1080 1100 1090 1110 1100 1100} {1000 1000 990 1010 1000 1000 1000 1000}] code output
        list $code [near $output {edge_errors 0 stage_delay_mean_ps 1050.0} 0.06] \
            [regexp -line {^TAP8\s+8950\.0\s+8170\.0$} $output] \
            [regexp -line {^TAP0\s+150\.0\s+170\.0$} $output] \
            [regexp -line {^2\s+1120\.0\s+1000\.0$} $output] \
            [figure_names $output]
    } -result {0 ok 1 1 1 {edge_errors window_edge_errors bias_drift_pct stage_delay_mean_ps}}

    # ------------------------------------------------------------------------
    # Edge errors
    # ------------------------------------------------------------------------

    test line_post-2.1 {line dead at TAP0 counts nine errors per CLK edge} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        foreach tap {0 1 2 3 4 5 6 7 8} {
            dict set edges tap$tap {}
        }
        run_files $folder "" $edges
        lassign [post $folder full_code] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [regexp {Figures withheld} $output] \
            [figure_names $output]
    } -result {1 144 108 1 {edge_errors window_edge_errors bias_drift_pct}}

    test line_post-2.2 {pulse lost at TAP3 in the window counts at TAP3 to TAP8 and withholds the figures} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        run_files $folder "" [remove_pulse $edges 4 3]
        lassign [post $folder full_code] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [regexp {Figures withheld} $output] \
            [figure_names $output]
    } -result {1 12 12 1 {edge_errors window_edge_errors bias_drift_pct}}

    test line_post-2.3 {pulse lost at TAP3 before the window is counted and leaves the delays} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {390 300 300 300 300 300 300 300}] [ps {260 260 260 260 260 260 260 240}] [outside]]
        run_files $folder "" [remove_pulse $edges 0 3]
        lassign [post $folder full_code] code output
        list $code [near $output {edge_errors 12 window_edge_errors 0 stage_delay_max_ps 390.0 stage_delay_min_ps 240.0
            stage_rise_mean_ps 311.25 stage_fall_mean_ps 257.5} 0.06]
    } -result {0 ok}

    test line_post-2.7 {first high pulse of lowest code lost at TAP6 to TAP8 is counted} -body {
        set folder [folder]
        set edges [line 40e-9 6 [ps {3950 4100 4100 4100 4100 4100 4100 4100}] [ps {4200 4200 4200 4200 4200 4200 4200 4300}] \
            [dict create 0,1 300e-12 0,0 300e-12 5,1 300e-12 5,0 300e-12]]
        run_files $folder "" [remove_pulse $edges 0 6] {start 40e-9 stop 180e-9} -step 20
        lassign [post $folder lowest_code] code output
        list $code [near $output {edge_errors 6 window_edge_errors 0 stage_delay_min_ps 3950.0 stage_delay_max_ps 4300.0} 0.06]
    } -result {0 ok}

    test line_post-2.8 {pulse lost at TAP0 before the window leaves the delay figures to the window} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {260 260 260 260 260 260 260 420}] [outside]]
        run_files $folder "" [remove_pulse $edges 1 0]
        lassign [post $folder full_code] code output
        list $code [near $output {edge_errors 18 window_edge_errors 0 stage_delay_max_ps 420.0 stage_delay_min_ps 260.0
            stage_rise_mean_ps 300.0 stage_fall_mean_ps 280.0} 0.06]
    } -result {0 ok}

    test line_post-2.9 {low pulse lost at TAP8 across either end of the window charges its window edge alone, none after the end} -body {
        set results {}
        foreach cycle {0 1 7 8} {
            set folder [folder]
            set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
            run_files $folder "" [remove_low_pulse $edges $cycle 8]
            lassign [post $folder full_code] code output
            lappend results [list $code [value $output edge_errors] [value $output window_edge_errors]]
        }
        return $results
    } -result {{0 2 0} {1 2 1} {1 1 1} {0 0 0}}

    test line_post-2.10 {tap pulses before the first CLK edge reaches them are extra} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        set edges [add_pulse $edges 0 0.3e-9 100e-12 1]
        set edges [add_pulse $edges 8 2.0e-9 100e-12 1]
        run_files $folder "" $edges
        lassign [post $folder full_code] code output
        set usual [list $code [near $output {edge_errors 4 window_edge_errors 0 stage_delay_max_ps 300.0
            stage_delay_min_ps 300.0} 0.06]]

        # with the first CLK edge in the window they are window errors
        set folder [folder]
        run_files $folder "" $edges {start 0.5e-9}
        lassign [post $folder full_code] code output
        list {*}$usual $code [value $output edge_errors] [value $output window_edge_errors]
    } -result {0 ok 1 4 4}

    test line_post-2.11 {glitch at TAP5 carried on to TAP8 counts two extra edges at each tap} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        set fallAtTap5 [lindex [dict get $edges tap5] 9 0]
        foreach tap {5 6 7 8} {
            set edges [add_pulse $edges $tap [expr {$fallAtTap5 + 600e-12 + ($tap - 5) * 300e-12}] 100e-12 1]
        }
        run_files $folder "" $edges
        lassign [post $folder full_code] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [regexp {Figures withheld} $output]
    } -result {1 8 8 1}

    test line_post-2.12 {CLK edges after the window's end are not judged, so a record cut off before TAP8 reads clean} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        foreach tap {5 6 7 8} {
            dict set edges tap$tap [lrange [dict get $edges tap$tap] 0 end-2]
        }
        set lastAtTap4 [lindex [dict get $edges tap4] end 0]
        set edges [add_pulse $edges 4 [expr {$lastAtTap4 + 700e-12}] 100e-12 1]
        run_files $folder "" $edges
        lassign [post $folder full_code] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [regexp {stage_delay_max_ps} $output]
    } -result {0 0 0 1}

    test line_post-2.4 {glitch at TAP5 counts two extra edges} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        set fallAtTap5 [lindex [dict get $edges tap5] 9 0]
        run_files $folder "" [add_pulse $edges 5 [expr {$fallAtTap5 + 600e-12}] 100e-12 1]
        lassign [post $folder mismatch] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [figure_names $output]
    } -result {1 2 2 {edge_errors window_edge_errors bias_drift_pct}}

    test line_post-2.5 {taps of the wrong polarity lose every edge from there on, their first toggle is extra} -body {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]]
        foreach tap {6 7 8} {
            dict set edges tap$tap [lmap edge [dict get $edges tap$tap] {list [lindex $edge 0] [expr {1 - [lindex $edge 1]}]}]
        }
        # an inverted tap goes high ahead of the clock
        set first [lindex [dict get $edges clk] 0 0]
        foreach tap {6 7 8} {
            dict set edges tap$tap [linsert [dict get $edges tap$tap] 0 [list [expr {$first - 500e-12}] 1]]
        }
        run_files $folder "" $edges
        lassign [post $folder full_code] code output
        list $code [value $output edge_errors] [value $output window_edge_errors]
    } -result {1 51 36}

    test line_post-2.6 {errors add up over the runs of a sweep} -body {
        set folder [folder]
        set delays [ps {1000 1000 1000 1000 1000 1000 1000 1000}]
        foreach label {temp_m20 temp_0 temp_27 temp_60 temp_105} {
            set edges [line 4e-9 10 $delays $delays]
            if {$label eq "temp_0"} {
                set edges [remove_pulse $edges 5 7]
            }
            if {$label eq "temp_60"} {
                foreach tap {0 1 2 3 4 5 6 7 8} {
                    dict set edges tap$tap {}
                }
            }
            set temperature [dict get {temp_m20 -20 temp_0 0 temp_27 27 temp_60 60 temp_105 105} $label]
            run_files $folder $label $edges [list temp $temperature]
        }
        lassign [post $folder temperature_sweep_long] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [figure_names $output]
    } -result {1 148 112 {edge_errors window_edge_errors bias_drift_pct}}

    # ------------------------------------------------------------------------
    # Mismatch
    # ------------------------------------------------------------------------

    test line_post-3.1 {stage sigma, rising edge worse} -body {
        lassign [clean_case mismatch {1000 1020 980 1010 990 1030 970 1000} {1100 1111 1089 1122 1078 1100 1100 1100}] code output
        list $code [near $output {stage_sigma_pct 2.000 stage_sigma_rise_pct 2.000 stage_sigma_fall_pct 1.19523} 0.0015]
    } -result {0 ok}

    test line_post-3.2 {stage sigma, falling edge worse} -body {
        lassign [clean_case mismatch {1000 1011 989 1022 978 1000 1000 1000} {1100 1120 1080 1110 1090 1130 1070 1100}] code output
        list $code [near $output {stage_sigma_pct 1.81818 stage_sigma_rise_pct 1.31475 stage_sigma_fall_pct 1.81818} 0.0015]
    } -result {0 ok}

    test line_post-3.3 {equal stages give zero sigma} -body {
        lassign [clean_case mismatch {1000 1000 1000 1000 1000 1000 1000 1000} {900 900 900 900 900 900 900 900}] code output
        list $code [near $output {stage_sigma_pct 0.0} 0.0015]
    } -result {0 ok}

    # ------------------------------------------------------------------------
    # Supply and temperature sweeps
    # ------------------------------------------------------------------------

    proc sweep {kind labels vdds rise fall {windows {}} {lost {}}} {
        set folder [folder]
        foreach label $labels vdd $vdds riseDelay $rise fallDelay $fall {
            # unequal stages with the same mean
            set riseStages [list [expr {$riseDelay + 40}] {*}[lrepeat 6 $riseDelay] [expr {$riseDelay - 40}]]
            set fallStages [list [expr {$fallDelay - 30}] {*}[lrepeat 6 $fallDelay] [expr {$fallDelay + 30}]]
            lassign [timing $kind] period windowArgs
            lappend windowArgs vdd $vdd
            if {[string match temperature_sweep* $kind]} {
                lappend windowArgs temp [dict get {temp_m20 -20 temp_0 0 temp_27 27 temp_60 60 temp_105 105} $label]
            }
            if {[dict exists $windows $label]} {
                lappend windowArgs {*}[dict get $windows $label]
            }
            set edges [line $period 10 [ps $riseStages] [ps $fallStages] [outside]]
            if {[dict exists $lost $label]} {
                set edges [remove_pulse $edges {*}[dict get $lost $label]]
            }
            run_files $folder $label $edges $windowArgs
        }
        post $folder $kind
    }

    set supplyLabels {vdd_1p08 vdd_1p20 vdd_1p32}
    set temperatureLabels {temp_m20 temp_0 temp_27 temp_60 temp_105}
    set shortLabels {temp_m20 temp_27 temp_105}

    test line_post-4.1 {supply sweep, rising edge worse, nominal neither largest nor smallest} -body {
        lassign [sweep supply_sweep $supplyLabels {1.08 1.20 1.32} {1020 1000 1010} {1100 1105 1108}] code output
        list $code [near $output {edge_errors 0 delay_change_pct 2.000 delay_change_rise_pct 2.000
            delay_change_fall_pct 0.723982} 0.0015] [regexp -line {^vdd_1p08\s+1\.080\s+1020\.0\s+1100\.0$} $output]
    } -result {0 ok 1}

    test line_post-4.2 {supply sweep, falling edge worse} -body {
        lassign [sweep supply_sweep $supplyLabels {1.08 1.20 1.32} {1000 1005 1008} {1150 1100 1120}] code output
        list $code [near $output {delay_change_pct 4.54545 delay_change_rise_pct 0.79602 delay_change_fall_pct 4.54545} 0.0015]
    } -result {0 ok}

    test line_post-4.3 {temperature sweep, rising edge worse at -20 C below the 27 C value} -body {
        lassign [sweep temperature_sweep_long $temperatureLabels {1.2 1.2 1.2 1.2 1.2} \
            {960 990 1000 1010 1020} {1100 1100 1100 1111 1122}] code output
        list $code [near $output {edge_errors 0 drift_pct 4.000 drift_rise_pct 4.000 drift_fall_pct 2.000} 0.0015]
    } -result {0 ok}

    test line_post-4.4 {temperature sweep, falling edge worse at 105 C} -body {
        lassign [sweep temperature_sweep_long $temperatureLabels {1.2 1.2 1.2 1.2 1.2} \
            {1000 1002 1000 1005 1010} {1089 1100 1100 1111 1155}] code output
        list $code [near $output {drift_pct 5.000 drift_rise_pct 1.000 drift_fall_pct 5.000} 0.0015]
    } -result {0 ok}

    test line_post-4.5 {temperature sweep whose runs give identical delays fails} -body {
        lassign [sweep temperature_sweep_long $temperatureLabels {1.2 1.2 1.2 1.2 1.2} \
            {1199.7 1199.7 1199.7 1199.7 1199.7} {985 985 985 985 985}] code output
        list $code [regexp {temp_m20 and temp_0 give identical delays} $output] [figure_names $output]
    } -result {1 1 {edge_errors window_edge_errors bias_drift_pct}}

    test line_post-4.6 {two equal runs among five fail, rising and falling equal alone do not} -body {
        lassign [sweep temperature_sweep_long $temperatureLabels {1.2 1.2 1.2 1.2 1.2} \
            {960 1000 1000 1010 1020} {1100 1110 1100 1100 1122}] code output
        set unequal [list $code [value $output drift_pct]]
        lassign [sweep temperature_sweep_long $temperatureLabels {1.2 1.2 1.2 1.2 1.2} \
            {960 990 1000 1010 990} {1100 1090 1100 1111 1090}] code output
        list {*}$unequal $code [regexp {temp_0 and temp_105 give identical delays} $output]
    } -result {0 4.000 1 1}

    test line_post-4.7 {temperature sweep run at the deck's temperature fails} -body {
        lassign [sweep temperature_sweep_long $temperatureLabels {1.2 1.2 1.2 1.2 1.2} \
            {960 990 1000 1010 1020} {1100 1100 1100 1111 1122} \
            {temp_m20 {temp 27} temp_0 {temp 27} temp_60 {temp 27} temp_105 {temp 27}}] code output
        list $code [regexp {run temp_m20 ran at temp = 27, not -20} $output]
    } -result {1 1}

    test line_post-4.8 {temperature window without its temperature fails} -body {
        set folder [folder]
        set delays [ps {1000 1000 1000 1000 1000 1000 1000 1000}]
        foreach label $temperatureLabels {
            run_files $folder $label [line 10e-9 10 $delays $delays] {start 20.5e-9 stop 78e-9}
        }
        lassign [post $folder temperature_sweep_long] code output
        list $code [regexp {window_temp_m20.txt has no temp} $output]
    } -result {1 1}

    test line_post-4.10 {three-point temperature sweep, falling edge worse at -20 C} -body {
        lassign [sweep temperature_sweep $shortLabels {1.2 1.2 1.2} {1010 1000 990} {1133 1100 1111}] code output
        list $code [near $output {edge_errors 0 drift_pct 3.000 drift_rise_pct 1.000 drift_fall_pct 3.000} 0.0015]
    } -result {0 ok}

    test line_post-4.11 {three-point temperature sweep, rising edge worse at 105 C} -body {
        lassign [sweep temperature_sweep $shortLabels {1.2 1.2 1.2} {995 1000 1030} {1111 1100 1089}] code output
        list $code [near $output {drift_pct 3.000 drift_rise_pct 3.000 drift_fall_pct 1.000} 0.0015]
    } -result {0 ok}

    test line_post-4.12 {three-point temperature sweep with identical runs fails} -body {
        lassign [sweep temperature_sweep $shortLabels {1.2 1.2 1.2} {1000 1000 1010} {1100 1100 1111}] code output
        list $code [regexp {temp_m20 and temp_27 give identical delays} $output] [figure_names $output]
    } -result {1 1 {edge_errors window_edge_errors bias_drift_pct}}

    test line_post-4.13 {three-point temperature sweep missing its 105 C run fails} -body {
        set folder [folder]
        set delays [ps {1000 1000 1000 1000 1000 1000 1000 1000}]
        foreach label {temp_m20 temp_27} temperature {-20 27} {
            run_files $folder $label [line 10e-9 10 $delays $delays] [list start 20.5e-9 stop 78e-9 vdd 1.2 temp $temperature]
        }
        lassign [post $folder temperature_sweep] code output
        list $code [regexp {temp_105} $output]
    } -result {1 1}

    test line_post-4.14 {errors before the window add up over the runs of a sweep and leave its figures} -body {
        lassign [sweep supply_sweep $supplyLabels {1.08 1.20 1.32} {1020 1000 1010} {1100 1105 1108} {} \
            {vdd_1p08 {0 6} vdd_1p32 {1 8}}] code output
        list $code [near $output {edge_errors 8 window_edge_errors 0 delay_change_pct 2.000 delay_change_rise_pct 2.000
            delay_change_fall_pct 0.723982} 0.0015]
    } -result {0 ok}

    test line_post-4.15 {window error in one run of a sweep withholds its figures} -body {
        lassign [sweep supply_sweep $supplyLabels {1.08 1.20 1.32} {1020 1000 1010} {1100 1105 1108} {} \
            {vdd_1p08 {0 6} vdd_1p32 {4 8}}] code output
        list $code [value $output edge_errors] [value $output window_edge_errors] [figure_names $output]
    } -result {1 8 2 {edge_errors window_edge_errors bias_drift_pct}}

    test line_post-4.9 {supply sweep run at the wrong supply and with identical runs fails} -body {
        lassign [sweep supply_sweep $supplyLabels {1.20 1.20 1.32} {1020 1000 1010} {1100 1105 1108}] code output
        set wrongSupply [list $code [regexp {run vdd_1p08 ran at vdd = 1.20, not 1.08} $output]]
        lassign [sweep supply_sweep $supplyLabels {1.08 1.20 1.32} {1000 1000 1010} {1100 1100 1108}] code output
        list {*}$wrongSupply $code [regexp {vdd_1p08 and vdd_1p20 give identical delays} $output]
    } -result {1 1 1 1}

    proc step_case {usual tight} {
        set folder [folder]
        foreach label {step_100p step_50p} delays [list $usual $tight] {
            lassign $delays rise fall
            lassign [timing step_control] period windowArgs
            run_files $folder $label [line $period 10 [ps $rise] [ps $fall] [outside]] $windowArgs
        }
        post $folder step_control
    }

    test line_post-4.10 {step control, one rising stage 0.2 % apart} -body {
        lassign [step_case {{1002 1000 1000 1000 1000 1000 1000 1000} {900 900 900 900 900 900 900 900}} \
            {{1000 1000 1000 1000 1000 1000 1000 1000} {900 900 900 900 900 900 900 900.9}}] code output
        list $code [near $output {control_error_pct 0.2 control_error_rise_pct 0.2 control_error_fall_pct 0.1} 0.0015]
    } -result {0 ok}

    test line_post-4.11 {step control, falling stage worse and the usual run shorter} -body {
        lassign [step_case {{1000 1000 1000 1000 1000 1000 1000 1000} {900 900 900 891 900 900 900 900}} \
            {{1000 1000 1000 1000 1000 1000 1000 1001} {900 900 900 900 900 900 900 900}}] code output
        list $code [near $output {control_error_pct 1.0 control_error_rise_pct 0.0999 control_error_fall_pct 1.0} 0.0015]
    } -result {0 ok}

    test line_post-4.12 {step control without its tight run fails} -body {
        set folder [folder]
        lassign [timing step_control] period windowArgs
        set delays [ps {1000 1000 1000 1000 1000 1000 1000 1000}]
        run_files $folder step_100p [line $period 10 $delays $delays [outside]] $windowArgs
        lassign [post $folder step_control] code output
        list $code [regexp {window_step_50p.txt is missing} $output]
    } -result {1 1}

    # ------------------------------------------------------------------------
    # Supply noise
    # ------------------------------------------------------------------------

    proc noise_case {rise fall} {
        set extra [outside 10 {2 7} 300e-12]
        foreach cycle {2 3 4 5 6 7} riseExtra $rise fallExtra $fall {
            dict set extra $cycle,1 [expr {$riseExtra * 1e-12}]
            dict set extra $cycle,0 [expr {$fallExtra * 1e-12}]
        }
        clean_case supply_noise {1100 1100 1100 1100 1100 1100 1100 1100} {1000 1000 1000 1000 1000 1000 1000 1000} $extra
    }

    test line_post-5.1 {supply noise, rising edge worse} -body {
        lassign [noise_case {0 30 -20 10 0 0} {0 0 5 0 -5 0}] code output
        list $code [near $output {delay_pp_pct 0.558451 delay_pp_rise_pct 0.558451 delay_pp_fall_pct 0.122399} 0.0015] \
            [near $output {line_delay_rise_ps 8953.3 line_delay_fall_ps 8170.0} 0.06]
    } -result {0 ok ok}

    test line_post-5.2 {supply noise, falling edge worse} -body {
        lassign [noise_case {0 5 0 -5 0 0} {0 40 0 0 -20 0}] code output
        list $code [near $output {delay_pp_pct 0.734095 delay_pp_rise_pct 0.111732 delay_pp_fall_pct 0.734095} 0.0015]
    } -result {0 ok}

    # ------------------------------------------------------------------------
    # Bias drift
    # ------------------------------------------------------------------------

    test line_post-6.1 {VBP drift above 0.1 % withholds the figures} -body {
        lassign [clean_case full_code {300 300 300 300 300 300 300 300} {300 300 300 300 300 300 300 300} {} {vbp_drift_pct -0.15}] code output
        list $code [figure_names $output] [value $output bias_drift_pct] [regexp {Figures withheld} $output]
    } -result {1 {edge_errors window_edge_errors bias_drift_pct} 0.1500 1}

    test line_post-6.2 {VBN drift above 0.1 % in one run of a sweep withholds the figures} -body {
        lassign [sweep supply_sweep $supplyLabels {1.08 1.20 1.32} {1000 1000 1000} {1000 1000 1000} \
            {vdd_1p32 {vbn_drift_pct 0.12}}] code output
        list $code [figure_names $output] [value $output bias_drift_pct]
    } -result {1 {edge_errors window_edge_errors bias_drift_pct} 0.1200}

    # ------------------------------------------------------------------------
    # Inputs that must fail
    # ------------------------------------------------------------------------

    proc broken {kind setup} {
        set folder [folder]
        set edges [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {320 320 320 320 320 320 320 320}]]
        apply [list {folder edges} $setup [namespace current]] $folder $edges
        lassign [post $folder $kind] code output
        list [expr {$code ne "0" && $code ne "crash"}] [regexp {error: } $output] [figure_names $output]
    }

    test line_post-7.1 {missing tap file} -body {
        broken full_code {
            write_window [file join $folder window.txt] [window]
        }
    } -result {1 1 {}}

    test line_post-7.2 {missing window file} -body {
        broken full_code {
            write_taps [file join $folder taps.txt] 1.2 $edges
        }
    } -result {1 1 {}}

    test line_post-7.3 {missing run of a sweep} -body {
        broken temperature_sweep {
            foreach label {temp_m20 temp_0 temp_27 temp_105} {
                run_files $folder $label $edges
            }
        }
    } -result {1 1 {}}

    test line_post-7.4 {missing window key} -body {
        broken full_code {
            write_taps [file join $folder taps.txt] 1.2 $edges
            write_window [file join $folder window.txt] [dict remove [window] vbp_drift_pct]
        }
    } -result {1 1 {}}

    test line_post-7.5 {garbled window value} -body {
        broken full_code {
            run_files $folder "" $edges {stop 31.5e-9s}
        }
    } -result {1 1 {}}

    test line_post-7.17 {window with a count start fails as an unknown key} -body {
        set folder [folder]
        set edges [line 40e-9 6 [ps {4100 4100 4100 4100 4100 4100 4100 4100}] [ps {4200 4200 4200 4200 4200 4200 4200 4200}]]
        write_taps [file join $folder taps.txt] 1.2 $edges -step 20
        write_window [file join $folder window.txt] {vdd 1.2 count_start 0.5e-9 start 40e-9 stop 180e-9
            vbn_drift_pct 0.02 vbp_drift_pct -0.08}
        lassign [post $folder lowest_code] code output
        list $code [regexp {error: \S+window.txt line 2 has the unknown key count_start} $output] [figure_names $output]
    } -result {1 1 {}}

    test line_post-7.18 {clock without an edge in the record} -body {
        broken full_code {
            dict set edges clk {}
            run_files $folder "" $edges
        }
    } -result {1 1 {}}

    test line_post-7.6 {garbled tap row} -body {
        broken full_code {
            run_files $folder "" $edges {} -garble {200 " TIME  1.2e-9x 0 0 0 0 0 0 0 0 0"}
        }
    } -result {1 1 {}}

    test line_post-7.7 {short tap row} -body {
        broken full_code {
            run_files $folder "" $edges {} -garble {300 " TIME  0 0 0 0 0 0 0 0 0"}
        }
    } -result {1 1 {}}

    test line_post-7.8 {long tap row} -body {
        broken full_code {
            run_files $folder "" $edges {} -garble {300 " TIME  0 0 0 0 0 0 0 0 0 0 0"}
        }
    } -result {1 1 {}}

    test line_post-7.9 {non-numeric simulator value} -body {
        broken full_code {
            run_files $folder "" $edges {} -garble {300 " TIME  nan 0 0 0 0 0 0 0 0 0"}
        }
    } -result {1 1 {}}

    test line_post-7.10 {missing column} -body {
        broken full_code {
            run_files $folder "" $edges {} -drop tap8
        }
    } -result {1 1 {}}

    test line_post-7.11 {unknown extra column} -body {
        broken full_code {
            run_files $folder "" $edges {} -add vbn
        }
    } -result {1 1 {}}

    test line_post-7.12 {time column written twice, as without wr_singlescale} -body {
        broken full_code {
            run_files $folder "" $edges {} -add time
        }
    } -result {1 1 {}}

    test line_post-7.13 {no CLK edge in the window} -body {
        broken full_code {
            run_files $folder "" $edges {start 9.5e-9 stop 10.5e-9}
        }
    } -result {1 1 {}}

    test line_post-7.14 {tap file with a header alone} -body {
        broken full_code {
            write_window [file join $folder window.txt] [window]
            set handle [open [file join $folder taps.txt] w]
            puts $handle " time v(clk) v(tap0) v(tap1) v(tap2) v(tap3) v(tap4) v(tap5) v(tap6) v(tap7) v(tap8)"
            close $handle
        }
    } -result {1 1 {}}

    test line_post-7.15 {no falling edge in the window for the delay figures} -body {
        set folder [folder]
        run_files $folder "" [line 4e-9 10 [ps {300 300 300 300 300 300 300 300}] [ps {300 300 300 300 300 300 300 300}]] \
            {start 8.5e-9 stop 9.5e-9}
        lassign [post $folder full_code] code output
        list $code [value $output edge_errors] [regexp {error: no falling edge} $output] [regexp {stage_delay} $output]
    } -result {1 0 1 0}

    test line_post-7.16 {unknown bench and missing bench name} -body {
        set folder [folder]
        list [lindex [post $folder nokind] 0] [lindex [post $folder] 0]
    } -result {1 1}

    file delete -force $root
}

namespace delete ::line_post_test
cleanupTests
