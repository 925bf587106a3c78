# The characterizers' leakage gate (leak_value in flow/corners.tcl): the mean supply
# current over the two windows of the hold must agree within LEAK(settle) (or
# LEAK(floor)) and be a current drawn from VPWR.  Fed window pairs just inside and
# just past the tolerance on each side and the floor, and a current of zero and of
# the wrong sign.
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
set vdd 1.8
set w2 -2.5e-10                  ;# A, as ngspice gives i(vpwr): negative out of the source
proc judge {label w1 w2 want} {
    set res [dict create s_w1 $w1 s_w2 $w2]
    set ok [expr {![catch {leak_value $res s $::vdd} v]}]
    if {$ok == $want} {
        puts "PASS leak_settle $label: [expr {$ok ? "accepted ([format %.4g $v] nW)" : "refused ($v)"}]"
    } else {
        puts "FAIL leak_settle $label: [expr {$ok ? "accepted" : "refused ($v)"}], should be [expr {$want ? "accepted" : "refused"}]"
    }
}
set s $LEAK(settle)
foreach {tag k want} [list "just inside, still falling" [expr {1 + 0.98*$s}] 1 \
                           "just past, still falling" [expr {1 + 1.02*$s}] 0 \
                           "just inside, still rising" [expr {1 - 0.98*$s}] 1 \
                           "just past, still rising" [expr {1 - 1.02*$s}] 0] {
    judge "first window x[format %.4f $k] of the second ($tag)" [expr {$k*$w2}] $w2 $want
}
# a small current: the windows may differ by the floor, not more
set wf [expr {-0.2 * $LEAK(floor) / $vdd * 1e-9}]
foreach {tag k want} {"just inside" 0.98 1 "just past" 1.02 0} {
    judge "a 0.2 x floor current, windows apart by $tag the floor" [expr {$wf - $k*$LEAK(floor) / $vdd * 1e-9}] $wf $want
}
judge "no current" 0 0 0
judge "current into VPWR" [expr {-$w2}] [expr {-$w2}] 0
