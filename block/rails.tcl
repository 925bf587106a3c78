# openroad -exit block/rails.tcl : prove the power rails of the routed acc8.
# env: ODB.  PASS/FAIL lines:
#   check_power_grid on VPWR and VGND (no unconnected shape or instance);
#   pin-on-rail: every met1 shape of every instance's VPWR/VGND pin lies inside a
#   met1 rail of the net of the same name and touches no rail of the other net;
#   the same check on a damaged copy (one cell moved by one row, orientation
#   kept, so its VPWR lands on a VGND rail) must fail.
read_db $::env(ODB)
set block [ord::get_db_block]

proc rails {block} {
    set r {}
    foreach n {VPWR VGND} {
        set net [$block findNet $n]
        foreach sw [$net getSWires] {
            foreach b [$sw getWires] {
                if {[$b isVia]} continue
                if {[[$b getTechLayer] getName] ne "met1"} continue
                lappend r [list $n [$b xMin] [$b yMin] [$b xMax] [$b yMax]]
            }
        }
    }
    return $r
}
# instances whose VPWR/VGND met1 pin shapes are not on a rail of their own net
proc pin_on_rail {block} {
    set rails [rails $block]
    set bad {}; set nshapes 0
    foreach inst [$block getInsts] {
        set bb [$inst getBBox]
        set llx [$bb xMin]; set lly [$bb yMin]
        set W [[$inst getMaster] getWidth]; set H [[$inst getMaster] getHeight]
        set o [$inst getOrient]
        foreach it [$inst getITerms] {
            set pin [[$it getMTerm] getName]
            if {$pin ni {VPWR VGND}} continue
            set net [$it getNet]
            if {$net eq "NULL" || [$net getName] ne $pin} { lappend bad "[$inst getName]/$pin net [expr {$net eq {NULL} ? {none} : [$net getName]}]"; continue }
            foreach mp [[$it getMTerm] getMPins] {
                foreach g [$mp getGeometry] {
                    if {[$g getTechLayer] eq "NULL" || [[$g getTechLayer] getName] ne "met1"} continue
                    lassign [list [$g xMin] [$g yMin] [$g xMax] [$g yMax]] a0 b0 a1 b1
                    switch -- $o {
                        R0   { set x0 [expr {$llx+$a0}]; set x1 [expr {$llx+$a1}]; set y0 [expr {$lly+$b0}]; set y1 [expr {$lly+$b1}] }
                        MX   { set x0 [expr {$llx+$a0}]; set x1 [expr {$llx+$a1}]; set y0 [expr {$lly+$H-$b1}]; set y1 [expr {$lly+$H-$b0}] }
                        MY   { set x0 [expr {$llx+$W-$a1}]; set x1 [expr {$llx+$W-$a0}]; set y0 [expr {$lly+$b0}]; set y1 [expr {$lly+$b1}] }
                        R180 { set x0 [expr {$llx+$W-$a1}]; set x1 [expr {$llx+$W-$a0}]; set y0 [expr {$lly+$H-$b1}]; set y1 [expr {$lly+$H-$b0}] }
                        default { lappend bad "[$inst getName] orientation $o"; continue }
                    }
                    incr nshapes
                    set inside 0; set touch_other 0
                    foreach r $rails {
                        lassign $r rn rx0 ry0 rx1 ry1
                        set overlap [expr {$x0 < $rx1 && $x1 > $rx0 && $y0 < $ry1 && $y1 > $ry0}]
                        if {$rn ne $pin && $overlap} { set touch_other 1 }
                        if {$rn eq $pin && $x0 >= $rx0 && $x1 <= $rx1 && $y0 >= $ry0 && $y1 <= $ry1} { set inside 1 }
                    }
                    if {!$inside || $touch_other} { lappend bad "[$inst getName]/$pin ($x0 $y0 $x1 $y1)" }
                }
            }
        }
    }
    return [list $nshapes $bad]
}

foreach n {VPWR VGND} {
    if {[catch {check_power_grid -net $n} msg]} {
        puts "FAIL acc8 power_grid $n: $msg"
    } else {
        puts "PASS acc8 power_grid $n"
    }
}
lassign [pin_on_rail $block] nshapes bad
if {$nshapes == 0} {
    puts "FAIL acc8 pin_on_rail: no VPWR/VGND pin shapes found"
} elseif {[llength $bad]} {
    puts "FAIL acc8 pin_on_rail: [llength $bad] of $nshapes shapes off their rail: [lrange $bad 0 4]"
} else {
    puts "PASS acc8 pin_on_rail: $nshapes VPWR/VGND pin shapes, each on a rail of its own net"
}
# damage: the first error flop (double height) moved up one row with its orientation kept
set victim ""
foreach inst [$block getInsts] { if {[[$inst getMaster] getName] eq "me_edff_1"} { set victim $inst; break } }
if {$victim eq ""} { puts "FAIL acc8 pin_on_rail damage: no me_edff_1 in the block"; exit 0 }
lassign [$victim getLocation] vx vy
$victim setLocation $vx [expr {$vy + 2720}]
lassign [pin_on_rail $block] n2 bad2
if {[llength $bad2]} {
    puts "PASS acc8 pin_on_rail damage: an error flop (double height) moved one row is caught ([llength $bad2] shapes)"
} else {
    puts "FAIL acc8 pin_on_rail damage: an error flop (double height) moved one row was not caught"
}
