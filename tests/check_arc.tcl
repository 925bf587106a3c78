# One arc per cell, chosen by the test from the cell's name (CRC32), is
# re-simulated at a point off the characterization grid (the middle of a grid
# cell of the slew x load table) and must land within 10 % of the Liberty
# table's bilinear interpolation there.
# tclsh tests/check_arc.tcl <cell> <corner> ?libfile?
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
package require zlib
lassign $argv cell corner libfile
if {$libfile eq ""} { set libfile $ROOT/lib/meterflop__$corner.lib }
need_cell $cell check_arc
source [cell_dir $cell]/$cell.bench
source $ROOT/flow/char/$bench(kind).tcl
lassign $CORNER($corner) lib temp vdd
# choice: output, table, and grid cell (i, j) from the name's checksum
set h [zlib crc32 $cell]
if {[info procs char_arcs] ne ""} {
    # the bench kind lists its arcs: {output related_pin table}
    set arcs [char_arcs]
    lassign [lindex $arcs [expr {$h % [llength $arcs]}]] out rel kind
} else {
    set outs {X X_N}; set kinds {cell_fall cell_rise}
    set out [lindex $outs [expr {$h % 2}]]
    set kind [lindex $kinds [expr {($h / 2) % 2}]]
    set rel CLK
}
set i [expr {($h / 4) % 4}]; set j [expr {($h / 16) % 4}]
set sl [expr {([lindex $char(slews) $i] + [lindex $char(slews) [expr {$i+1}]]) / 2.0}]
set ld [expr {([lindex $char(loads) $j] + [lindex $char(loads) [expr {$j+1}]]) / 2.0}]
if {[info exists ::env(ARC_CHOICE)]} { puts "$out $kind $i $j $rel"; exit }
# the table from the Liberty file
set txt [read_file $libfile]
set re_cell [format {\n  cell \(%s\) \{\n(.*?)\n  \}\n} $cell]
set re_pin [format {pin \(%s\) \{(.*?)\n    \}} $out]
set re_tab [format {%s \(delay_5x5\) \{\s*values \((.*?)\);} $kind]
if {![regexp $re_cell $txt -> body]} { puts "FAIL $cell arc: not in $libfile"; exit }
if {![regexp $re_pin $body -> pbody]} { puts "FAIL $cell arc: no pin $out"; exit }
# the first timing group of the pin related to $rel that holds the table
set vals ""
foreach {- tg} [regexp -all -inline {timing \(\) \{(.*?)\n      \}} $pbody] {
    if {[regexp "related_pin : \"$rel\";" $tg] && [regexp $re_tab $tg -> vals]} break
}
if {$vals eq ""} { puts "FAIL $cell arc: no $kind table for $rel->$out"; exit }
set t [regexp -all -inline {[-\d.]+} $vals]
set v00 [lindex $t [expr {$i*5+$j}]]; set v01 [lindex $t [expr {$i*5+$j+1}]]
set v10 [lindex $t [expr {($i+1)*5+$j}]]; set v11 [lindex $t [expr {($i+1)*5+$j+1}]]
set interp [expr {($v00 + $v01 + $v10 + $v11) / 4.0}]
# re-simulate that one point in one session
# a folder of this run's own: the damage suite re-simulates the same arc against a damaged table at the same time
set work [private_dir [build_dir $cell] arc_$corner]
spiceinit $work
set pex $ROOT/build/$cell/$cell.pex.spice
regsub -all {\n\+} [read_file $pex] " " p
regexp -line "^\\.subckt $cell (.*)\$" $p -> ports
char_deck $cell $pex $ports $corner $work/deck.cir
write_file $work/run.sp [char_point_control $cell $work/deck.cir $corner $sl $ld]
cd $work
catch {exec ngspice -b run.sp << "" 2>@1} log
write_file $work/ngspice.log $log
# env KEEP keeps the run's folder (deck, ngspice.log) for a look
cd $ROOT
if {![info exists ::env(KEEP)]} { file delete -force $work }
set res [ctl_results $log]
if {[info procs char_arc_value] ne ""} {
    if {[catch {char_arc_value $cell $res $out $rel $kind $ld $vdd} sim]} { puts "FAIL $cell arc $corner $rel->$out: $sim"; exit }
} else {
    lassign [point_values $cell $res 99 99 [string tolower $out] $ld $vdd] cf ft cr rt
    set sim [expr {$kind eq "cell_fall" ? $cf : $cr}]
}
set err [expr {abs($sim - $interp) / $sim}]
set msg [format "%s %s->%s %s at slew %.3f ns, load %.4f pF: simulated %.4f ns, table %.4f ns (%.1f %%)" $corner $rel $out $kind $sl $ld $sim $interp [expr {100*$err}]]
if {$err <= 0.10} { puts "PASS $cell arc $msg" } else { puts "FAIL $cell arc $msg, over 10 %" }
