# Simulation driver: one ngspice session per cell runs every corner, stimulus
# and operating point of the cell's bench on the extracted netlist with
# parasitics (build/<cell>/<cell>.pex.spice), then the bench checks the results
# and compares them with the cell's Verilog model (iverilog).
# tclsh flow/simulate.tcl <cell> ?pex.spice? ?tag?
# The bench kind is named in cells/<cell>/<cell>.bench; its procedures live in
# flow/benches/<kind>.tcl:  bench_decks, bench_control, bench_check.
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/corners.tcl
lassign $argv cell pex tag
need_cell $cell simulate
set out [build_dir $cell]
if {$pex eq ""} { set pex $out/$cell.pex.spice }
if {$tag eq ""} { set tag sim }
if {![file exists $pex]} { die $cell simulate "no extracted netlist $pex" }
set benchfile [cell_dir $cell]/$cell.bench
if {![file exists $benchfile]} { die $cell simulate "no bench file $benchfile" }
source $benchfile            ;# sets bench(kind) and bench parameters
source $ROOT/flow/benches/$bench(kind).tcl
# damage tests run a damaged copy at one corner
if {[info exists ::env(SIM_CORNERS)]} { set bench(corners) $::env(SIM_CORNERS) }

set work $out/${tag}_work
file delete -force $work
file mkdir $work
spiceinit $work

# port order of the extracted subckt, for positional instantiation
proc subckt_ports {file name} {
    set fh [open $file]
    set txt [read $fh]; close $fh
    regsub -all {\n\+} $txt " " txt
    if {![regexp -line "^\\.subckt $name (.*)\$" $txt -> ports]} { die $name simulate "no .subckt $name in $file" }
    return $ports
}
set ports [subckt_ports $pex $cell]

# the bench writes one deck per corner and stimulus and the control script
set control [bench_control $cell $pex $ports $work]
set fh [open $work/run.sp w]; puts $fh $control; close $fh
set t0 [clock milliseconds]
cd $work
catch {exec ngspice -b run.sp << "" 2>@1} log
set dt [expr {([clock milliseconds] - $t0) / 1000.0}]
set fh [open $work/ngspice.log w]; puts $fh $log; close $fh
# results: lines "RES name value"
set res [ctl_results $log]
if {[dict size $res] == 0} { die $cell simulate "ngspice gave no results (see $work/ngspice.log)" }
dict set res ngspice_seconds $dt
bench_check $cell $res $work $tag
