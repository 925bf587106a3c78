# Characterizer: one ngspice session per cell and corner on the extracted
# netlist with parasitics; the cell's bench kind names the arcs
# (flow/char/<kind>.tcl: char_deck, char_control, char_collect).
# tclsh flow/characterize.tcl <cell> <corner>  -> build/<cell>/char_<corner>.dict
# A kit cell measured beside ours (flow/peers/<cell>.bench names its pins):
# tclsh flow/characterize.tcl <kit cell> <corner> peer  -> build/kit/<cell>_char_<corner>.dict
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/corners.tcl
lassign $argv cell corner peer
if {$peer eq "peer"} {
    set out $ROOT/build/kit
    set pex $out/$cell.pex.spice
    set benchfile $ROOT/flow/peers/$cell.bench
    set dict $out/${cell}_char_$corner.dict
} else {
    need_cell $cell characterize
    set out [build_dir $cell]
    set pex $out/$cell.pex.spice
    set benchfile [cell_dir $cell]/$cell.bench
    set dict $out/char_$corner.dict
}
if {![info exists CORNER($corner)]} { die $cell characterize "unknown corner '$corner'" }
if {![file exists $pex]} { die $cell characterize "no extracted netlist $pex" }
source $benchfile
if {![file exists $ROOT/flow/char/$bench(kind).tcl]} { die $cell characterize "no characterizer for bench kind $bench(kind)" }
source $ROOT/flow/char/$bench(kind).tcl
regsub -all {\n\+} [read_file $pex] " " txt
regexp -line "^\\.subckt $cell (.*)\$" $txt -> ports
set work $out/[expr {$peer eq "peer" ? "${cell}_" : ""}]char_$corner
file delete -force $work
file mkdir $work
spiceinit $work
char_deck $cell $pex $ports $corner $work/deck.cir
write_file $work/run.sp [char_control $cell $work/deck.cir $corner]
cd $work
set t0 [clock milliseconds]
catch {exec ngspice -b run.sp << "" 2>@1} log
set secs [expr {([clock milliseconds] - $t0) / 1000.0}]
write_file $work/ngspice.log $log
set res [ctl_results $log]
if {[catch {char_collect $cell $corner $res} d]} { die $cell characterize "$corner: $d (see $work/ngspice.log)" }
dict set d seconds $secs
write_file $dict $d
puts "$cell $corner characterized in [format %.1f $secs] s"
