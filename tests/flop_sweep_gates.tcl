# The gates of the flop bench's D-arrival sweep (ff_sweep in flow/benches/flop.tcl),
# each fed a sweep result just inside and just past its limit, for each D edge:
# shadow flops (me_edff_1's bench): an arrival missed by Q and not flagged before
# the window (t_lo later than t_q plus the search step), the first unflagged late
# arrival at or before the falling edge, a search end that does not hold; canary
# flops (me_canary_1's bench): the window narrower than bench(window_min).
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
# a sweep result in seconds, as ngspice's RES lines give it: t_q (last pass, first
# fail), t_lo and t_hi, per D edge (1 rising, 0 falling), the search step 2 ps
proc base {} {
    set r [dict create]
    foreach v {1 0} tq {-45e-12 -50e-12} thi {2.060e-9 2.090e-9} {
        dict set r c_tq$v $tq;                        dict set r c_tq${v}_res [expr {$tq + 2e-12}]
        dict set r c_tlo$v [expr {$tq + 2e-12}];      dict set r c_tlo${v}_res [expr {$tq + 4e-12}]
        dict set r c_thi$v $thi;                      dict set r c_thi${v}_res [expr {$thi + 2e-12}]
    }
    return $r
}
proc judge {label res want} {
    lassign [ff_sweep $res c] bad
    set hit [expr {$want eq "" ? [llength $bad] == 0 : [string match *$want* $bad]}]
    if {$hit} {
        puts "PASS flop_sweep_gates $label: [expr {$want eq "" ? "passes" : "fails: [lindex $bad 0]"}]"
    } else {
        puts "FAIL flop_sweep_gates $label: [expr {$want eq "" ? "fails: [lindex $bad 0]" : "does not fail ($want)"}]"
    }
}
source [cell_dir me_edff_1]/me_edff_1.bench
source $ROOT/flow/benches/flop.tcl
set high $bench(high)
judge "shadow, a sweep well inside every limit" [base] ""
foreach v {1 0} e {rising falling} {
    # t_lo: the first flagged arrival 0.5 ps inside / past the limit (t_q's first
    # failure + the 2 ps search step + 1 ps)
    foreach d {0.5e-12 1.5e-12} want [list "" "D $e arriving"] tag {inside past} {
        set r [base]
        set t [expr {[dict get $r c_tq${v}_res] + 2e-12 + $d}]
        dict set r c_tlo${v}_res $t; dict set r c_tlo$v [expr {$t - 2e-12}]
        judge "shadow, D $e, first flagged arrival just $tag the gap limit" $r $want
    }
    # t_hi: first unflagged late arrival 1 ps after / at the falling edge
    foreach t [list [expr {$high + 0.001}] $high] want [list "" "before the falling edge"] tag {after at} {
        set r [base]
        dict set r c_thi${v}_res [expr {$t*1e-9}]; dict set r c_thi$v [expr {$t*1e-9 - 2e-12}]
        judge "shadow, D $e, first unflagged late arrival $tag the falling edge" $r $want
    }
    foreach b {tq tlo thi} {
        foreach k {nopass failpass} want {"pass end of the search fails" "fail end of the search passes"} {
            set r [base]; dict set r c_$b${v}_$k 1
            judge "shadow, D $e, $b search: $k" $r $want
        }
    }
}
# the window's width (canary: bench(window_min) 0.03 ns), the window both edges share
unset bench
source [cell_dir me_canary_1]/me_canary_1.bench
source $ROOT/flow/benches/flop.tcl
foreach w [list [expr {$bench(window_min) + 0.001}] [expr {$bench(window_min) - 0.001}]] want [list "" "narrower than"] tag {wider narrower} {
    foreach v {1 0} e {rising falling} {
        set r [base]
        foreach u {1 0} { dict set r c_thi$u 1e-9 }
        set wlo [expr {max([dict get $r c_tlo1_res], [dict get $r c_tlo0_res])}]
        dict set r c_thi$v [expr {$wlo + $w*1e-9}]
        judge "canary, window ending on D $e just $tag than $bench(window_min) ns" $r $want
    }
}
