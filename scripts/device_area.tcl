#!/usr/bin/env tclsh
# Device area of the variant's undrawn blocks

# Read a SPICE size such as 16u or 0.15u in um
proc um {value} {
    if {![regexp {^([0-9.]+(e[-+]?[0-9]+)?)(u|n)?$} $value -> number -> unit]} {
        error "unreadable size $value"
    }
    return [expr {$unit eq "n" ? $number / 1000.0 : $number}]
}

set root [file normalize [file join [file dirname [info script]] ..]]
set suffix _hv
if {[llength $argv] > 1 || [lindex $argv 0] ni {"" skybiasgen_hv}} {
    puts stderr "usage: tclsh scripts/device_area.tcl ?skybiasgen_hv?"
    exit 2
}
set total 0.0
foreach cell [list sbg_ota$suffix sbg_mirror$suffix sbg_startup$suffix sbg_outbank$suffix] {
    set f [open $root/circuits/$cell.spice]
    set area 0.0
    set devices 0
    foreach line [split [read $f] \n] {
        if {![regexp -nocase {^x} $line]} continue
        if {![regexp {\sw=(\S+)} $line -> width] || ![regexp {\sl=(\S+)} $line -> length]} {
            puts stderr "device_area: no w and l in $cell: $line"
            exit 1
        }
        set area [expr {$area + [um $width] * [um $length]}]
        incr devices
    }
    close $f
    puts [format "%-15s %3d devices %8.1f um2" $cell $devices $area]
    set total [expr {$total + $area}]
}
puts [format "%-15s             %8.1f um2, W x L of every device summed, before spacing and routing" total $total]
