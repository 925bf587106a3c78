# The kit's KLayout deck (sky130A_mr.drc, feol beol offgrid on) on the cell's
# tap-flanked and array contexts built by flow/arrays.py from the cell's GDS.
# tclsh flow/drc_klayout.tcl <cell> ?gds?   -> build/<cell>/drc_klayout.txt
source [file join [file dirname [info script]] env.tcl]
lassign $argv cell gds report
need_cell $cell drc_klayout
set out [build_dir $cell]
if {$gds eq ""} { set gds $out/$cell.gds }
if {$report eq ""} { set report $out/drc_klayout.txt }
if {![file exists $gds]} { die $cell drc_klayout "no GDS $gds" }
set work [file dirname $report]/klayout_work
file mkdir $work
# a double-height cell (FIXED_BBOX of the .mag beside the GDS) gets the contexts of flow/contexts.tcl
set places {}
set mag [file rootname $gds].mag
if {[file exists $mag] && [regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [read_file $mag] -> bx1 by1 bx2 by2]
        && $by2 - $by1 > 2 * 272} {
    source $ROOT/flow/contexts.tcl
    set places $work/places.txt
    set t ""
    foreach ctx {taps array} {
        foreach p [ctx_places $ctx $cell [expr {($bx2 - $bx1) / 200.0}] $PDK] { append t "$ctx $p\n" }
    }
    write_file $places $t
}
if {[catch {exec klayout -b -r $ROOT/flow/arrays.py -rd cell_gds=$gds -rd kit_gds=$KIT_GDS \
        -rd cell=$cell -rd out=$work {*}[expr {$places eq "" ? {} : [list -rd places=$places]}] 2>@1} msg]} { die $cell drc_klayout "arrays.py: $msg" }
set deck $PDK/libs.tech/klayout/drc/sky130A_mr.drc
set f [open $report w]
foreach ctx {taps array} {
    set db $work/${cell}_$ctx.lyrdb
    file delete $db
    catch {exec klayout -b -r $deck -rd input=$work/${cell}_$ctx.gds -rd top_cell=${cell}_$ctx \
        -rd report=$db -rd feol=1 -rd beol=1 -rd offgrid=1 -rd thr=1 2>@1} msg
    if {![file exists $db]} { die $cell drc_klayout "deck wrote no report for $ctx: [string range $msg end-300 end]" }
    set xml [read [set fh [open $db]]]; close $fh
    # count <item> per category
    set n [regexp -all {<item>} $xml]
    puts $f "$ctx $n"
    foreach {m c} [regexp -all -inline {<item>\s*<tags/>\s*<category>'?([^<']+)'?</category>} $xml] {
        dict incr per $c
    }
    if {[info exists per]} { dict for {k v} $per { puts $f "  $v $k" }; unset per }
}
close $f
