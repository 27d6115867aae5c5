# Measurement tests

set root [file normalize [file join [file dirname [info script]] ..]]
set library [file join $root benches measure.tcl]
set cases [file join $root tests cases]
set misses_path [file join $root tests misses]

proc stop {message} {
    puts "cannot run: $message"
    exit 1
}

# Check the library and every case file
set case_files {
    settle_rise.txt settle_fall.txt two_wakes.txt cubic.txt average.txt span.txt line_fit.txt
    excursion.txt
    repeated_x.txt errors.txt garbled.txt header.txt nan.txt short_row.txt empty.txt
}
if {![file isfile $library]} {
    stop "$library is missing"
}
foreach name $case_files {
    if {![file isfile [file join $cases $name]]} {
        stop "case file tests/cases/$name is missing"
    }
}
if {[file exists [file join $cases no_such_table.txt]]} {
    stop "tests/cases/no_such_table.txt exists, but the missing-file case needs it absent"
}
if {[catch {source $library} message]} {
    stop "benches/measure.tcl does not load: $message"
}

# Read the listed misses, a case name and its reason on each line
set misses {}
if {[file exists $misses_path]} {
    set channel [open $misses_path]
    set line_number 0
    foreach line [split [read $channel] \n] {
        incr line_number
        if {[string trim $line] eq ""} {
            continue
        }
        if {![regexp {^\s*(\S+)\s+(\S.*)$} $line -> name reason]} {
            close $channel
            stop "tests/misses line $line_number gives no reason: $line"
        }
        dict set misses $name $reason
    }
    close $channel
}

set passed 0
set failures {}
set names {}

# Run one case, whose body returns "" when it holds and otherwise what it found
proc case {name what body} {
    global passed failures names
    if {$name in $names} {
        stop "case $name is defined twice"
    }
    lappend names $name
    # A body that ends in return comes back with code 2, which is no error.
    set code [catch {uplevel #0 $body} found]
    if {$code == 1} {
        set found "raised: $found"
    } elseif {$code != 0 && $code != 2} {
        set found "stopped with code $code"
    }
    if {$found eq ""} {
        incr passed
        puts "PASS $name: $what"
    } else {
        lappend failures $name
        puts "FAIL $name: $what ($found)"
    }
}

proc near {got expected tolerance} {
    if {![string is double -strict $got] || abs($got - $expected) > $tolerance} {
        return "got $got, expected $expected within $tolerance"
    }
    return ""
}

proc near_all {got expected tolerance} {
    if {[llength $got] != [llength $expected]} {
        return "got [llength $got] values {$got}, expected [llength $expected] {$expected}"
    }
    foreach value $got reference $expected {
        set found [near $value $reference $tolerance]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}

# Expect a script to raise an error whose message matches PATTERN
proc raises {script pattern} {
    if {![catch {uplevel #0 $script} message]} {
        return "no error, returned $message"
    }
    if {![string match -nocase $pattern $message]} {
        return "raised \"$message\", expected *$pattern*"
    }
    return ""
}

proc table {name {columns ""}} {
    global cases
    return [measure::read_table [file join $cases $name] $columns]
}

set tau 100e-9
set final 1e-5
set start 0.5e-6
set step 2e-9

# table reading
case read_columns "two_wakes.txt reads as 4 columns of 2001 rows from 0 to 4 us" {
    set columns [table two_wakes.txt 4]
    set times [lindex $columns 0]
    if {[llength $columns] != 4 || [llength $times] != 2001} {
        return "got [llength $columns] columns of [llength $times] rows"
    }
    near_all [list [lindex $times 0] [lindex $times end] [lindex $columns 1 0]] {0 4e-6 1.2} 1e-18
}
case read_missing "a missing file raises an error" {
    raises {measure::read_table [file join $cases no_such_table.txt] 2} "*missing*"
}
case read_garbled "a garbled number raises an error naming line 2" {
    raises {table garbled.txt 2} "*line 2 is not numeric*"
}
case read_header "a line of vector names raises an error" {
    raises {table header.txt 2} "*line 1 is not numeric*"
}
case read_nan "a nan value raises an error" {
    raises {table nan.txt 2} "*line 2 is not numeric*"
}
case read_short_row "a row of 2 columns among rows of 3 raises an error" {
    raises {table short_row.txt} "*line 2 has 2 columns, expected 3*"
}
case read_wrong_count "a table of 2 columns read as 3 raises an error" {
    raises {table average.txt 3} "*line 1 has 2 columns, expected 3*"
}
case read_empty "an empty file raises an error" {
    raises {table empty.txt 2} "*holds no data*"
}

# time-weighted average
case average_time_weighted "samples 0 2 2 at 0 1 3 average 5/3 over 0 to 3, not their mean 4/3" {
    lassign [table average.txt 2] times values
    near [measure::average $times $values 0 3] [expr {5.0 / 3.0}] 1e-12
}
case average_window "the same samples average 2 over 1 to 3" {
    lassign [table average.txt 2] times values
    near [measure::average $times $values 1 3] 2.0 1e-12
}
case average_settled "the first-order rise averages 1e-5 (1 - 0.5e-6) over 1.9 to 2 us" {
    lassign [table settle_rise.txt 2] times values
    set expected [expr {$final * (1.0 - $tau / 0.1e-6 * (exp(-14.0) - exp(-15.0)))}]
    near [measure::average $times $values 1.9e-6 2e-6] $expected 1e-15
}
case average_no_samples "a window with one sample raises an error" {
    lassign [table average.txt 2] times values
    raises {measure::average $times $values 1.5 3.5} "*fewer than two samples*"
}

# settling time
case settle_rise "a first-order rise from 0.5 us settles to 1 % in tau ln 100" {
    lassign [table settle_rise.txt 2] times values
    near [measure::settle_time $times $values $start $final 0.01] [expr {$tau * log(100.0)}] $step
}
case settle_rise_tolerance "the same rise settles to 10 % in tau ln 10" {
    lassign [table settle_rise.txt 2] times values
    near [measure::settle_time $times $values $start $final 0.1] [expr {$tau * log(10.0)}] $step
}
case settle_fall "a fall from 2.6 times the final value settles to 1 % in tau ln 160" {
    lassign [table settle_fall.txt 2] times values
    near [measure::settle_time $times $values $start $final 0.01] [expr {$tau * log(160.0)}] $step
}
case settle_inside "a start after the rise has settled reads 0" {
    lassign [table settle_rise.txt 2] times values
    near [measure::settle_time $times $values 1.5e-6 $final 0.01] 0.0 1e-18
}
case settle_no_samples "a start after the last sample raises an error" {
    lassign [table settle_rise.txt 2] times values
    raises {measure::settle_time $times $values 3e-6 $final 0.01} "*no samples*"
}
case settle_zero_final "a final value of zero raises an error" {
    lassign [table settle_rise.txt 2] times values
    raises {measure::settle_time $times $values $start 0.0 0.01} "*final value is zero*"
}

# crossings of PD
case crossings_fall "PD falls through 0.6 V at 0.5125 and 2.5125 us" {
    lassign [table two_wakes.txt 4] times pd
    near_all [measure::falling_crossings $times $pd 0.6] {0.5125e-6 2.5125e-6} 1e-15
}
case crossings_rise "PD rises through 0.6 V at 2.0125 us alone" {
    lassign [table two_wakes.txt 4] times pd
    near_all [measure::rising_crossings $times $pd 0.6] {2.0125e-6} 1e-15
}
case crossings_none "a threshold above PD gives no crossing" {
    lassign [table two_wakes.txt 4] times pd
    near_all [measure::falling_crossings $times $pd 1.5] {} 0
}

# worse of two wakes
proc wake_times {column tau_first tau_second} {
    global step
    set columns [table two_wakes.txt 4]
    set times [lindex $columns 0]
    set values [lindex $columns $column]
    lassign [measure::falling_crossings $times [lindex $columns 1] 0.6] first second
    set first_final [measure::average $times $values 1.9e-6 2e-6]
    set second_final [measure::average $times $values 3.9e-6 4e-6]
    set settles [list \
        [measure::settle_time $times $values $first $first_final 0.01 2e-6] \
        [measure::settle_time $times $values $second $second_final 0.01]]
    set found [near_all $settles [list [expr {$tau_first * log(100.0)}] [expr {$tau_second * log(100.0)}]] $step]
    if {$found ne ""} {
        return "wakes: $found"
    }
    return [near [measure::worst_time $settles] [expr {max($tau_first, $tau_second) * log(100.0)}] $step]
}
case wakes_first_slower "an output with tau 100 then 50 ns reads the first wake, 100 ns ln 100" {
    wake_times 2 100e-9 50e-9
}
case wakes_second_slower "an output with tau 50 then 80 ns reads the second wake, 80 ns ln 100" {
    wake_times 3 50e-9 80e-9
}
case worst_time_orders "the worse of 0.3 and 0.5 is 0.5 in either order" {
    set found [near [measure::worst_time {0.3 0.5}] 0.5 0]
    if {$found eq ""} {
        set found [near [measure::worst_time {0.5 0.3}] 0.5 0]
    }
    return $found
}
case worst_time_empty "no times raise an error" {
    raises {measure::worst_time {}} "*no times*"
}

# peak
case peak_first "the fall peaks at 2.6 times the final value, its first sample after the jump" {
    lassign [table settle_fall.txt 2] times values
    near [measure::peak $times $values 0 2e-6] [expr {2.6 * $final}] 1e-15
}
case peak_last "the rise peaks at its last sample" {
    lassign [table settle_rise.txt 2] times values
    near [measure::peak $times $values 0 2e-6] [expr {$final * (1.0 - exp(-15.0))}] 1e-15
}
case peak_window "the fall peaks at 1 + 1.6 exp(-5) times the final value from 1 us on" {
    lassign [table settle_fall.txt 2] times values
    near [measure::peak $times $values 1e-6 2e-6] [expr {$final * (1.0 + 1.6 * exp(-5.0))}] 1e-15
}
case peak_ratio_fall "the fall peaks at 2.6 times its final value" {
    lassign [table settle_fall.txt 2] times values
    near [measure::peak_ratio $times $values 0 2e-6 $final] 2.6 1e-12
}
case peak_ratio_wake "the second wake of the slower second output peaks at 1 - exp(-18.6) of its final value" {
    lassign [table two_wakes.txt 4] times pd first second
    set ratio [measure::peak_ratio $times $second 2.5e-6 4e-6 $final]
    near $ratio [expr {1.0 - exp(-(4e-6 - 2.5125e-6) / 80e-9)}] 1e-9
}
case peak_ratio_zero_final "a final value of zero raises an error" {
    lassign [table settle_fall.txt 2] times values
    raises {measure::peak_ratio $times $values 0 2e-6 0} "*not positive*"
}
case peak_to_peak "samples 0 2 2 6 span 2 over 0 to 3 and 6 over 0 to 4" {
    lassign [table average.txt 2] times values
    near_all [list [measure::peak_to_peak $times $values 0 3] [measure::peak_to_peak $times $values 0 4]] {2 6} 1e-12
}

# span
case span_mean "9 10 12 11 span 3 over their mean 10.5, 28.571 %" {
    lassign [table span.txt 2] index values
    near [measure::span_pct $values] [expr {300.0 / 10.5}] 1e-9
}
case span_reference "the same values span 30 % of a reference of 10" {
    lassign [table span.txt 2] index values
    near [measure::span_pct $values 10] 30.0 1e-9
}

# polynomial fit and evaluation
case fit_cubic "a cubic at 0 to 85 fits as 2, -0.5, 0.03, -0.0004" {
    lassign [table cubic.txt 2] xs ys
    set coefficients [measure::poly_fit $xs $ys 3]
    set expected {2.0 -0.5 0.03 -0.0004}
    if {[llength $coefficients] != 4} {
        return "got [llength $coefficients] coefficients {$coefficients}"
    }
    foreach got $coefficients reference $expected {
        set found [near $got $reference [expr {1e-6 * abs($reference)}]]
        if {$found ne ""} {
            return $found
        }
    }
    return ""
}
case fit_least_squares "points 1 3 2 5 at 0 to 3 fit the line 1.1 + 1.1 x" {
    lassign [table line_fit.txt 2] xs ys
    near_all [measure::poly_fit $xs $ys 1] {1.1 1.1} 1e-12
}
case fit_too_few "three points raise an error for order 3" {
    lassign [table cubic.txt 2] xs ys
    raises {measure::poly_fit [lrange $xs 0 2] [lrange $ys 0 2] 3} "*too few*"
}
case fit_singular "four points at two x raise an error for order 2" {
    lassign [table repeated_x.txt 2] xs ys
    raises {measure::poly_fit $xs $ys 2} "*singular*"
}
case eval_cubic "the cubic is 2 at x = 50" {
    near [measure::poly_eval {2 -0.5 0.03 -0.0004} 50] 2.0 1e-12
}
case eval_order "the coefficients 1 2 3 give 1 + 2 x + 3 x^2, 17 at x = 2" {
    near [measure::poly_eval {1 2 3} 2] 17.0 1e-12
}

# worst relative error
proc worst_error {column expected} {
    set columns [table errors.txt 5]
    near [measure::worst_error_pct [lindex $columns 0] [lindex $columns $column]] $expected 1e-9
}
case error_negative "errors 1 -3 1 0 % against references 10 20 5 10 read 3 %" {
    worst_error 1 3.0
}
case error_positive "errors 0 1 3 -1 % read 3 %" {
    worst_error 2 3.0
}
case error_first "errors 4 -1 0 0 % read 4 %, the first" {
    worst_error 3 4.0
}
case error_last "errors 0 0 -1 5 % read 5 %, the last" {
    worst_error 4 5.0
}
case error_lengths "lists of 4 and 3 values raise an error" {
    raises {measure::worst_error_pct {1 2 3 4} {1 2 3}} "*lists of 4 and 3 values*"
}

# excursion about a final value
proc excursion {column expected {from 0} {to 5}} {
    set columns [table excursion.txt 4]
    near [measure::excursion_pct [lindex $columns 0] [lindex $columns $column] $from $to 1.0] $expected 1e-9
}
case excursion_dip_first "a dip of 20 % before a bump of 10 % reads 20 %" {
    excursion 1 20.0
}
case excursion_bump_last "a bump of 10 % before a dip of 20 % reads 20 %" {
    excursion 2 20.0
}
case excursion_bump_first "a bump of 30 % before a dip of 10 % reads 30 %, above the final value" {
    excursion 3 30.0
}
case excursion_window "the first column from 3 to 5 reads only the bump of 10 %" {
    excursion 1 10.0 3 5
}
case excursion_relative "the first column over a final value of 0.5 reads 120 %, its 1.1 against 0.5" {
    set columns [table excursion.txt 4]
    near [measure::excursion_pct [lindex $columns 0] [lindex $columns 1] 0 5 0.5] 120.0 1e-9
}
case excursion_zero_final "a final value of zero raises an error" {
    set columns [table excursion.txt 4]
    raises {measure::excursion_pct [lindex $columns 0] [lindex $columns 1] 0 5 0.0} "*zero or not a number*"
}
case excursion_no_samples "a window between samples raises an error" {
    set columns [table excursion.txt 4]
    raises {measure::excursion_pct [lindex $columns 0] [lindex $columns 1] 2.2 2.8 1.0} "*no samples*"
}
case excursion_garbled "a value that is not a number raises an error" {
    raises {measure::excursion_pct {0 1 2} {1.0 x 1.0} 0 2 1.0} "*not a number*"
}

# Sum up, and fail on any miss that tests/misses does not list
set unlisted {}
foreach name $failures {
    if {[dict exists $misses $name]} {
        puts "listed miss $name: [dict get $misses $name]"
    } else {
        lappend unlisted $name
    }
}
foreach name [dict keys $misses] {
    if {$name ni $failures} {
        puts "note: tests/misses lists $name, which [expr {$name in $names ? "passed" : "is no case"}]"
    }
}
if {[llength $unlisted] > 0} {
    puts "unlisted failures: [join $unlisted { }]"
}
puts "$passed passed, [llength $failures] failed"
exit [expr {[llength $unlisted] > 0}]
