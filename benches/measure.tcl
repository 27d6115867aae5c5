# Testbench measurements

namespace eval measure {
    variable number {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$}
}

# Read a table that ngspice's wrdata wrote, as a list of its columns
# Lines that begin with # are comments. With COLUMNS given, every row must hold that many
# numbers, otherwise as many as the first row.
proc measure::read_table {path {columns ""}} {
    variable number
    if {![file isfile $path]} {
        error "measure::read_table: $path is missing"
    }
    set channel [open $path]
    set text [read $channel]
    close $channel

    set table {}
    set rows 0
    set line_number 0
    foreach line [split $text \n] {
        incr line_number
        set line [string trim $line]
        if {$line eq "" || [string index $line 0] eq "#"} {
            continue
        }

        # Check every field before converting it
        # Convert with scan rather than expr, which would read 010 as octal.
        set row {}
        foreach field [regexp -all -inline {\S+} $line] {
            if {![regexp $number $field] || [scan $field %g value] != 1 || abs($value) > 1.7976931348623157e308} {
                error "measure::read_table: $path line $line_number is not numeric: $line"
            }
            lappend row $value
        }
        if {$columns eq ""} {
            set columns [llength $row]
        }
        if {[llength $row] != $columns} {
            error "measure::read_table: $path line $line_number has [llength $row] columns, expected $columns"
        }

        # Add the row to the columns
        if {$rows == 0} {
            set table [lrepeat $columns {}]
        }
        set k 0
        foreach value $row {
            lset table $k end+1 $value
            incr k
        }
        incr rows
    }
    if {$rows == 0} {
        error "measure::read_table: $path holds no data"
    }
    return $table
}

# Check that two lists are numbers of equal, nonzero length
proc measure::check_pair {caller first second} {
    if {[llength $first] == 0} {
        error "$caller: no samples"
    }
    if {[llength $first] != [llength $second]} {
        error "$caller: lists of [llength $first] and [llength $second] values"
    }
    foreach value [concat $first $second] {
        if {![string is double -strict $value]} {
            error "$caller: \"$value\" is not a number"
        }
    }
}

# Indexes of the samples with FROM <= time <= TO
proc measure::inside {times from to} {
    set indexes {}
    set i 0
    foreach time $times {
        if {$time >= $from && $time <= $to} {
            lappend indexes $i
        }
        incr i
    }
    return $indexes
}

# Time-weighted average of the samples from FROM to TO
# The trapezoids join the samples inside the window and stop there, as ngspice's meas avg does.
proc measure::average {times values from to} {
    check_pair measure::average $times $values
    set indexes [inside $times $from $to]
    if {[llength $indexes] < 2} {
        error "measure::average: fewer than two samples from $from to $to"
    }
    set area 0.0
    set span 0.0
    set previous [lindex $indexes 0]
    foreach i [lrange $indexes 1 end] {
        set step [expr {[lindex $times $i] - [lindex $times $previous]}]
        set area [expr {$area + 0.5 * ([lindex $values $i] + [lindex $values $previous]) * $step}]
        set span [expr {$span + $step}]
        set previous $i
    }
    if {$span <= 0} {
        error "measure::average: the samples from $from to $to span no time"
    }
    return [expr {$area / $span}]
}

# Largest sample from FROM to TO
proc measure::peak {times values from to} {
    check_pair measure::peak $times $values
    set indexes [inside $times $from $to]
    if {[llength $indexes] == 0} {
        error "measure::peak: no samples from $from to $to"
    }
    set largest [lindex $values [lindex $indexes 0]]
    foreach i $indexes {
        set largest [expr {max($largest, [lindex $values $i])}]
    }
    return $largest
}

# Largest sample from FROM to TO over FINAL
proc measure::peak_ratio {times values from to final} {
    if {![string is double -strict $final] || $final <= 0} {
        error "measure::peak_ratio: the final value $final is not positive"
    }
    return [expr {[peak $times $values $from $to] / $final}]
}

# Largest less smallest sample from FROM to TO
proc measure::peak_to_peak {times values from to} {
    check_pair measure::peak_to_peak $times $values
    set indexes [inside $times $from $to]
    if {[llength $indexes] == 0} {
        error "measure::peak_to_peak: no samples from $from to $to"
    }
    set largest [lindex $values [lindex $indexes 0]]
    set smallest $largest
    foreach i $indexes {
        set value [lindex $values $i]
        set largest [expr {max($largest, $value)}]
        set smallest [expr {min($smallest, $value)}]
    }
    return [expr {$largest - $smallest}]
}

# Settling time after START, within TOLERANCE of FINAL as a fraction, before STOP if given
# It is the last sample time at which |value / FINAL - 1| exceeds TOLERANCE, less START, or 0
# when every sample is within. Only samples with START < time < STOP count.
proc measure::settle_time {times values start final tolerance {stop ""}} {
    check_pair measure::settle_time $times $values
    if {$final == 0} {
        error "measure::settle_time: the final value is zero"
    }
    set samples 0
    set last ""
    foreach time $times value $values {
        if {$time <= $start || ($stop ne "" && $time >= $stop)} {
            continue
        }
        incr samples
        if {abs($value / $final - 1.0) > $tolerance} {
            set last $time
        }
    }
    if {$samples == 0} {
        error "measure::settle_time: no samples after $start[expr {$stop ne "" ? " and before $stop" : ""}]"
    }
    if {$last eq ""} {
        return 0.0
    }
    return [expr {$last - $start}]
}

# Times at which VALUES fall through THRESHOLD, interpolated between samples
proc measure::falling_crossings {times values threshold} {
    return [crossings measure::falling_crossings $times $values $threshold fall]
}

# Times at which VALUES rise through THRESHOLD, interpolated between samples
proc measure::rising_crossings {times values threshold} {
    return [crossings measure::rising_crossings $times $values $threshold rise]
}

# Crossings of one EDGE, fall or rise
# A signal that starts at the threshold counts as above it.
proc measure::crossings {caller times values threshold edge} {
    check_pair $caller $times $values
    set found {}
    set above [expr {[lindex $values 0] >= $threshold}]
    set previous_time [lindex $times 0]
    set previous_value [lindex $values 0]
    foreach time [lrange $times 1 end] value [lrange $values 1 end] {
        set crossed 0
        if {$above && $value <= $threshold} {
            set above 0
            set crossed [expr {$edge eq "fall"}]
        } elseif {!$above && $value >= $threshold} {
            set above 1
            set crossed [expr {$edge eq "rise"}]
        }
        if {$crossed} {
            if {$value == $previous_value} {
                lappend found $time
            } else {
                lappend found [expr {$previous_time + ($threshold - $previous_value) * ($time - $previous_time) / ($value - $previous_value)}]
            }
        }
        set previous_time $time
        set previous_value $value
    }
    return $found
}

# Worst, that is latest, of several times
proc measure::worst_time {times} {
    if {[llength $times] == 0} {
        error "measure::worst_time: no times"
    }
    set worst [lindex $times 0]
    foreach time $times {
        if {![string is double -strict $time]} {
            error "measure::worst_time: \"$time\" is not a number"
        }
        set worst [expr {max($worst, $time)}]
    }
    return $worst
}

# Span (max - min) / REFERENCE in percent, REFERENCE the mean where none is given
proc measure::span_pct {values {reference ""}} {
    if {[llength $values] == 0} {
        error "measure::span_pct: no values"
    }
    set sum 0.0
    foreach value $values {
        if {![string is double -strict $value]} {
            error "measure::span_pct: \"$value\" is not a number"
        }
        set sum [expr {$sum + $value}]
    }
    if {$reference eq ""} {
        set reference [expr {$sum / [llength $values]}]
    }
    if {$reference == 0} {
        error "measure::span_pct: the reference is zero"
    }
    set largest [tcl::mathfunc::max {*}$values]
    set smallest [tcl::mathfunc::min {*}$values]
    return [expr {($largest - $smallest) / double($reference) * 100.0}]
}

# Least-squares polynomial of ORDER through XS, YS, coefficients lowest order first
# Solve by Householder QR of the Vandermonde matrix, which stays accurate where the normal
# equations would square its condition number.
proc measure::poly_fit {xs ys order} {
    check_pair measure::poly_fit $xs $ys
    if {![string is integer -strict $order] || $order < 0} {
        error "measure::poly_fit: order must be a whole number, not \"$order\""
    }
    set rows [llength $xs]
    set terms [expr {$order + 1}]
    if {$rows < $terms} {
        error "measure::poly_fit: $rows points are too few for order $order"
    }

    # Build the matrix by columns
    set matrix {}
    set norms {}
    for {set k 0} {$k < $terms} {incr k} {
        set column {}
        foreach x $xs {
            lappend column [expr {double($x) ** $k}]
        }
        lappend matrix $column
        set sum 0.0
        foreach a $column {
            set sum [expr {$sum + $a * $a}]
        }
        lappend norms [expr {sqrt($sum)}]
    }
    set rhs {}
    foreach y $ys {
        lappend rhs [expr {double($y)}]
    }

    # Reflect each column onto the diagonal
    set diagonal {}
    for {set k 0} {$k < $terms} {incr k} {
        set column [lindex $matrix $k]
        set sum 0.0
        for {set i $k} {$i < $rows} {incr i} {
            set sum [expr {$sum + [lindex $column $i] ** 2}]
        }
        set length [expr {sqrt($sum)}]
        if {$length <= 1e-12 * [lindex $norms $k]} {
            error "measure::poly_fit: the system is singular, the points hold too few distinct x for order $order"
        }
        set head [lindex $column $k]
        set alpha [expr {$head > 0 ? -$length : $length}]
        set reflector [list [expr {$head - $alpha}]]
        for {set i [expr {$k + 1}]} {$i < $rows} {incr i} {
            lappend reflector [lindex $column $i]
        }
        set scale 0.0
        foreach v $reflector {
            set scale [expr {$scale + $v * $v}]
        }
        for {set j $k} {$j < $terms} {incr j} {
            lset matrix $j [reflect [lindex $matrix $j] $reflector $scale $k]
        }
        set rhs [reflect $rhs $reflector $scale $k]
        lappend diagonal $alpha
    }

    # Solve the triangle from the bottom
    set coefficients [lrepeat $terms 0.0]
    for {set k [expr {$terms - 1}]} {$k >= 0} {incr k -1} {
        set sum [lindex $rhs $k]
        for {set j [expr {$k + 1}]} {$j < $terms} {incr j} {
            set sum [expr {$sum - [lindex $matrix $j $k] * [lindex $coefficients $j]}]
        }
        lset coefficients $k [expr {$sum / [lindex $diagonal $k]}]
    }
    return $coefficients
}

# Apply the reflection I - 2 v v' / (v' v) to rows FIRST and below of COLUMN
proc measure::reflect {column reflector scale first} {
    set dot 0.0
    set i $first
    foreach v $reflector {
        set dot [expr {$dot + $v * [lindex $column $i]}]
        incr i
    }
    set factor [expr {2.0 * $dot / $scale}]
    set i $first
    foreach v $reflector {
        lset column $i [expr {[lindex $column $i] - $factor * $v}]
        incr i
    }
    return $column
}

# Value at X of the polynomial with COEFFICIENTS, lowest order first
proc measure::poly_eval {coefficients x} {
    if {[llength $coefficients] == 0} {
        error "measure::poly_eval: no coefficients"
    }
    foreach value [concat $coefficients [list $x]] {
        if {![string is double -strict $value]} {
            error "measure::poly_eval: \"$value\" is not a number"
        }
    }
    set sum 0.0
    foreach coefficient [lreverse $coefficients] {
        set sum [expr {$sum * $x + $coefficient}]
    }
    return $sum
}

# Largest |value / reference - 1| in percent over two lists of equal length
proc measure::worst_error_pct {reference values} {
    check_pair measure::worst_error_pct $reference $values
    set worst 0.0
    foreach expected $reference value $values {
        if {$expected == 0} {
            error "measure::worst_error_pct: a reference value is zero"
        }
        set worst [expr {max($worst, abs($value / double($expected) - 1.0) * 100.0)}]
    }
    return $worst
}

# Largest |value / FINAL - 1| in percent from FROM to TO, above or below FINAL
proc measure::excursion_pct {times values from to final} {
    check_pair measure::excursion_pct $times $values
    if {![string is double -strict $final] || $final == 0} {
        error "measure::excursion_pct: the final value $final is zero or not a number"
    }
    set indexes [inside $times $from $to]
    if {[llength $indexes] == 0} {
        error "measure::excursion_pct: no samples from $from to $to"
    }
    set worst 0.0
    foreach i $indexes {
        set worst [expr {max($worst, abs([lindex $values $i] / double($final) - 1.0))}]
    }
    return [expr {$worst * 100.0}]
}
