# Testbenches that shift devices by their nets

set root [file normalize [file join [file dirname [info script]] ..]]
set bench [lindex $argv 0]

proc fail {message} {
    global bench
    puts stderr "$bench: $message"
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

if {$bench ni {release wakeup_imbalance}} {
    puts stderr "usage: tclsh benches/shifted.tcl release|wakeup_imbalance"
    exit 2
}
foreach name {SIGNOFF_DIR SIGNOFF_HEADER SIGNOFF_NETLIST PDK_ROOT} {
    if {![info exists ::env($name)]} {
        fail "$name is not set, so this is not a run of signoff"
    }
}
set dir $::env(SIGNOFF_DIR)

# Shifted devices of both blocks
# Each is found by its cell, model and nets (drain and source in either order), where
# the instance path reaches that cell. An extraction splits a device into the fingers
# that its layout script draws, and the count found must equal that count.
#   name        cell            model         drain  gate  source  path               drawn
set devices {
    ma          sbg_mirror      sg13_lv_pmos  va     vg    vdd     xdut.xtop.xblock.xmirror  2
    mb          sbg_mirror      sg13_lv_pmos  vb     vg    vdd     xdut.xtop.xblock.xmirror  2
    ota         sbg_ota         sg13_lv_nmos  dp     inp   tail    xdut.xtop.xblock.xota     2
    copy        sbg_startup     sg13_lv_pmos  srep   vg    vdd     xrig.xstart               2
    comparator  sbg_startup     sg13_lv_nmos  sense  va    ctail   xrig.xstart               2
    ma          sbg_mirror_hv   sg13_hv_pmos  va     vg    vdd     xdut.xtop.xblock.xmirror  8
    mb          sbg_mirror_hv   sg13_hv_pmos  vb     vg    vdd     xdut.xtop.xblock.xmirror  8
    ota         sbg_ota_hv      sg13_hv_pmos  d1     inp   common  xdut.xtop.xblock.xota     16
    copy        sbg_startup_hv  sg13_hv_pmos  srep   vg    vdd     xrig.xstart               4
    comparator  sbg_startup_hv  sg13_hv_pmos  sense  va    ctail   xrig.xstart               2
}
set used {
    release           {ma mb ota copy comparator}
    wakeup_imbalance  {ma mb}
}

# Read the simulated netlists, the device lines and the view of every subcircuit
# signoff writes a comment naming an extraction above each extracted subcircuit.
set current ""
set extracted 0
foreach line [split [slurp $::env(SIGNOFF_NETLIST)] \n] {
    set line [string tolower [string trim $line]]
    if {[regexp {^\*\s*(\S+), extracted} $line]} {
        set extracted 1
        continue
    }
    if {[regexp {^\.subckt\s+(\S+)} $line -> current]} {
        set device_lines($current) {}
        set view($current) [expr {$extracted ? "extraction" : "schematic"}]
        set extracted 0
        continue
    }
    if {[regexp {^\.ends} $line]} {
        set current ""
        continue
    }
    if {$current ne "" && [regexp {^x} $line]} {
        lappend device_lines($current) [regexp -all -inline {\S+} $line]
    }
}

# Find each shifted device's fingers in the block that the configuration simulates
set found {}
set control "* Devices that the shifts reach, found by benches/shifted.tcl in the simulated netlists\n.control\n"
foreach {name cell model drain gate source path drawn} $devices {
    if {$name ni [dict get $used $bench] || ![info exists device_lines($cell)]} {
        continue
    }
    set fingers {}
    foreach device $device_lines($cell) {
        lassign $device instance d g s bulk device_model
        if {$device_model ne $model || $g ne $gate} {
            continue
        }
        if {($d eq $drain && $s eq $source) || ($d eq $source && $s eq $drain)} {
            lappend fingers $instance
        }
    }
    set expected [expr {$view($cell) eq "extraction" ? $drawn : 1}]
    if {[llength $fingers] != $expected} {
        fail "$name: [llength $fingers] devices on $drain $gate $source in the $view($cell) of $cell, where $expected are drawn"
    }
    puts "$bench: $name is [llength $fingers] device(s) in the $view($cell) of $cell ([join $fingers { }])"
    set ids {}
    set vto {}
    foreach instance $fingers {
        lappend ids "@n.$path.$instance.n$model\[ids\]"
        lappend vto "@n.$path.$instance.n$model\[delvto\]"
    }
    append control "set ${name}_ids = ( [join $ids { }] )\n"
    append control "set ${name}_sum = \"[join $ids +]\"\n"
    append control "set ${name}_vto = ( [join $vto { }] )\n"
    dict set found $name 1
}
foreach name [dict get $used $bench] {
    if {![dict exists $found $name]} {
        fail "no cell of the simulated netlists holds $name"
    }
}
append control ".endc\n"
spit $dir/devices.spice $control

# Write the deck from the testbench, with the kit's start-up file on one thread
set body [slurp $root/benches/$bench.sp]
set lines [split $body \n]
set body [join [lrange $lines 1 end] \n]
regsub -all -line {^\.include (circuits|benches)/} $body ".include $root/\\1/" body
set header ".include $::env(SIGNOFF_HEADER)\n.include $::env(SIGNOFF_NETLIST)\n"
spit $dir/$bench.sp "[lindex $lines 0]\n$header$body"
set init [slurp $::env(PDK_ROOT)/ihp-sg13g2/libs.tech/ngspice/.spiceinit]
spit $dir/.spiceinit "$init\nset num_threads=1\n"

# Run it in the run folder
puts "$bench: running $bench.sp"
set ::env(PDK) ihp-sg13g2
set here [pwd]
cd $dir
set failed [catch {exec ngspice -b $bench.sp > $bench.log 2>@1} message]
cd $here
set log [slurp $dir/$bench.log]
if {$failed} {
    fail "ngspice stopped on $bench.sp, see $dir/$bench.log"
}
if {[regexp -nocase -line {^.*(error|failed|singular|too small|no such).*$} $log line]} {
    fail "$bench.sp: [string trim $line]"
}

# Print the figures
if {$bench eq "release"} {
    foreach line [split $log \n] {
        if {[regexp {^release at } $line]} {
            puts $line
        }
    }
    foreach figure {low_pct high_pct} {
        if {![regexp -line "^$figure = (\\S+)\$" $log -> value] || ![string is double -strict $value]} {
            fail "$bench.log prints no $figure"
        }
        puts "$figure = $value"
    }
} else {
    if {[catch {exec tclsh $root/benches/post.tcl $bench 2>@1} output]} {
        fail "post.tcl: $output"
    }
    puts $output
}
