# Placement of the check contexts of a double-height cell, shared by the Magic
# DRC (flow/drc_magic.tcl), the KLayout deck (flow/arrays.py via
# flow/drc_klayout.tcl) and the abutment extraction (flow/abut.tcl).
# Each placement is {cell x y orient}: (x, y) the lower left of the placed
# box, orient R0 or MX (mirrored about x, DEF FS), as a placer writes them.
#   taps:  the cell between two kit taps stacked in both rows it spans
#   array: a mixed array; unithd rows alternate R0/MX from a MX row at y = 0:
#     row 0 (MX)        single height: tap, kit cells, tap, kit cells, tap
#     rows 1-2          a double-height row R0: tap, kit cell, DH DH, tap, kit cell, DH, tap
#     rows 3-4          the same double-height row MX
#     row 5 (R0)        single height as row 0
#   the double-height cells abut each other, kit cells and taps at the sides,
#   and kit rows above and below; every kit cell sits in both rows a DH row spans.
set CTX_ROW 2.72
set CTX_TAP sky130_fd_sc_hd__tapvpwrvgnd_1
set CTX_KIT {sky130_fd_sc_hd__nand2_1 sky130_fd_sc_hd__dfxtp_1 sky130_fd_sc_hd__inv_1 sky130_fd_sc_hd__xor2_1 sky130_fd_sc_hd__o21ai_0}
set CTX_FILL sky130_fd_sc_hd__fill_1

# sizes {w h} of kit cells from the kit's cell LEF
proc ctx_kit_sizes {pdk} {
    set f [open $pdk/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef]
    set t [read $f]; close $f
    set s {}
    foreach l [split $t \n] {
        if {[regexp {^MACRO (\S+)} $l -> name]} continue
        if {[regexp {^\s+SIZE ([\d.]+) BY ([\d.]+)} $l -> x y] && ![dict exists $s $name]} { dict set s $name [list $x $y] }
    }
    return $s
}
proc ctx_kit_widths {pdk} {
    set w {}
    dict for {name s} [ctx_kit_sizes $pdk] { dict set w $name [lindex $s 0] }
    return $w
}

proc ctx_places {ctx cell w pdk} {
    global CTX_ROW CTX_TAP CTX_KIT CTX_FILL
    set kw [ctx_kit_widths $pdk]
    set r $CTX_ROW
    set P {}
    if {$ctx eq "taps"} {
        foreach x [list 0 [expr {0.46 + $w}]] {
            lappend P [list $CTX_TAP $x 0 R0] [list $CTX_TAP $x $r MX]
        }
        lappend P [list $cell 0.46 0 R0]
        return $P
    }
    # double-height rows
    set k1 [lindex $CTX_KIT 0]; set k2 [lindex $CTX_KIT 2]
    foreach {y o} [list $r R0 [expr {3 * $r}] MX] {
        set x 0.0
        foreach item [list tap $k1 dh dh tap $k2 dh tap] {
            if {$item eq "dh"} {
                lappend P [list $cell $x $y $o]; set x [expr {$x + $w}]
            } else {
                set c [expr {$item eq "tap" ? $CTX_TAP : $item}]
                lappend P [list $c $x $y R0] [list $c $x [expr {$y + $r}] MX]
                set x [expr {$x + [dict get $kw $c]}]
            }
        }
    }
    set W $x
    # single-height rows below (MX) and above (R0): taps at both ends and in the middle
    set mid [expr {round($W / 2 / 0.46) * 0.46}]
    foreach {y o} [list 0 MX [expr {5 * $r}] R0] {
        set x 0.0; set i 0
        lappend P [list $CTX_TAP 0 $y $o]; set x 0.46
        foreach stop [list $mid [expr {$W - 0.46}]] {
            # the kit cells in turn, each that still fits before the tap
            for {set tries 0} {$tries < [llength $CTX_KIT]} {incr tries} {
                set c [lindex $CTX_KIT [expr {$i % [llength $CTX_KIT]}]]
                incr i
                if {$x + [dict get $kw $c] > $stop + 1e-6} continue
                lappend P [list $c $x $y $o]; set x [expr {$x + [dict get $kw $c]}]; set tries -1
            }
            while {$x < $stop - 1e-6} { lappend P [list $CTX_FILL $x $y $o]; set x [expr {$x + 0.46}] }
            lappend P [list $CTX_TAP $x $y $o]; set x [expr {$x + 0.46}]
        }
    }
    set out {}
    foreach p $P { lassign $p c x y o; lappend out [list $c [format %.2f $x] [format %.2f $y] $o] }
    return $out
}

# The single-height array of flow/drc_magic.tcl and flow/arrays.py as
# placements (2 rows, the second MX; each row tap cell cell tap cell tap).
proc ctx_places_sh {cell w} {
    global CTX_ROW CTX_TAP
    set out {}
    foreach {y o} [list 0 R0 $CTX_ROW MX] {
        set x 0.0
        foreach item {tap cell cell tap cell tap} {
            set c [expr {$item eq "tap" ? $CTX_TAP : $cell}]
            lappend out [list $c [format %.2f $x] [format %.2f $y] $o]
            set x [expr {$x + ($item eq "tap" ? 0.46 : $w)}]
        }
    }
    return $out
}

# Contexts written as rows (a checker's file, tests/fixtures/c-05/rows.txt): one
# context a line, rows bottom to top separated by "/", items left to right: T the
# kit tap, C the cell, S a gap of the cell's width where a double-height cell
# below covers the row, any other name a kit cell; ":fn" mirrors an item left-right,
# ":mx" top-bottom.  Odd rows are mirrored about x as in a core row; a double-height
# cell spans its row and the next and is R0 unless ":mx".  The lines under the
# "# single height" or "# double height" heading that fits the cell are used.
# Returns {context cell x y orient} with contexts named rows1, rows2, ...
proc ctx_places_rows {text cell w h pdk} {
    global CTX_ROW CTX_TAP
    set kw [ctx_kit_widths $pdk]
    set dh [expr {$h > 1.5 * $CTX_ROW}]
    set out {}; set section ""; set n 0
    foreach line [split $text \n] {
        set line [string trim $line]
        if {[regexp {^#\s*(single|double) height} $line -> section]} continue
        if {$line eq "" || [string index $line 0] eq "#"} continue
        if {$section ne [expr {$dh ? "double" : "single"}]} continue
        set ctx rows[incr n]
        set r 0
        foreach row [split $line /] {
            set x 0.0
            foreach item $row {
                set flags [lassign [split $item :] name]
                if {$name eq "S"} { set x [expr {$x + $w}]; continue }
                set c [expr {$name eq "T" ? $CTX_TAP : $name eq "C" ? $cell : "sky130_fd_sc_hd__$name"}]
                if {$c ne $cell && ![dict exists $kw $c]} { error "rows: no kit cell $c" }
                set mx [expr {($c eq $cell && $dh) ? 0 : $r % 2}]
                set my 0
                foreach fl $flags {
                    switch -- $fl { mx { set mx [expr {!$mx}] } fn { set my 1 } default { error "rows: flag :$fl of $item" } }
                }
                set o [lindex {R0 MY MX R180} [expr {2 * $mx + $my}]]
                lappend out [list $ctx $c [format %.2f $x] [format %.2f [expr {$r * $CTX_ROW}]] $o]
                set x [expr {$x + ($c eq $cell ? $w : [dict get $kw $c])}]
            }
            incr r
        }
    }
    return $out
}
