# Figures of the transient testbenches

source [file join [file dirname [info script]] measure.tcl]

set bench [lindex $argv 0]

proc fail {message} {
    global bench
    puts stderr "$bench: $message"
    exit 1
}

proc figure {name value} {
    puts "$name = [format %g $value]"
}

proc setting {name} {
    if {![info exists ::env($name)]} {
        fail "$name is not set, so this is not a run of signoff"
    }
    return $::env($name)
}

# Read a table that the deck wrote in its run folder
proc run_table {name columns} {
    return [measure::read_table [file join [setting SIGNOFF_DIR] $name] $columns]
}

# PD threshold, VDD/2 of the corner
# PD swings to vdd_ctl, but the specification times the wake from VDD/2, so keep VDD here.
proc pd_threshold {} {
    set vdd [setting SIGNOFF_VDD]
    if {![string is double -strict $vdd] || $vdd <= 0} {
        fail "SIGNOFF_VDD reads \"$vdd\""
    }
    return [expr {$vdd / 2.0}]
}

proc microamps {amps} {
    return [expr {$amps * 1e6}]
}

# Wake-up from power-down, two wakes, the worse of the two
proc wakeup {} {
    # Follow the stimulus of benches/wakeup.sp
    set first_end 12e-6
    set run_end 20e-6

    lassign [run_table wakeup.txt 6] times pd iout0 iout1 iout2 iout3
    set reached [lindex $times end]
    if {$reached < $run_end - 1e-9} {
        fail "the run stopped at $reached s, short of $run_end s"
    }

    # Find the PD edges through VDD/2
    set threshold [pd_threshold]
    set edges [measure::falling_crossings $times $pd $threshold]
    if {[llength $edges] != 2} {
        fail "PD fell through $threshold V [llength $edges] times, not twice"
    }
    lassign $edges first_edge second_edge

    # Measure each output against its mean over the last microsecond of each wake
    # The settling time is the last instant outside 1 %, so an output that never settles reads the whole period.
    foreach current [list $iout0 $iout1 $iout2 $iout3] {
        set first_final [measure::average $times $current [expr {$first_end - 1e-6}] $first_end]
        set final [measure::average $times $current [expr {$run_end - 1e-6}] $run_end]
        set first_settle [measure::settle_time $times $current $first_edge $first_final 0.01 $first_end]
        set second_settle [measure::settle_time $times $current $second_edge $final 0.01]
        set first_peak [measure::peak $times $current $first_edge $first_end]
        set second_peak [measure::peak $times $current $second_edge $reached]
        figure iout_ua [microamps $final]
        figure t_settle_us [expr {[measure::worst_time [list $first_settle $second_settle]] * 1e6}]
        figure iout_peak_ua [microamps [expr {max($first_peak, $second_peak)}]]
        set first_ratio [measure::peak_ratio $times $current $first_edge $first_end $first_final]
        set second_ratio [measure::peak_ratio $times $current $second_edge $reached $final]
        figure iout_peak_ratio [expr {max($first_ratio, $second_ratio)}]
    }
}

# Wake-up with MB shifted either way, the worse time
proc wakeup_imbalance {} {
    # Follow the shifts and stimulus of benches/wakeup_imbalance.sp
    set shifts {0.0025 -0.0025}
    set run_end 8e-6

    set threshold [pd_threshold]
    set settle_times {}
    foreach shift $shifts {
        lassign [run_table imbalance_$shift 5] times pd iout0 ima imb
        set reached [lindex $times end]
        if {$reached < $run_end - 1e-9} {
            fail "the run with MB shifted by $shift V stopped at $reached s, short of $run_end s"
        }

        # Time IOUT0 from PD through VDD/2 to within 1 % for good
        set edges [measure::falling_crossings $times $pd $threshold]
        if {[llength $edges] != 1} {
            fail "PD fell through $threshold V [llength $edges] times with MB shifted by $shift V, not once"
        }
        set from [expr {$run_end - 1e-6}]
        set final [measure::average $times $iout0 $from $run_end]
        set settle [measure::settle_time $times $iout0 [lindex $edges 0] $final 0.01]
        lappend settle_times $settle
        puts "wake with MB shifted by $shift V: IOUT0 within 1 % after [format %g [expr {$settle * 1e6}]] us"

        # Report the size of the imbalance actually applied, summed over every finger
        set ma [measure::average $times $ima $from $run_end]
        set mb [measure::average $times $imb $from $run_end]
        figure imbalance_pct [expr {abs($mb / $ma - 1.0) * 100.0}]
        figure iout_ua [microamps $final]
    }
    figure t_settle_us [expr {[measure::worst_time $settle_times] * 1e6}]
}

# Mean and ripple of the four outputs over the last microsecond of one run
proc settled {times outputs run_end} {
    set from [expr {$run_end - 1e-6}]
    set averages {}
    set ripple 0.0
    foreach current $outputs {
        lappend averages [measure::average $times $current $from $run_end]
        set ripple [expr {$ripple + [measure::peak_to_peak $times $current $from $run_end] / 4.0}]
    }
    return [list $averages $ripple]
}

# Check that every run finished and settled in the 10 uA state
# A current under 5 uA is the zero-current state, and ripple above 0.1 % is a ring or a limit cycle.
proc check_settled {labels ends currents ripples} {
    set all [concat {*}$currents]
    set good [expr {[llength $all] == 4 * [llength $labels]}]
    if {$good} {
        set low [tcl::mathfunc::min {*}$all]
        set good [expr {$low >= 5e-6 && [tcl::mathfunc::max {*}$ripples] <= 1e-3 * $low}]
    }
    if {$good} {
        return
    }

    # List every run for the failure
    foreach label $labels end $ends point $currents ripple $ripples {
        if {$point eq ""} {
            puts "$label: end [format %g $end] s, not measured"
        } else {
            puts "$label: end [format %g $end] s, IOUT0 [format %G [lindex $point 0]] A, ripple [format %G $ripple] A"
        }
    }
    fail "a run did not finish, wake or settle"
}

# Measure one run of a sweep, or only its end where it stopped short
proc sweep_point {name label run_end} {
    upvar labels labels ends ends currents currents ripples ripples
    lassign [run_table $name 5] times iout0 iout1 iout2 iout3
    set end [lindex $times end]
    lappend labels $label
    lappend ends $end
    if {$end < $run_end - 1e-9} {
        lappend currents {}
        lappend ripples {}
        puts "$label: stopped at [format %g $end] s"
        return
    }
    lassign [settled $times [list $iout0 $iout1 $iout2 $iout3] $run_end] averages ripple
    lappend currents $averages
    lappend ripples $ripple
    set text {}
    foreach current $averages {
        lappend text [format %G $current]
    }
    puts "$label: [join $text] A"
}

# Check that the deck wrote no more points than were read
proc check_count {prefix points} {
    if {[file exists [file join [setting SIGNOFF_DIR] ${prefix}_$points]]} {
        fail "the deck wrote more than the $points points of its sweep"
    }
}

# Drift over 0 to 85 C, (max - min) / mean
proc drift {} {
    # Follow the sweep of benches/drift.sp
    set points 18
    set run_end 5e-6

    set labels {}
    set ends {}
    set currents {}
    set ripples {}
    for {set step 0} {$step < $points} {incr step} {
        sweep_point drift_$step "drift point at [expr {5 * $step}] C" $run_end
    }
    check_count drift $points
    check_settled $labels $ends $currents $ripples

    # Report the span of each output over its mean
    for {set k 0} {$k < 4} {incr k} {
        set sweep {}
        foreach point $currents {
            lappend sweep [lindex $point $k]
        }
        figure drift_imin_ua [microamps [tcl::mathfunc::min {*}$sweep]]
        figure drift_imax_ua [microamps [tcl::mathfunc::max {*}$sweep]]
        figure drift_pct [measure::span_pct $sweep]
    }
}

# Line regulation over the supply range, (max - min) / current at the corner's VDD
proc line {} {
    # Follow the sweep of benches/line.sp
    set points 7
    set run_end 5e-6
    set supply_min [setting SIGNOFF_VDD_MIN]
    set supply_max [setting SIGNOFF_VDD_MAX]

    set labels {}
    set ends {}
    set currents {}
    set ripples {}
    sweep_point line_reference "line reference at [setting SIGNOFF_VDD] V" $run_end
    for {set step 0} {$step < $points} {incr step} {
        set supply [expr {$supply_min + ($supply_max - $supply_min) / ($points - 1) * $step}]
        sweep_point line_$step "line point at [format %g $supply] V" $run_end
    }
    check_count line $points
    check_settled $labels $ends $currents $ripples

    # Report the span of each output over its reference
    set reference [lindex $currents 0]
    set sweeps [lrange $currents 1 end]
    for {set k 0} {$k < 4} {incr k} {
        set sweep {}
        foreach point $sweeps {
            lappend sweep [lindex $point $k]
        }
        figure line_ilow_ua [microamps [lindex $sweep 0]]
        figure line_ihigh_ua [microamps [lindex $sweep end]]
        figure line_pct [measure::span_pct $sweep [lindex $reference $k]]
    }
}

# Output bank settling after a step of VG, the worst of the four outputs
proc block_outbank {} {
    # Follow the stimulus of benches/block_outbank.sp
    set step 100e-9
    set run_end 2e-6

    lassign [run_table outbank.txt 5] times iout0 iout1 iout2 iout3
    set reached [lindex $times end]
    if {$reached < $run_end - 1e-12} {
        fail "the run stopped at $reached s, short of $run_end s"
    }
    set settle_times {}
    foreach current [list $iout0 $iout1 $iout2 $iout3] name {IOUT0 IOUT1 IOUT2 IOUT3} {
        set final [measure::average $times $current [expr {$run_end - 200e-9}] $run_end]
        set settle [measure::settle_time $times $current $step $final 0.01]
        puts "outbank: $name settles to [format %g [microamps $final]] uA in [format %g [expr {$settle * 1e9}]] ns"
        lappend settle_times $settle
    }
    figure t_settle_ns [expr {[measure::worst_time $settle_times] * 1e9}]
}

# Supply steps while active, the worst of the three steps
proc supply_step {} {
    # Follow the stimulus of benches/supply_step.sp
    set steps {5e-6 9e-6 13e-6}
    set run_end 17e-6
    set supply [setting SIGNOFF_VDD]
    set levels [list [setting SIGNOFF_VDD_MAX] [setting SIGNOFF_VDD_MIN] [setting SIGNOFF_VDD_MAX]]

    lassign [run_table supply_step.txt 3] times vdd iout0
    set reached [lindex $times end]
    if {$reached < $run_end - 1e-9} {
        fail "the run stopped at $reached s, short of $run_end s"
    }

    # Check VDD before each step and at the end against the stimulus
    set ends [concat [lrange $steps 1 end] $run_end]
    foreach time [concat [lindex $steps 0] $ends] level [concat $supply $levels] {
        set found [measure::average $times $vdd [expr {$time - 100e-9}] $time]
        if {abs($found - $level) > 1e-3} {
            fail "VDD reads [format %g $found] V before [format %g $time] s, not $level V"
        }
    }

    # Refuse a block that did not wake before the first step
    set before [measure::average $times $iout0 [expr {[lindex $steps 0] - 200e-9}] [lindex $steps 0]]
    if {$before < 5e-6} {
        fail "IOUT0 is [format %g [microamps $before]] uA before the first step, not the 10 uA state"
    }

    # Measure each step against the mean of the last 200 ns before the next
    # The recovery runs from the start of the edge to the last sample outside 1 %.
    set excursions {}
    set recoveries {}
    foreach start $steps stop $ends level $levels {
        set final [measure::average $times $iout0 [expr {$stop - 200e-9}] $stop]
        set excursion [measure::excursion_pct $times $iout0 $start $stop $final]
        set recovery [measure::settle_time $times $iout0 $start $final 0.01 $stop]
        puts "supply step to $level V: IOUT0 settles at [format %g [microamps $final]] uA, [format %.3g $excursion] % at most, within 1 % after [format %g [expr {$recovery * 1e6}]] us"
        lappend excursions $excursion
        lappend recoveries $recovery
    }
    figure iout_before_ua [microamps $before]
    figure excursion_pct [tcl::mathfunc::max {*}$excursions]
    figure recovery_us [expr {[measure::worst_time $recoveries] * 1e6}]
}

if {$bench ni {wakeup wakeup_imbalance drift line supply_step block_outbank}} {
    puts stderr "usage: tclsh benches/post.tcl wakeup|wakeup_imbalance|drift|line|supply_step|block_outbank"
    exit 2
}
if {[catch {$bench} message]} {
    fail $message
}
