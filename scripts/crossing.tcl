#!/usr/bin/env tclsh
# Crossing run of one testbench
#
# usage: tclsh scripts/crossing.tcl NAME BENCH PROCESS PASSIVES TEMP VDD VDD_CTL ?SEED? ?LOAD_W LOAD_L?
# Runs benches/BENCH.sp on transistors at a pairing of MOS corner, passive corner,
# temperature and supply that the locked corners leave out. SEED picks the kit's
# mismatch models; LOAD_W and LOAD_L resize the next-stage load diode.

if {[llength $argv] < 7} {
    puts stderr "usage: crossing.tcl NAME BENCH PROCESS PASSIVES TEMP VDD VDD_CTL ?SEED? ?LOAD_W LOAD_L?"
    exit 2
}
lassign $argv name bench process passives temp vdd vdd_ctl seed load_w load_l
if {$seed eq "-"} {set seed ""}

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk $::env(PDK_ROOT)/ihp-sg13g2
set models $pdk/libs.tech/ngspice/models
set run_dir $root/build/crossings/$name/$bench[expr {$seed ne "" ? "-$seed" : ""}]
file mkdir $run_dir

# Read a file whole
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Choose the model sections
set suffix [expr {$seed ne "" ? "_mismatch" : ""}]
set header "* crossing $name: $process MOS, $passives passives, $temp C, $vdd V\n"
append header ".lib $models/cornerMOSlv.lib mos_$process$suffix\n"
append header ".lib $models/cornerMOShv.lib mos_$process\n"
append header ".lib $models/cornerRES.lib res_$passives$suffix\n"
append header ".lib $models/cornerCAP.lib cap_$passives\n"
append header ".lib $models/cornerHBT.lib hbt_$passives$suffix\n"
append header ".lib $models/cornerDIO.lib dio_tt\n"
append header ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
append header ".option seed=[expr {$seed ne "" ? $seed : 1}]\n"
append header ".temp $temp\n.param vdd=$vdd\n.param vdd_ctl=$vdd_ctl\n"
foreach cell {sbg_core sbg_ota sbg_mirror sbg_startup sbg_outbank} {
    append header ".include $root/circuits/$cell.spice\n"
}

# Splice the bench after its title line, with project paths made absolute
set deck [slurp $root/benches/$bench.sp]
set title [lindex [split $deck \n] 0]
set body [join [lrange [split $deck \n] 1 end] \n]
regsub -all -line {^\.include (circuits|benches)/} $body ".include $root/\\1/" body
if {$load_w ne ""} {
    set fixture [slurp $root/benches/fixture.spice]
    regsub -line {^(xmload OUT OUT 0 0 sg13_lv_nmos) w=\S+ l=\S+} $fixture "\\1 w=$load_w l=$load_l" fixture
    set f [open $run_dir/fixture.spice w]
    puts $f $fixture
    close $f
    regsub -all -line "^\\.include $root/benches/fixture.spice" $body ".include $run_dir/fixture.spice" body
}
set f [open $run_dir/run.sp w]
puts $f "$title\n$header$body"
close $f

# Run ngspice on one thread with the kit's start-up file
set init [slurp $pdk/libs.tech/ngspice/.spiceinit]
set f [open $run_dir/.spiceinit w]
puts $f "$init\nset num_threads=1"
close $f
set ::env(PDK) ihp-sg13g2
puts "crossing $name $bench: running in $run_dir"
cd $run_dir
set failed [catch {exec ngspice -b run.sp > run.log 2>@1} message]

# Report the figures, or the failure
set log [slurp $run_dir/run.log]
set figures {}
foreach line [split $log \n] {
    if {[regexp {^([a-z_]+) = ([-+0-9.eE]+)\s*$} $line -> key value]} {
        lappend figures "$key=$value"
    }
}
if {$failed || [regexp -nocase {error|failed} $log] || [llength $figures] == 0} {
    puts "crossing $name $bench[expr {$seed ne "" ? " seed $seed" : ""}]: FAILED to run, see $run_dir/run.log"
    exit 1
}
puts "crossing $name $bench[expr {$seed ne "" ? " seed $seed" : ""}]: [join $figures { }]"
