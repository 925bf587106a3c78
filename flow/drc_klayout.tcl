# The kit's KLayout deck (sky130A_mr.drc, feol beol offgrid on) on the cell's
# tap-flanked and array contexts built by flow/arrays.py from the cell's GDS, or
# on the contexts of a placements file (lines "<context> <cell> x y orient").
# tclsh flow/drc_klayout.tcl <cell> ?gds? ?report? ?places?   -> build/<cell>/drc_klayout.txt
source [file join [file dirname [info script]] env.tcl]
lassign $argv cell gds report places_in
need_cell $cell drc_klayout
set out [build_dir $cell]
if {$gds eq ""} { set gds $out/$cell.gds }
if {$report eq ""} { set report $out/drc_klayout.txt }
if {![file exists $gds]} { die $cell drc_klayout "no GDS $gds" }
set work [file dirname $report]/klayout_work
file mkdir $work
source $ROOT/flow/contexts.tcl
# the cell's box: FIXED_BBOX of the .mag beside the GDS
set mag [file rootname $gds].mag
if {[set box [mag_box $mag]] eq ""} { die $cell drc_klayout "no FIXED_BBOX in $mag" }
lassign $box cw ch
# a double-height cell gets the contexts of flow/contexts.tcl
set P {}
if {$places_in ne ""} {
    foreach l [split [read_file $places_in] \n] { if {[llength $l]} { lappend P $l } }
} elseif {$ch > 1.5 * $CTX_ROW} {
    foreach ctx {taps array} {
        foreach p [ctx_places $ctx $cell $cw $PDK] { lappend P [list $ctx {*}$p] }
    }
}
set contexts {taps array}
set places ""
if {[llength $P]} {
    set contexts {}
    foreach p $P { if {[lindex $p 0] ni $contexts} { lappend contexts [lindex $p 0] } }
    # each placement with its box {w h}: the cell's, or the kit cell's LEF SIZE
    set ks [ctx_kit_sizes $PDK]
    set t ""
    foreach p $P {
        lassign $p ctx c
        append t "$p [expr {$c eq $cell ? [list $cw $ch] : [dict get $ks $c]}]\n"
    }
    set places $work/places.txt
    write_file $places $t
}
if {[catch {exec klayout -b -r $ROOT/flow/arrays.py -rd cell_gds=$gds -rd kit_gds=$KIT_GDS -rd cell=$cell \
        -rd out=$work {*}[expr {$places eq "" ? {} : [list -rd places=$places]}] 2>@1} msg]} { die $cell drc_klayout "arrays.py: $msg" }
set deck $PDK/libs.tech/klayout/drc/sky130A_mr.drc
set f [open $report w]
foreach ctx $contexts {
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
