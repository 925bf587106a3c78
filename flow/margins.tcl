# Dynamic-node margins: one ngspice session per cell and corner on the extracted
# netlist with parasitics; the bench kind's flow/margin/<kind>.tcl names the
# nodes, stimuli and stated bounds.  Prints PASS/FAIL per margin and writes
# build/<cell>/margins_<corner>.dict.
# tclsh flow/margins.tcl <cell> <corner>...   (env OUT: the folder of another extraction, a damaged copy's)
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/corners.tcl
set cell [lindex $argv 0]
need_cell $cell margins
source [cell_dir $cell]/$cell.bench
if {![file exists $ROOT/flow/margin/$bench(kind).tcl]} { die $cell margins "no margin bench for kind $bench(kind)" }
source $ROOT/flow/margin/$bench(kind).tcl
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : [build_dir $cell]}]
set pex $out/$cell.pex.spice
regsub -all {\n\+} [read_file $pex] " " t
regexp -line "^\\.subckt $cell (.*)\$" $t -> ports
foreach corner [lrange $argv 1 end] {
    set work $out/margins_$corner
    file delete -force $work; file mkdir $work
    spiceinit $work
    write_file $work/run.sp [margin_control $cell $pex $ports $corner $work]
    cd $work
    set t0 [clock milliseconds]
    catch {exec ngspice -b run.sp << "" 2>@1} log
    write_file $work/ngspice.log $log
    set res [ctl_results $log]
    if {[catch {margin_check $cell $corner $res} m]} { die $cell margins "$corner: $m (see $work/ngspice.log)" }
    dict set m seconds [expr {([clock milliseconds] - $t0)/1000.0}]
    write_file $out/margins_$corner.dict $m
    foreach l [dict get $m lines] {
        lassign $l ok msg
        puts "[expr {$ok ? "PASS" : "FAIL"}] $cell margin $corner [lindex [split $msg :] 0]:[join [lrange [split $msg :] 1 end] :]"
    }
}
