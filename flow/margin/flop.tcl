# Margins of the flops and latches (bench kind flop), per corner, 4 fF plus a
# kit inv_1 on every output (flow/benches/flop.tcl decks):
#  - hold: a value captured (edge at 2 ns), the clock stopped low (falls at
#    4 ns) or high, then D takes the other value 2 ns after the edge that
#    stopped the clock (a latch stopped high is transparent: there D stays), and
#    all is held for the leakage hold (flow/corners.tcl LEAK(hold), ms: the
#    nodes between off devices settle over that time): from D's change on, Q
#    (and Q_N) stay above hold_frac VDD / below (1 - hold_frac) VDD and the flag
#    stays low (no false report from leakage on the comparator's or detector's
#    dynamic nodes; a sense amplifier whose low side floats once D has turned
#    its input off loses the value, issue 33);
#  - flag hold (shadow, transition): an error made (D changes 1 ns after the
#    rising edge), then the clock stopped for hold_us in the flag's valid phase:
#    the flag stays above hold_frac VDD (the evaluated node is not restored by
#    leakage before it is read);
#  - decision threshold (cells with Q_N and no flag: sense-amplifier flops): D
#    held at a DC level through the rising edge, bisection on the level that
#    Q takes as 1; it must lie within thr_band of VDD/2 (an offset larger than
#    that would make a slow-edged or noisy D resolve wrong).
source [file join [file dirname [info script]] .. benches flop.tcl]
set margin(hold_us) 1.0
set margin(hold_frac) 0.9
set margin(thr_band) 0.25       ;# fraction of VDD around VDD/2
set margin(bisect) 9
set bench(bisect) $margin(bisect)   ;# depth of ctl_bisect here

# D after the change in the hold run of value v, clock stopped in phase ph
proc hold_d_after {v ph} {
    return [expr {($::bench(storage) eq "latch" && $ph eq "high") ? $v : !$v}]
}

proc margin_control {cell pex ports corner work} {
    global margin CORNER bench LEAK
    lassign $CORNER($corner) lib temp vdd
    set V $vdd
    set T [expr {$margin(hold_us)*1000}]
    set end [expr {$T + 10}]
    write_file $work/deck.cir [ff_deck $cell $pex $ports $corner margins {0 0 1 0} {0 0 1 0} {0 0 0.3 1}]
    set c "* $cell margins $corner\n.control\nset noaskquit\nsource $work/deck.cir\n"
    set rst [expr {$bench(reset) ne "" ? "alter @vrst\[pwl\] = \[ 0 0 0.3n 0 0.35n $V ${end}n $V \]\n" : ""}]
    set outs [ff_outputs]
    # hold: D = v from 0.5 ns, captured at 2 ns; clock low from 4 ns (phase low) or high from 2 ns
    # (phase high); D = !v from 4 ns (high) or 5 ns (low), where the cell must not follow it
    set H $LEAK(hold)
    foreach v {1 0} {
        foreach ph {low high} {
            set ck [expr {$ph eq "low" ? "0 0 1.95n 0 2.05n $V 3.95n $V 4.05n 0 ${H}m 0" : "0 0 1.95n 0 2.05n $V ${H}m $V"}]
            set td [expr {$ph eq "low" ? 5 : 4}]
            set w [hold_d_after $v $ph]
            append c "alter @vck\[pwl\] = \[ $ck \]\nalter @vd\[pwl\] = \[ 0 0 0.5n 0 0.55n [expr {$v*$V}] ${td}n [expr {$v*$V}] [expr {$td + 0.05}]n [expr {$w*$V}] ${H}m [expr {$w*$V}] \]\n$rst"
            append c "option method=gear\ntran 1n ${H}m 0 [expr {$H/100.0}]m\noption method=trap\n"
            foreach r $outs {
                append c [ctl_meas hold_${v}_${ph}_${r}_min min v([ff_node $r]) from=${td}n to=${H}m]
                append c [ctl_meas hold_${v}_${ph}_${r}_max max v([ff_node $r]) from=${td}n to=${H}m]
            }
        }
    }
    # flag hold: D = 0 captured at 2 ns, D -> 1 at 3 ns (1 ns after the rising edge)
    if {$bench(flag_rule) in {shadow transition}} {
        set ck [expr {$bench(flag_valid) eq "low" ? "0 0 1.95n 0 2.05n $V 3.95n $V 4.05n 0 ${end}n 0" : "0 0 1.95n 0 2.05n $V ${end}n $V"}]
        set from [expr {$bench(flag_valid) eq "low" ? 6 : 4}]
        append c "alter @vck\[pwl\] = \[ $ck \]\nalter @vd\[pwl\] = \[ 0 0 2.95n 0 3.05n $V ${end}n $V \]\n$rst"
        append c "tran 1n ${end}n\n[ctl_meas flaghold min v([ff_node flag]) from=${from}n to=${end}n]"
    }
    # decision threshold of a sense-amplifier flop: D at level x from 1 ns, edge at 2 ns; pass = Q high at 3.9 ns
    if {$bench(qn) ne "" && $bench(flag) eq ""} {
        append c "alter @vck\[pwl\] = \[ 0 0 1.95n 0 2.05n $V 3.95n $V 4.05n 0 10n 0 \]\n$rst"
        set run " alter @vd\[pwl\] = \[ 0 0 1n \$&mid 10n \$&mid \]\n tran 5p 4n 0 $bench(tmax)\n let qv = -1\n meas tran qv find v([ff_node q]) at=3.9n\n"
        append c [ctl_bisect thr $V 0 $run "qv > [expr {0.5*$V}]" 1]
    }
    append c "quit\n.endc\n.end\n"
    return $c
}

proc margin_check {cell corner res} {
    global margin CORNER bench LEAK
    lassign $CORNER($corner) lib temp vdd
    set hi [expr {$margin(hold_frac)*$vdd}]; set lo [expr {(1-$margin(hold_frac))*$vdd}]
    set out [dict create]; set lines {}
    foreach v {1 0} {
        foreach ph {low high} {
            set ok 1; set parts {}
            foreach r [ff_outputs] {
                set mn [dict get $res hold_${v}_${ph}_${r}_min]; set mx [dict get $res hold_${v}_${ph}_${r}_max]
                switch $r {
                    q  { set want $v }
                    qn { set want [expr {!$v}] }
                    flag { set want 0 }
                }
                # a flag in its non-valid phase is precharged low; in the valid phase it must stay low too
                set w [expr {$want ? $mn : $mx}]
                if {($want && $w < $hi) || (!$want && $w > $lo)} { set ok 0 }
                lappend parts [format "%s %s %.3f V" $bench($r) [expr {$want ? "min" : "max"}] $w]
                dict set out hold $v $ph $r $w
            }
            lappend lines [list $ok [format "hold: D=%d captured, clock stopped %s, then D=%d, for %g ms: %s (bounds %.3f / %.3f V)" $v $ph [hold_d_after $v $ph] $LEAK(hold) [join $parts ", "] $hi $lo]]
        }
    }
    if {[dict exists $res flaghold]} {
        set v [dict get $res flaghold]
        dict set out flaghold $v
        lappend lines [list [expr {$v >= $hi}] [format "flag hold: %s raised by data 1 ns after the rising edge, clock stopped %s for %.1f us: %s min %.3f V (bound %.3f V)" $bench(flag) $bench(flag_valid) $margin(hold_us) $bench(flag) $v $hi]]
    }
    if {[dict exists $res thr] || [dict exists $res thr_nopass]} {
        if {[dict exists $res thr_nopass] || [dict exists $res thr_failpass]} { error "decision threshold: D = VDD does not give Q = 1 or D = 0 does" }
        set x [expr {([dict get $res thr] + [dict get $res thr_res]) / 2.0}]
        dict set out threshold $x
        set off [expr {abs($x - $vdd/2.0)}]
        lappend lines [list [expr {$off <= $margin(thr_band)*$vdd}] [format "decision threshold: D level taken as 1 at the rising edge: %.3f V (%.0f mV from VDD/2; bound %.0f mV = %.0f %% VDD)" $x [expr {$off*1e3}] [expr {$margin(thr_band)*$vdd*1e3}] [expr {100*$margin(thr_band)}]]]
    }
    dict set out lines $lines
    return $out
}
