#!/usr/bin/env tclsh
# Crossing run of one testbench
#
# usage: tclsh scripts/crossing.tcl ?-core FILE? ?-block BLOCK? ?-rf SCALE? NAME BENCH PROCESS PASSIVES TEMP VDD VDD_CTL ?SEED? ?LOAD_W LOAD_L?
# Runs benches/BENCH.sp on transistors at a pairing of MOS corner, passive corner,
# temperature and supply that the locked corners leave out. FILE is the netlist of
# sbg_core, relative to the project root, by default the extraction that
# `signoff extract signoff/sbg_core.toml sbg_core` writes to build/extracted/sbg_core.spice.
# BLOCK is skybiasgen (the default) or skybiasgen_hv, whose configuration in signoff/
# names the cells and whose benches/select_BLOCK.spice picks the testbenches' fixture.
# Every other cell with a layout key in that configuration runs from its extraction in
# build/extracted/, which `make extract` writes.
# SEED picks the kit's mismatch models; LOAD_W and LOAD_L resize the next-stage load diode.
# SCALE lengthens every rppd segment of the output bank's gate filter Rf by that factor.

set usage "usage: crossing.tcl ?-core FILE? ?-block BLOCK? ?-rf SCALE? NAME BENCH PROCESS PASSIVES TEMP VDD VDD_CTL ?SEED? ?LOAD_W LOAD_L?"
set extracted build/extracted/sbg_core.spice
set core $extracted
set block skybiasgen
set rf ""

# Take the leading options
while {[string match -* [lindex $argv 0]]} {
    set option [lindex $argv 0]
    if {$option ni {-core -block -rf} || [llength $argv] < 2} {
        puts stderr "crossing.tcl: bad option $option\n$usage"
        exit 2
    }
    set [string range $option 1 end] [lindex $argv 1]
    set argv [lrange $argv 2 end]
}
if {$block ni {skybiasgen skybiasgen_hv}} {
    puts stderr "crossing.tcl: no block $block\n$usage"
    exit 2
}
if {$rf ne "" && (![string is double -strict $rf] || $rf <= 0)} {
    puts stderr "crossing.tcl: -rf takes a positive factor, not $rf\n$usage"
    exit 2
}
if {[llength $argv] < 7} {
    puts stderr $usage
    exit 2
}
lassign $argv name bench process passives temp vdd vdd_ctl seed load_w load_l
if {$seed eq "-"} {set seed ""}

set root [file normalize [file join [file dirname [info script]] ..]]
set pdk $::env(PDK_ROOT)/ihp-sg13g2
set models $pdk/libs.tech/ngspice/models
# Keep the Rf spread's runs apart, so that `make crossings` and `make rf-spread` can run at once
set run_dir $root/build/crossings/[expr {$rf ne "" ? "rf_spread/" : ""}]$block/$name/$bench[expr {$seed ne "" ? "-$seed" : ""}][expr {$rf ne "" ? "-rf$rf" : ""}]
set run "crossing $block $name $bench[expr {$seed ne "" ? " seed $seed" : ""}]"

# Read a file whole
proc slurp {path} {
    set f [open $path]
    set text [read $f]
    close $f
    return $text
}

# Name the core netlist for the summary
set core_path [file normalize [file join $root $core]]
if {$core_path eq [file normalize [file join $root $extracted]]} {
    set core_label extracted
} elseif {[string first $root/ $core_path] == 0} {
    set core_label [string range $core_path [string length $root/] end]
} else {
    set core_label $core_path
}

# Check the core netlist
# Stop rather than fall back to the schematic, so that no run passes off the schematic as the layout.
if {![file isfile $core_path]} {
    set hint [expr {$core_label eq "extracted" ? ", write it with `signoff extract signoff/sbg_core.toml sbg_core`" : ""}]
    puts stderr "$run: core netlist $core is missing$hint"
    exit 1
}
if {![regexp -nocase -line {^\s*\.subckt\s+sbg_core\s} [slurp $core_path]]} {
    puts stderr "$run: core netlist $core defines no subcircuit sbg_core"
    exit 1
}
file mkdir $run_dir

# Take the block's cells and supply range from its configuration and limits
set config [slurp $root/signoff/$block.toml]
if {![regexp -line {^cells = \[(.*)\]$} $config -> cell_list]} {
    puts stderr "$run: signoff/$block.toml lists no cells"
    exit 1
}
set cells [lsearch -all -inline -not [string map {\" "" , " "} $cell_list] sbg_core]

# Take each drawn block's extraction in place of its schematic
# A drawn block has no estimated wire loads left in its schematic, so it must never run as one.
set drawn {}
foreach {- cell} [regexp -all -inline -line {^\[\[cell\]\]\nname = "(\w+)"\nlayout = } $config] {
    if {$cell ne "sbg_core"} {
        lappend drawn $cell
    }
}
set netlists {}
foreach cell $cells {
    if {$cell ni $drawn} {
        lappend netlists $root/circuits/$cell.spice
        continue
    }
    set path $root/build/extracted/$cell.spice
    if {![file isfile $path]} {
        puts stderr "$run: $cell is drawn, but its extraction $path is missing, write it with `make extract`"
        exit 1
    }
    if {![regexp -nocase -line "^\\s*\\.subckt\\s+$cell\\s" [slurp $path]]} {
        puts stderr "$run: $path defines no subcircuit $cell"
        exit 1
    }
    lappend netlists $path
}
set drawn_label [expr {[llength $drawn] ? " [join $drawn ,]=extracted" : ""}]

# Scale Rf in a copy of the output bank's netlist
# Every rppd of the bank is a segment of Rf, and a bank with none fails the run.
if {$rf ne ""} {
    set bank [expr {$block eq "skybiasgen" ? "sbg_outbank" : "sbg_outbank_hv"}]
    set index [lsearch -glob $netlists */$bank.spice]
    if {$index < 0} {
        puts stderr "$run: no netlist of $bank to scale"
        exit 1
    }
    set segments 0
    set scaled {}
    foreach line [split [slurp [lindex $netlists $index]] \n] {
        if {[regexp -nocase {\srppd\s} $line]} {
            if {![regexp -nocase {(\sl=)([0-9.]+)u} $line -> key length]} {
                puts stderr "$run: no length in the Rf line \"$line\""
                exit 1
            }
            regsub -nocase {\sl=[0-9.]+u} $line " l=[format %.4f [expr {$length * $rf}]]u" line
            incr segments
        }
        lappend scaled $line
    }
    if {$segments == 0} {
        puts stderr "$run: $bank has no rppd segment to scale"
        exit 1
    }
    file mkdir $run_dir
    set f [open $run_dir/$bank.spice w]
    puts $f [join $scaled \n]
    close $f
    lset netlists $index $run_dir/$bank.spice
    append drawn_label " Rf=${rf}x$segments"
}
set limits [slurp $root/signoff/$block.limits.toml]
if {![regexp -line {vdd_min = ([0-9.]+), vdd_max = ([0-9.]+)} $limits -> vdd_min vdd_max]} {
    puts stderr "$run: signoff/$block.limits.toml gives no supply range"
    exit 1
}

# Choose the model sections
set suffix [expr {$seed ne "" ? "_mismatch" : ""}]
set header "* crossing $name: $process MOS, $passives passives, $temp C, $vdd V, core=$core_label$drawn_label\n"
append header ".lib $models/cornerMOSlv.lib mos_$process$suffix\n"
append header ".lib $models/cornerMOShv.lib mos_$process$suffix\n"
append header ".lib $models/cornerRES.lib res_$passives$suffix\n"
append header ".lib $models/cornerCAP.lib cap_$passives\n"
append header ".lib $models/cornerHBT.lib hbt_$passives$suffix\n"
append header ".lib $models/cornerDIO.lib dio_tt\n"
append header ".include $pdk/libs.ref/sg13g2_stdcell/spice/sg13g2_stdcell.spice\n"
append header ".option seed=[expr {$seed ne "" ? $seed : 1}]\n"
append header ".temp $temp\n.param vdd=$vdd\n.param vdd_ctl=$vdd_ctl\n"
append header ".param vdd_min=$vdd_min\n.param vdd_max=$vdd_max\n"
append header ".include $root/benches/select_$block.spice\n"

# Give the core and the cells first, because ngspice keeps a subcircuit's first definition
# and the fixture includes every leaf's schematic again.
append header ".include $core_path\n"
foreach netlist $netlists {
    append header ".include $netlist\n"
}

# Splice the bench after its title line, with project paths made absolute
set deck [slurp $root/benches/$bench.sp]
set title [lindex [split $deck \n] 0]
set body [join [lrange [split $deck \n] 1 end] \n]
regsub -all -line {^\.include (circuits|benches)/} $body ".include $root/\\1/" body
if {$load_w ne ""} {
    set fixture [slurp $root/benches/fixture.spice]
    set model [expr {$block eq "skybiasgen" ? "sg13_lv_nmos" : "sg13_hv_nmos"}]
    regsub -line "^(xmload OUT OUT 0 0 $model) w=\\S+ l=\\S+" $fixture "\\1 w=$load_w l=$load_l" fixture
    regsub -all -line {^\.include \.\./} $fixture ".include $root/" fixture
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
puts "$run core=$core_label$drawn_label: running in $run_dir"
cd $run_dir

# Line-buffer the output, since a note on stderr can otherwise land in the middle of a printed figure.
set failed [catch {exec stdbuf -oL ngspice -b run.sp > run.log 2>@1} message options]

# Run the bench's post script, as signoff does, where the block's configuration names one
set post ""
foreach entry [lrange [regexp -all -inline -indices -line {^\[\[bench\]\]$} $config] 0 end] {
    set start [lindex $entry 1]
    set next [string first "\n\[\[" $config $start]
    set entry_text [string range $config $start [expr {$next < 0 ? "end" : $next}]]
    if {[regexp -line "^name = \"$bench\"$" $entry_text] && [regexp -line {^post = "(.*)"$} $entry_text -> post]} {
        break
    }
}
if {!$failed && $post ne ""} {
    set ::env(SIGNOFF_DIR) $run_dir
    set ::env(SIGNOFF_VDD) $vdd
    set ::env(SIGNOFF_VDD_CTL) $vdd_ctl
    set ::env(SIGNOFF_VDD_MIN) $vdd_min
    set ::env(SIGNOFF_VDD_MAX) $vdd_max
    set ::env(SIGNOFF_TEMP) $temp
    cd $root
    set failed [catch {exec {*}$post >> $run_dir/run.log 2>@1} message options]
    cd $run_dir
}

# Read the figures
# Take a figure line whose value is no plain number, such as nan, as a failure rather than leave it out.
set log [slurp $run_dir/run.log]
set figures {}
set reason ""
foreach line [split $log \n] {
    if {![regexp {^([a-z_][a-z0-9_]*) = (\S+)\s*$} $line -> key value]} {
        continue
    }
    if {[regexp {^[-+]?([0-9]+\.?[0-9]*|\.[0-9]+)([eE][-+]?[0-9]+)?$} $value]} {
        lappend figures "$key=$value"
    } elseif {$reason eq ""} {
        set reason "unparsed figure \"$line\""
    }
}

# Find the reason of a failure
if {$failed} {
    set status [dict get $options -errorcode]
    switch [lindex $status 0] {
        CHILDSTATUS {set reason "ngspice or the post script exited with code [lindex $status 2]"}
        CHILDKILLED {set reason "ngspice or the post script was killed by [lindex $status 2]"}
        default {set reason "ngspice or the post script did not run, [lindex [split $message \n] 0]"}
    }
} elseif {[regexp -nocase -line {^.*(error|failed).*$} $log line]} {
    set reason "log reads \"[string trim $line]\""
} elseif {$reason eq "" && [llength $figures] == 0} {
    set reason "no figures in the log"
}

# Report the figures, or the failure
if {$reason ne ""} {
    puts "$run core=$core_label$drawn_label: FAILED to run, $reason, see $run_dir/run.log"
    exit 1
}
puts "$run core=$core_label$drawn_label: [join $figures { }]"
