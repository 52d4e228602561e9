#!/usr/bin/env tclsh
# ============================================================================
# line_post.tcl -- edge and delay figures of the whole line
# ============================================================================

set kinds {full_code lowest_code line_code3 mismatch supply_sweep temperature_sweep temperature_sweep_long
    supply_noise step_control}

# run label, the window key that holds its condition, and the set value
set sweeps {
    supply_sweep      {vdd_1p08 {vdd 1.08} vdd_1p20 {vdd 1.20} vdd_1p32 {vdd 1.32}}
    temperature_sweep {temp_m20 {temp -20} temp_27 {temp 27} temp_105 {temp 105}}
    temperature_sweep_long {temp_m20 {temp -20} temp_0 {temp 0} temp_27 {temp 27} temp_60 {temp 60} temp_105 {temp 105}}
    step_control      {step_100p {} step_50p {}}
}

# how far a run's own reading may lie from its set value
set conditionTolerance {vdd 0.005 temp 0.05}

set signals    {clk tap0 tap1 tap2 tap3 tap4 tap5 tap6 tap7 tap8}
set windowKeys {vdd start stop vbn_drift_pct vbp_drift_pct}
set optionalKeys {temp}
set driftLimit 0.1

# ----------------------------------------------------------------------------
# Messages and printing
# ----------------------------------------------------------------------------

source [file join [file dirname [file normalize [info script]]] post_figures.tcl]

proc withhold {reason} {
    puts "Figures withheld: $reason."
    exit 1
}

proc figure_ps {name seconds} {
    figure $name [expr {$seconds * 1e12}] %.1f
}

proc figure_pct {name value} {
    figure $name $value %.3f
}

# ----------------------------------------------------------------------------
# Statistics
# ----------------------------------------------------------------------------

proc mean {values} {
    if {[llength $values] == 0} {
        fail "a mean was asked of no data"
    }
    expr {[tcl::mathop::+ {*}$values] / double([llength $values])}
}

proc sample_sigma {values} {
    set count [llength $values]
    if {$count < 2} {
        fail "a standard deviation was asked of $count values"
    }
    set average [mean $values]
    set sum 0.0
    foreach value $values {
        set sum [expr {$sum + ($value - $average) ** 2}]
    }
    expr {sqrt($sum / ($count - 1))}
}

proc spread {values} {
    expr {[tcl::mathfunc::max {*}$values] - [tcl::mathfunc::min {*}$values]}
}

# ----------------------------------------------------------------------------
# Window file
# ----------------------------------------------------------------------------

# Edges are counted from the first CLK edge of the record to stop, delays
# over start to stop.
proc read_window {path} {
    global windowKeys optionalKeys
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    set lines [split [read $handle] \n]
    close $handle

    set window [dict create]
    set number 0
    foreach line $lines {
        incr number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S+)\s*$} $line -> key value]} {
            fail "$path line $number is not 'key value': $line"
        }
        if {$key ni $windowKeys && $key ni $optionalKeys} {
            fail "$path line $number has the unknown key $key"
        }
        if {[dict exists $window $key]} {
            fail "$path gives $key twice"
        }
        if {![finite $value]} {
            fail "$path line $number has no number for $key: $value"
        }
        dict set window $key $value
    }

    foreach key $windowKeys {
        if {![dict exists $window $key]} {
            fail "$path has no $key"
        }
    }
    if {[dict get $window vdd] <= 0} {
        fail "$path gives vdd [dict get $window vdd]"
    }
    if {[dict get $window stop] <= [dict get $window start]} {
        fail "$path has a window that ends before it starts"
    }
    return $window
}

# ----------------------------------------------------------------------------
# Tap record and its crossings
# ----------------------------------------------------------------------------

# Column names are taken as wrdata writes them, v(tap0) or tap0, in any order.
proc column_order {path header} {
    global signals
    set order {}
    set seen {}
    foreach name $header {
        set plain [string tolower $name]
        regexp {^v\((.*)\)$} $plain -> plain
        if {$plain ne "time" && $plain ni $signals} {
            fail "$path has the unknown column $name"
        }
        if {$plain in $seen} {
            fail "$path has the column $name twice"
        }
        lappend seen $plain
    }
    foreach name [list time {*}$signals] {
        if {$name ni $seen} {
            fail "$path has no column $name"
        }
        lappend order [lsearch -exact $seen $name]
    }
    return $order
}

# Returns one edge list per signal, clk first, each edge a {time polarity}
# pair with polarity 1 for rising, and the end time of the record.
proc read_edges {path vdd} {
    global signals
    if {![file isfile $path]} {
        fail "$path is missing"
    }
    set handle [open $path]
    gets $handle line
    set header [regexp -all -inline {\S+} $line]
    set order [column_order $path $header]
    set width [llength $header]
    set threshold [expr {$vdd / 2.0}]
    set count [llength $signals]
    for {set index 0} {$index < $count} {incr index} {
        set found($index) {}
    }

    # Records run to several hundred thousand rows, so they are read line by line.
    set rows 0
    set number 1
    while {[gets $handle line] >= 0} {
        incr number
        set fields [regexp -all -inline {\S+} $line]
        if {[llength $fields] == 0} {
            continue
        }
        if {[llength $fields] != $width} {
            fail "$path line $number has [llength $fields] fields, not $width"
        }
        foreach field $fields {
            if {![finite $field]} {
                fail "$path line $number has a field that is not a number: $field"
            }
        }
        set values {}
        foreach column $order {
            lappend values [lindex $fields $column]
        }
        set values [lassign $values time]

        if {$rows > 0} {
            if {$time < $lastTime} {
                fail "$path line $number goes back in time"
            }
            for {set index 0} {$index < $count} {incr index} {
                set value [lindex $values $index]
                set last [lindex $lastValues $index]
                set high [expr {$value >= $threshold}]
                if {$high != ($last >= $threshold)} {
                    set crossing [expr {$lastTime + ($threshold - $last) * ($time - $lastTime) / ($value - $last)}]
                    lappend found($index) [list $crossing $high]
                }
            }
        }
        set lastTime $time
        set lastValues $values
        incr rows
    }

    close $handle

    if {$rows < 2} {
        fail "$path holds $rows rows"
    }
    set edges {}
    for {set index 0} {$index < $count} {incr index} {
        lappend edges $found($index)
    }
    return [list $edges $lastTime]
}

# ----------------------------------------------------------------------------
# Edge matching
# ----------------------------------------------------------------------------

# Every CLK edge of the record, from the first one, is followed down the
# line. At every tap the edges of that tap between the previous tap's edge of
# the chain and that tap's next edge form the chain's span: the first must
# have the same polarity to match, and every further one is an extra.
# A lost edge stays lost at later taps. A first edge of the wrong polarity
# counts as lost but carries the span on, so the edges it drives further down
# are not counted again.
# A tap edge that comes after the previous tap's next edge counts as lost, so
# a stage slower than the pulse at its input (not only the half period) reads
# as edge errors.
# A tap edge in no span is an extra, such as a tap that toggles before the
# clock has moved or a glitch carried on from the tap before. It is charged to
# the CLK edge of the span before it, or to the first CLK edge.
# Returns the errors charged to each CLK edge and, for each CLK edge, its
# {polarity t_clk t_tap0 .. t_tap8} chain, empty unless every tap matched.
proc match_edges {edges recordEnd label} {
    set clock [lindex $edges 0]
    set expected [llength $clock]
    if {$expected == 0} {
        fail "CLK has no edge in the record of $label"
    }

    set links {}
    set intact {}
    set chains {}
    set charged [dict create]
    for {set chain 0} {$chain < $expected} {incr chain} {
        lappend links $chain
        lappend intact 1
        lappend chains [lreverse [lindex $clock $chain]]
        dict set charged $chain 0
    }

    for {set tap 1} {$tap < [llength $edges]} {incr tap} {
        set before [lindex $edges [expr {$tap - 1}]]
        set after [lindex $edges $tap]
        set afterCount [llength $after]
        set pointer 0
        set owner 0
        set nextLinks {}

        for {set chain 0} {$chain < $expected} {incr chain} {
            set link [lindex $links $chain]
            if {$link < 0} {
                lappend nextLinks -1
                dict incr charged $chain
                continue
            }
            set time [lindex $before $link 0]
            if {$link + 1 < [llength $before]} {
                set end [lindex $before [expr {$link + 1}] 0]
            } else {
                set end $recordEnd
            }

            # edges ahead of the span
            set first $pointer
            while {$pointer < $afterCount && [lindex $after $pointer 0] <= $time} {
                incr pointer
            }
            dict incr charged $owner [expr {$pointer - $first}]

            # edges in the span
            set first $pointer
            while {$pointer < $afterCount && [lindex $after $pointer 0] <= $end} {
                incr pointer
            }
            set found [expr {$pointer - $first}]
            if {$found == 0} {
                lappend nextLinks -1
                lset intact $chain 0
                dict incr charged $chain
            } else {
                lappend nextLinks $first
                if {[lindex $intact $chain] && [lindex $after $first 1] == [lindex $clock $chain 1]} {
                    lset chains $chain [list {*}[lindex $chains $chain] [lindex $after $first 0]]
                } else {
                    lset intact $chain 0
                    dict incr charged $chain
                }
                dict incr charged $chain [expr {$found - 1}]
            }
            set owner $chain
        }

        # edges after the last span
        dict incr charged $owner [expr {$afterCount - $pointer}]
        set links $nextLinks
    }

    set complete {}
    foreach chain $chains flag $intact {
        lappend complete [expr {$flag ? $chain : {}}]
    }
    return [list [dict values $charged] $complete]
}

# ----------------------------------------------------------------------------
# Runs
# ----------------------------------------------------------------------------

proc read_run {folder label {condition {}}} {
    global conditionTolerance
    if {$label eq ""} {
        set windowPath [file join $folder window.txt]
        set tapsPath [file join $folder taps.txt]
        set label run
    } else {
        set windowPath [file join $folder window_$label.txt]
        set tapsPath [file join $folder taps_$label.txt]
    }
    set window [read_window $windowPath]

    # The simulator's own reading of the swept value must be the set one.
    set setting {}
    if {[llength $condition] == 2} {
        lassign $condition key wanted
        if {![dict exists $window $key]} {
            fail "$windowPath has no $key, so the run's condition is unknown"
        }
        set setting [dict get $window $key]
        if {abs($setting - $wanted) > [dict get $conditionTolerance $key]} {
            fail "run $label ran at $key = $setting, not $wanted"
        }
    }
    lassign [read_edges $tapsPath [dict get $window vdd]] edges recordEnd
    lassign [match_edges $edges $recordEnd $label] charged complete

    # errors of the record and of the delay window
    # CLK edges after the window's end are left out: the record may end
    # before they reach TAP8.
    set errors 0
    set windowErrors 0
    set windowEdges 0
    set chains {}
    foreach edge [lindex $edges 0] count $charged chain $complete {
        set time [lindex $edge 0]
        if {$time > [dict get $window stop]} {
            continue
        }
        incr errors $count
        if {$time >= [dict get $window start]} {
            incr windowErrors $count
            incr windowEdges
            if {[llength $chain] > 0} {
                lappend chains $chain
            }
        }
    }
    if {$windowEdges == 0} {
        fail "no CLK edge lies in the window of $label"
    }

    set drift [expr {max(abs([dict get $window vbn_drift_pct]), abs([dict get $window vbp_drift_pct]))}]
    dict create label $label errors $errors windowErrors $windowErrors drift $drift chains $chains setting $setting
}

proc edge_name {polarity} {
    expr {$polarity ? "rising" : "falling"}
}

proc chains_of {run polarity} {
    set selected {}
    foreach chain [dict get $run chains] {
        if {[lindex $chain 0] == $polarity} {
            lappend selected [lrange $chain 1 end]
        }
    }
    if {[llength $selected] == 0} {
        fail "no [edge_name $polarity] edge lies in the window of [dict get $run label]"
    }
    return $selected
}

# mean interval of each chain column from the column before it or from the
# CLK edge; column 1 is TAP0
proc column_means {run polarity first from_clock} {
    set chains [chains_of $run $polarity]
    set means {}
    for {set column $first} {$column <= 9} {incr column} {
        set delays {}
        foreach chain $chains {
            set origin [lindex $chain [expr {$from_clock ? 0 : $column - 1}]]
            lappend delays [expr {[lindex $chain $column] - $origin}]
        }
        lappend means [mean $delays]
    }
    return $means
}

# stage delays, TAP0 -> TAP1 first
proc stage_means {run polarity} {
    column_means $run $polarity 2 0
}

# TAP0 .. TAP8 from the CLK edge
proc tap_latencies {run polarity} {
    column_means $run $polarity 1 1
}

proc mean_stage_delay {run polarity} {
    set delays {}
    foreach chain [chains_of $run $polarity] {
        lappend delays [expr {([lindex $chain 9] - [lindex $chain 1]) / 8.0}]
    }
    mean $delays
}

proc line_delays {run polarity} {
    set delays {}
    foreach chain [chains_of $run $polarity] {
        lappend delays [expr {[lindex $chain 9] - [lindex $chain 0]}]
    }
    return $delays
}

proc print_run_table {runs} {
    puts [format "%-12s %10s %10s %10s" run setting rise_ps fall_ps]
    foreach run $runs {
        puts [format "%-12s %10.3f %10.1f %10.1f" [dict get $run label] [dict get $run setting] \
            [expr {[mean_stage_delay $run 1] * 1e12}] [expr {[mean_stage_delay $run 0] * 1e12}]]
    }
}

# Two runs of a sweep with the same delays on both edges did not change
# their condition, whatever their labels say.
proc distinct_runs {runs} {
    set count [llength $runs]
    for {set first 0} {$first < $count} {incr first} {
        for {set second [expr {$first + 1}]} {$second < $count} {incr second} {
            set same 1
            foreach polarity {1 0} {
                set one [mean_stage_delay [lindex $runs $first] $polarity]
                set other [mean_stage_delay [lindex $runs $second] $polarity]
                if {abs($one - $other) > 1e-15} {
                    set same 0
                }
            }
            if {$same} {
                fail "runs [dict get [lindex $runs $first] label] and [dict get [lindex $runs $second] label] give identical delays, so the sweep did not change its condition"
            }
        }
    }
}

# ----------------------------------------------------------------------------
# Figures of each bench
# ----------------------------------------------------------------------------

proc report_full_code {runs} {
    set run [lindex $runs 0]
    set rise [stage_means $run 1]
    set fall [stage_means $run 0]
    figure_ps stage_delay_max_ps [tcl::mathfunc::max {*}$rise {*}$fall]
    figure_ps stage_delay_min_ps [tcl::mathfunc::min {*}$rise {*}$fall]
    figure_ps stage_rise_mean_ps [mean $rise]
    figure_ps stage_fall_mean_ps [mean $fall]
}

proc report_lowest_code {runs} {
    report_full_code $runs
}

proc report_line_code3 {runs} {
    set run [lindex $runs 0]
    set riseTaps [tap_latencies $run 1]
    set fallTaps [tap_latencies $run 0]
    set rise [stage_means $run 1]
    set fall [stage_means $run 0]

    puts "Tap latency from CLK (ps)"
    puts [format "%-8s %10s %10s" tap rise fall]
    for {set tap 0} {$tap < 9} {incr tap} {
        puts [format "%-8s %10.1f %10.1f" TAP$tap \
            [expr {[lindex $riseTaps $tap] * 1e12}] [expr {[lindex $fallTaps $tap] * 1e12}]]
    }
    puts ""
    puts "Stage delay (ps)"
    puts [format "%-8s %10s %10s" stage rise fall]
    for {set stage 0} {$stage < 8} {incr stage} {
        puts [format "%-8s %10.1f %10.1f" [expr {$stage + 1}] \
            [expr {[lindex $rise $stage] * 1e12}] [expr {[lindex $fall $stage] * 1e12}]]
    }
    puts ""
    figure_ps stage_delay_mean_ps [mean [concat $rise $fall]]
}

proc report_mismatch {runs} {
    set run [lindex $runs 0]
    set rise [stage_means $run 1]
    set fall [stage_means $run 0]
    set riseSigma [expr {100.0 * [sample_sigma $rise] / [mean $rise]}]
    set fallSigma [expr {100.0 * [sample_sigma $fall] / [mean $fall]}]
    figure_pct stage_sigma_pct [expr {max($riseSigma, $fallSigma)}]
    figure_pct stage_sigma_rise_pct $riseSigma
    figure_pct stage_sigma_fall_pct $fallSigma
}

proc report_supply_sweep {runs} {
    print_run_table $runs
    distinct_runs $runs
    foreach polarity {1 0} name {rise fall} {
        set delays {}
        foreach run $runs {
            lappend delays [mean_stage_delay $run $polarity]
            if {[dict get $run label] eq "vdd_1p20"} {
                set nominal [lindex $delays end]
            }
        }
        set change($name) [expr {100.0 * [spread $delays] / $nominal}]
    }
    figure_pct delay_change_pct [expr {max($change(rise), $change(fall))}]
    figure_pct delay_change_rise_pct $change(rise)
    figure_pct delay_change_fall_pct $change(fall)
}

proc report_temperature_sweep {runs} {
    print_run_table $runs
    distinct_runs $runs
    foreach polarity {1 0} name {rise fall} {
        foreach run $runs {
            if {[dict get $run label] eq "temp_27"} {
                set nominal [mean_stage_delay $run $polarity]
            }
        }
        set worst 0.0
        foreach run $runs {
            set deviation [expr {100.0 * abs([mean_stage_delay $run $polarity] - $nominal) / $nominal}]
            set worst [expr {max($worst, $deviation)}]
        }
        set drift($name) $worst
    }
    figure_pct drift_pct [expr {max($drift(rise), $drift(fall))}]
    figure_pct drift_rise_pct $drift(rise)
    figure_pct drift_fall_pct $drift(fall)
}

# The long sweep adds 0 and 60 C and is judged the same way.
proc report_temperature_sweep_long {runs} {
    report_temperature_sweep $runs
}

proc report_supply_noise {runs} {
    set run [lindex $runs 0]
    foreach polarity {1 0} name {rise fall} {
        set delays [line_delays $run $polarity]
        if {[llength $delays] < 2} {
            fail "the window holds [llength $delays] [edge_name $polarity] edge, too few for a spread"
        }
        set swing($name) [expr {100.0 * [spread $delays] / [mean $delays]}]
        set average($name) [mean $delays]
    }
    figure_pct delay_pp_pct [expr {max($swing(rise), $swing(fall))}]
    figure_pct delay_pp_rise_pct $swing(rise)
    figure_pct delay_pp_fall_pct $swing(fall)
    figure_ps line_delay_rise_ps $average(rise)
    figure_ps line_delay_fall_ps $average(fall)
}

# Largest difference of any stage and edge between the usual run and the
# tight one, in percent of the tight run.
proc report_step_control {runs} {
    lassign $runs usual tight
    set worst 0.0
    foreach polarity {1 0} name {rise fall} {
        set difference 0.0
        foreach one [stage_means $usual $polarity] other [stage_means $tight $polarity] {
            set difference [expr {max($difference, 100.0 * abs($one - $other) / $other)}]
        }
        figure_pct control_error_${name}_pct $difference
        set worst [expr {max($worst, $difference)}]
    }
    figure_pct control_error_pct $worst
    figure_ps stage_delay_usual_ps [mean_stage_delay $usual 1]
    figure_ps stage_delay_tight_ps [mean_stage_delay $tight 1]
}

# ----------------------------------------------------------------------------
# Main
# ----------------------------------------------------------------------------

if {$argc != 1 || [lindex $argv 0] ni $kinds} {
    puts stderr "usage: tclsh line_post.tcl KIND   (KIND is one of: [join $kinds {, }])"
    exit 1
}
set kind [lindex $argv 0]

if {[info exists env(SIGNOFF_DIR)] && $env(SIGNOFF_DIR) ne ""} {
    set folder $env(SIGNOFF_DIR)
} else {
    set folder [pwd]
}

# read every run
set runs {}
if {[dict exists $sweeps $kind]} {
    foreach {label condition} [dict get $sweeps $kind] {
        lappend runs [read_run $folder $label $condition]
    }
} else {
    lappend runs [read_run $folder ""]
}

# edge errors and bias drift
# Errors outside the delay window are printed but leave the delays, which come
# from a window in which every edge passed.
set errors 0
set windowErrors 0
set drift 0.0
foreach run $runs {
    incr errors [dict get $run errors]
    incr windowErrors [dict get $run windowErrors]
    set drift [expr {max($drift, [dict get $run drift])}]
}
figure edge_errors $errors %d
figure window_edge_errors $windowErrors %d
figure bias_drift_pct $drift %.4f

if {$drift > $driftLimit} {
    withhold "the bias drifts by [format %.4f $drift] % over the window, more than $driftLimit %, so the bias has not settled"
}
if {$windowErrors > 0} {
    withhold "$windowErrors edges of the delay window were lost, extra or out of order, so no delay can be taken"
}

report_$kind $runs
exit 0
