# Model fit and check against the transistors

set root [file normalize [file join [file dirname [info script]] ..]]
source $root/benches/measure.tcl

foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST SIGNOFF_TEMP SIGNOFF_VDD PDK_ROOT} {
    if {![info exists ::env($name)]} {
        puts stderr "model: $name is not set"
        exit 1
    }
}
set dir $::env(SIGNOFF_DIR)
set corner_temp $::env(SIGNOFF_TEMP)
set vdd $::env(SIGNOFF_VDD)

# Temperatures of the fit and of the check
# The check sits between the fit points and at both ends of the range, so the model is
# judged where it was not fitted, extrapolation to 0 and 85 C included.
set fit_temps {5 25 45 65 80}
set check_temps {0 15 35 55 75 85}
set sweep_temps [lsort -real [concat $fit_temps $check_temps]]
set t0 27.0

proc fail {message} {
    puts stderr "model: $message"
    exit 1
}

proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

proc spit {path text} {
    set f [open $path w]
    puts -nonewline $f $text
    close $f
}

# Take a testbench's circuit, everything between its title and its control block
proc circuit_of {bench} {
    global root
    set lines [split [slurp $root/benches/$bench.sp] \n]
    set end [lsearch -regexp $lines {^\.control}]
    if {$end < 0} {
        fail "benches/$bench.sp has no control block"
    }
    set body [join [lrange $lines 1 [expr {$end - 1}]] \n]
    regsub -all -line {^\.include (circuits|benches)/} $body ".include $root/\\1/" body
    return $body
}

# Run one deck in the run folder, with the kit's start-up file on one thread
proc simulate {name deck} {
    global dir
    spit $dir/$name.sp $deck
    puts "model: running $name.sp"
    set ::env(PDK) ihp-sg13g2
    set here [pwd]
    cd $dir
    set failed [catch {exec ngspice -b $name.sp > $name.log 2>@1} message]
    cd $here
    set log [slurp $dir/$name.log]
    if {$failed} {
        fail "ngspice stopped on $name.sp, see $dir/$name.log"
    }
    if {[regexp -nocase -line {^.*(error|failed|singular|too small).*$} $log line]} {
        fail "$name.sp: [string trim $line]"
    }
    return $log
}

# Wake at each temperature and write the outputs
proc sweep_control {name temps} {
    set control "set wr_singlescale\n"
    foreach temp $temps {
        append control "option temp = $temp\ntran 1n 5u uic\n"
        append control "wrdata ${name}_[string map {. p} $temp] i(vm0) i(vm1) i(vm2) i(vm3)\n"
    }
    return $control
}

# Measure each output over the last microsecond of every point of a sweep
# A point short of 5 us, under 5 uA or with more than 0.1 % ripple did not settle in the
# 10 uA state, because the zero-current state and a limit cycle look like that.
proc sweep_currents {name temps} {
    global dir
    set currents {}
    foreach temp $temps {
        lassign [measure::read_table $dir/${name}_[string map {. p} $temp] 5] times iout0 iout1 iout2 iout3
        set reached [lindex $times end]
        if {$reached < 5e-6 - 1e-9} {
            fail "$name at $temp C stopped at $reached s"
        }
        set outputs {}
        foreach current [list $iout0 $iout1 $iout2 $iout3] {
            set average [measure::average $times $current 4e-6 5e-6]
            set ripple [measure::peak_to_peak $times $current 4e-6 5e-6]
            if {$average < 5e-6 || $ripple > 1e-3 * $average} {
                fail "$name at $temp C did not settle: $average A, ripple $ripple A"
            }
            lappend outputs $average
        }
        dict set currents $temp $outputs
    }
    return $currents
}

# Write the start-up file
set init [slurp $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
spit $dir/.spiceinit "$init\nset num_threads=1\n"
set header ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"

# Wake the transistors at each temperature
set deck "skybiasgen transistors over temperature\n$header[circuit_of drift]\n.control\n"
append deck "[sweep_control transistors $sweep_temps].endc\n.end\n"
simulate transistors $deck
set transistor_iout [sweep_currents transistors $sweep_temps]

# Fit I0 and a1 to a3 to the mean output at the fit temperatures
set offsets {}
set currents {}
foreach temp $fit_temps {
    lappend offsets [expr {$temp - $t0}]
    set outputs [dict get $transistor_iout $temp]
    lappend currents [expr {[::tcl::mathop::+ {*}$outputs] / 4.0}]
}
lassign [measure::poly_fit $offsets $currents 3] c0 c1 c2 c3
if {$c0 <= 0} {
    fail "fit gave I0 = $c0 A"
}
set i0 $c0
set a1 [expr {$c1 / $c0}]
set a2 [expr {$c2 / $c0}]
set a3 [expr {$c3 / $c0}]
puts [format "model: fit I0 %.5g A, a1 %.4g /K, a2 %.4g /K2, a3 %.4g /K3" $i0 $a1 $a2 $a3]

# Wake the transistors at the corner's temperature for tau and the supply currents
set deck "skybiasgen transistor wake-up\n$header[circuit_of wakeup]\n"
append deck ".save v(pd) i(vdd) i(vm0) i(vm1) i(vm2) i(vm3)\n.control\n"
append deck "set wr_singlescale\n"
append deck "tran 2n 12u uic\n"
append deck "let iown = -i(vdd) - i(vm0) - i(vm1) - i(vm2) - i(vm3)\n"
append deck "wrdata wake.dat v(pd) i(vm0) i(vdd) iown\n"
append deck ".endc\n.end\n"
simulate wake $deck
lassign [measure::read_table $dir/wake.dat 5] times pd iout ivdd iown
set edges [measure::falling_crossings $times $pd [expr {$vdd / 2.0}]]
if {[llength $edges] < 1} {
    fail "PD never fell through VDD/2 in the wake"
}
set edge [lindex $edges 0]
set final [measure::average $times $iout 11e-6 12e-6]
if {$final < 5e-6} {
    fail "the transistors did not wake at $corner_temp C: IOUT0 $final A"
}
set settle [measure::settle_time $times $iout $edge $final 0.01]
set tau [expr {$settle / log(100.0)}]
set iactive [measure::average $times $iown 11e-6 12e-6]
set ipd [expr {-[measure::average $times $ivdd 3e-6 5e-6]}]
puts [format "model: transistors settle in %.4g s, so tau %.4g s; active %.4g A, powered down %.4g A" \
    $settle $tau $iactive $ipd]

# Compile the module into the run folder
set osdi $dir/skybiasgen.osdi
if {[catch {exec openvaf $root/models/skybiasgen.va -o $osdi 2>@1} message]} {
    fail "openvaf: $message"
}
if {![file isfile $osdi]} {
    fail "openvaf wrote no $osdi"
}

# Sweep the model over 0 to 85 C in 5 C steps and at the corner's temperature
set model_temps {}
for {set temp 0} {$temp <= 85} {incr temp 5} {
    lappend model_temps $temp
}
if {[lsearch -real $model_temps $corner_temp] < 0} {
    lappend model_temps $corner_temp
}
set circuit [circuit_of drift]
set instance {^(xdut in vctl vdd pd iout0 iout1 iout2 iout3 o0 o1 o2 o3) tb_block$}
if {![regsub -line $instance $circuit {\1 tb_model} circuit]} {
    fail "benches/drift.sp has no tb_block instance to replace"
}
set card [format ".model sbgmodel skybiasgen_va i0=%.8g a1=%.8g a2=%.8g a3=%.8g t0=%g tau=%.8g iactive=%.8g ipd=%.8g" \
    $i0 $a1 $a2 $a3 $t0 $tau $iactive $ipd]
set deck "skybiasgen model over temperature\n$header$circuit\n$card\n.control\npre_osdi $osdi\n"
append deck "[sweep_control model $model_temps].endc\n.end\n"
simulate model $deck
set model_iout [sweep_currents model $model_temps]

# Compare at the check temperatures, every output
set reference {}
set values {}
foreach temp $check_temps {
    lappend reference {*}[dict get $transistor_iout $temp]
    lappend values {*}[dict get $model_iout $temp]
}
set err_pct [measure::worst_error_pct $reference $values]

# Drift of the model, and against the transistors over the same temperatures
set model_all {}
foreach temp [lsort -real [lrange $model_temps 0 17]] {
    lappend model_all [lindex [dict get $model_iout $temp] 0]
}
set model_same {}
set transistor_same {}
foreach temp $sweep_temps {
    lappend model_same [lindex [dict get $model_iout $temp] 0]
    lappend transistor_same [lindex [dict get $transistor_iout $temp] 0]
}
set drift_pct [measure::span_pct $model_all]
set transistor_drift_pct [measure::span_pct $transistor_same]
set drift_gap_pct [expr {abs([measure::span_pct $model_same] - $transistor_drift_pct)}]
set iout_ua [expr {[lindex [dict get $model_iout $corner_temp] 0] * 1e6}]

puts "err_pct = $err_pct"
puts "drift_pct = $drift_pct"
puts "transistor_drift_pct = $transistor_drift_pct"
puts "drift_gap_pct = $drift_gap_pct"
puts "iout_ua = $iout_ua"
puts "tau_ns = [expr {$tau * 1e9}]"
