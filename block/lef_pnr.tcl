# tclsh block/lef_pnr.tcl <in.lef> <out.lef>
# The router's view of lib/meterflop.lef: the met2 straps inside signal pins
# become obstructions (OBS), so the detailed router reaches those pins on li1 or
# met1 only.  Conservative: every shape is still there, as pin or as blockage;
# the layout (GDS) is the library's, unchanged, and LVS checks the connections.
# Why: access on a pin's met2 strap puts a via pad within 0.14 of the cell's own
# met2 (strap 0.20 apart), a spacing violation the router does not repair.
lassign $argv in out
set h [open $in]; set lines [split [read $h] \n]; close $h
set res {}; set moved {}; set pin ""; set layer ""; set nmoved 0; set macro ""
foreach l $lines {
    set t [string trim $l]
    if {[regexp {^MACRO (\S+)} $t -> macro]} { set pin "" }
    if {[regexp {^PIN (\S+)} $t -> p]} { set pin $p; set layer "" }
    if {$pin ne "" && $t eq "END $pin"} { set pin ""; set layer "" }
    if {$pin ne "" && [regexp {^LAYER (\S+)} $t -> ly]} { set layer $ly }
    if {$pin ni {"" VPWR VGND VPB VNB} && $layer eq "met2" && [regexp {^(LAYER|RECT)} $t]} {
        if {[string match RECT* $t]} { lappend moved "        $t"; incr nmoved }
        continue
    }
    if {$t eq "END"} { set layer "" }
    if {$t eq "OBS" && [llength $moved]} {
        lappend res $l "      LAYER met2 ;" {*}$moved
        set moved {}
        continue
    }
    if {$t eq "END $macro" && [llength $moved]} {
        # a macro without OBS: give it one
        lappend res "  OBS" "      LAYER met2 ;" {*}$moved "  END"
        set moved {}
    }
    lappend res $l
}
set h [open $out w]; puts -nonewline $h [join $res \n]; close $h
puts "lef_pnr: $nmoved met2 pin rectangles made obstructions"
