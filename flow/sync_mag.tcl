# Compare (check) or copy (sync) the generated build/<cell>/<cell>.mag with the
# committed cells/<cell>/<cell>.mag.  Canonical form: Magic's "timestamp" line,
# which changes on every save, is left out; everything else must be equal.
# tclsh flow/sync_mag.tcl check|sync <cell>
source [file join [file dirname [info script]] env.tcl]
lassign $argv mode cell
need_cell $cell mag
set gen [build_dir $cell]/$cell.mag
set com [cell_dir $cell]/$cell.mag
if {![file exists $gen]} { die $cell mag "no generated $gen" }
set same [expr {[file exists $com] && [mag_canon $com] eq [mag_canon $gen]}]
if {$mode eq "sync"} {
    if {!$same} { file copy -force $gen $com }
} elseif {$same} {
    puts "PASS $cell mag: committed cells/$cell/$cell.mag equals the regenerated layout"
} else {
    puts "FAIL $cell mag: committed cells/$cell/$cell.mag differs from the regenerated layout (run make)"
}
