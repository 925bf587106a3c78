# Magic DRC, style drc(full), of a cell in context: between two kit taps, and in
# an abutment array (3 columns x 2 rows, second row flipped as a placer does,
# taps at both ends of each row and between the abutting pair and the third copy).  Each context is flattened before the check,
# so every error box in any cell counts.  Writes build/<cell>/drc_magic.txt:
#   <context> <count> then one line per rule.
# magic -dnull -noconsole -rcfile $MAGICRC flow/drc_magic.tcl   (env CELL, optional MAG=path)
source [file join [file dirname [info script]] env.tcl]
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
need_cell $cell drc_magic
set out [build_dir $cell]
set mag [expr {[info exists ::env(MAG)] ? $::env(MAG) : "$out/$cell.mag"}]
set report [expr {[info exists ::env(REPORT)] ? $::env(REPORT) : "$out/drc_magic.txt"}]
if {![file exists $mag]} { die $cell drc_magic "no layout $mag (run make CELL=$cell)" }
set work [file dirname $report]/drc_work
file mkdir $work
cd $work
addpath [file dirname $mag]
load [file rootname [file tail $mag]] -silent
set top [file rootname [file tail $mag]]
set bb [property FIXED_BBOX]
set w [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
set h 2.72

# place child cell c with its lower-left at (x, y); flip = mirror about x (DEF FS/MX)
proc place {c x y flip} {
    if {$flip} {
        getcell $c v child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + 2.72}]]
    } else {
        getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
}

proc check_flat {name} {
    flatten ${name}_flat
    load ${name}_flat
    select top cell
    set bb [box values]
    if {[lindex $bb 2] - [lindex $bb 0] <= 0} { die $::cell drc_magic "flattened $name is empty" }
    if {[info exists ::env(KEEP)]} { gds write $::work/${name}_flat.gds }
    drc style drc(full)
    drc check
    drc catchup
    set total 0
    set lines {}
    foreach {why boxes} [drc listall why] {
        incr total [llength $boxes]
        lappend lines "  [llength $boxes] $why"
    }
    return [list $total $lines]
}

set results {}
if {[lindex $bb 3] - [lindex $bb 1] > 2 * 272} {
    # double height: the contexts of flow/contexts.tcl (placements as a placer writes them)
    source $ROOT/flow/contexts.tcl
    foreach ctx {taps array} {
        load ${top}_$ctx -silent
        foreach p [ctx_places $ctx $top $w $PDK] {
            lassign $p c x y o
            set ch [expr {$c eq $top ? 5.44 : 2.72}]
            if {$o eq "MX"} {
                getcell $c v child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $ch}]]
            } else {
                getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
            }
        }
        lappend results $ctx {*}[list [check_flat ${top}_$ctx]]
    }
    set f [open $report w]
    foreach {ctx res} $results {
        lassign $res total lines
        puts $f "$ctx $total"
        foreach l $lines { puts $f $l }
    }
    close $f
    quit -noprompt
}
# context 1: tap | cell | tap
load ${top}_taps -silent
place $::TAP 0 0 0
place $top 0.46 0 0
place $::TAP [expr {0.46 + $w}] 0 0
lappend results taps {*}[list [check_flat ${top}_taps]]

# context 2: 2 rows x 3 columns, row 1 flipped; each row is tap cell cell tap cell tap:
# two copies abut, and every copy has a tap beside it (as tapcell's 14 um spacing
# gives for cells of a few um; a copy never lies more than its own width from a tap)
load ${top}_array -silent
for {set r 0} {$r < 2} {incr r} {
    set y [expr {$r * $h}]
    set x 0
    foreach item {tap cell cell tap cell tap} {
        if {$item eq "tap"} { place $::TAP $x $y $r; set x [expr {$x + 0.46}] } else { place $top $x $y $r; set x [expr {$x + $w}] }
    }
}
lappend results array {*}[list [check_flat ${top}_array]]

set f [open $report w]
foreach {ctx res} $results {
    lassign $res total lines
    puts $f "$ctx $total"
    foreach l $lines { puts $f $l }
}
close $f
quit -noprompt
