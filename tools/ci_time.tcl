# reports/ci_time.md: `make test` from a clean clone on 2 cores (taskset -c 0,1,
# make -j2), wall time in all and the summed recipe time per stage.
# tclsh tools/ci_time.tcl   (takes a while: it is the whole sign-off)
set root [file normalize [file join [file dirname [info script]] ..]]
# tclsh tools/ci_time.tcl --from <timing log> <wall s> <make output>: the report of a
# run made the same way by hand (clean clone, TIMING_LOG, SHELL=tools/timed-shell)
set clone [file normalize $root/../meterflop-ci-time]
if {[lindex $argv 0] eq "--from"} {
    lassign $argv - log wall outfile note
    set out [exec cat $outfile]
    set clone ""
} else {
    file delete -force $clone
    exec git clone -q $root $clone
    set log $clone/timing.log
    set t0 [clock milliseconds]
    catch {exec env TIMING_LOG=$log taskset -c 0,1 make -C $clone --no-print-directory -j2 SHELL=$clone/tools/timed-shell test 2>@1} out
    file mkdir $root/build
    set fh [open $root/build/ci_time.out w]; puts -nonewline $fh $out; close $fh
    set wall [expr {([clock milliseconds] - $t0) / 1000.0}]
}
# the count line of tests/summary.tcl ("N passed, N failed"), wherever make's own lines put it
set summary "no count line in the output"
foreach l [split $out \n] { if {[regexp {^\d+ passed, \d+ failed$} $l]} { set summary $l } }
foreach line [split [string trim [exec cat $log]] \n] {
    lassign [split $line \t] secs cmd
    # the sub-make that runs the checks wraps the other lines: not a stage of its own
    if {[string match "make *" $cmd]} continue
    set stage other
    foreach {key name} {gen_layout.tcl layout stream_gds.tcl layout mag_gds.tcl mag-gds extract.tcl extraction netlist.tcl netlist lef.tcl lef
                        drc_magic DRC-Magic drc_klayout DRC-KLayout lvs.tcl LVS check_ports ports
                        simulate.tcl simulation characterize.tcl characterization margins.tcl margins
                        liberty.tcl liberty damage.tcl damage-suite resim.tcl re-measurement hold_check hold-check check_views views
                        comparator_delays comparator-delays originality originality lef_geometry lef-geometry bad_input bad-input setup.sh setup
                        derive_template template check_template template sync_mag mag-check block/run.tcl block} {
        if {[string first $key $cmd] >= 0} { set stage $name; break }
    }
    if {![info exists total] || ![dict exists $total $stage]} { dict set total $stage 0.0 }
    dict set total $stage [expr {[dict get $total $stage] + $secs}]
}
set md "# CI time\n\nMeasured by `tclsh tools/ci_time.tcl`: a clean clone, `taskset -c 0,1 make -j2 test` (2 cores), [clock format [clock seconds] -format %Y-%m-%d -gmt 1].\n\n"
append md "Wall time: [format %.0f $wall] s ([format %.1f [expr {$wall/60}]] min); result line: `$summary`.\n\n"
if {[info exists note] && $note ne ""} { append md "Conditions: $note\n\n" }
append md "Summed recipe time per stage (2 jobs run at once, so the sum exceeds the wall time):\n\n| stage | s |\n|---|---|\n"
foreach {k v} [lsort -stride 2 -index 1 -real -decreasing $total] { append md [format "| %s | %.0f |\n" $k $v] }
set fh [open $root/reports/ci_time.md w]; puts -nonewline $fh $md; close $fh
if {$clone ne ""} { file delete -force $clone }
puts "$wall s; $summary"
