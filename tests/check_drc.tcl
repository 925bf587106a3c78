# Verdicts from the DRC reports: Magic drc(full) and the kit's KLayout deck,
# zero errors in the tap-flanked and the array context.
# tclsh tests/check_drc.tcl <cell> magic|klayout ?report?
source [file join [file dirname [info script]] .. flow env.tcl]
lassign $argv cell tool report
if {$report eq ""} { set report [build_dir $cell]/drc_$tool.txt }
if {![file exists $report]} { die $cell drc_$tool "no report $report" }
set found [drc_report $report]
foreach c {taps array} {
    if {![dict exists $found $c]} { puts "FAIL $cell drc_$tool $c: context missing from $report"; continue }
    lassign [dict get $found $c] n rules
    if {$n == 0} {
        puts "PASS $cell drc_$tool $c: 0 errors"
    } else {
        puts "FAIL $cell drc_$tool $c: $n errors ([join [lrange $rules 0 4] {; }])"
    }
}
