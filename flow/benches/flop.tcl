# Bench for the flops and latches (bench kind flop): edge-triggered error flops
# (shadow latch + comparator, flag ERR), canary flops (flag WARN), the
# transition-detecting latch (flag ERR) and sense-amplifier flops (Q, Q_N).
# The cell's .bench names its pins and rule (see cells/me_edff_1/me_edff_1.bench):
#   storage edge|latch, clock, data, q, qn, reset, flag, flag_rule
#   shadow|canary|transition, flag_valid low|high, probe (shadow latch node).
# Clock: period 4 ns, rising edges (50 %) at 2 + 4k ns, high for 2 ns.
# Load on every output: 4 fF plus the input of a kit inv_1.
# One ngspice session runs both corners:
#  1. vector: 12 cycles of data arriving 1.5 ns before the edge, with (shadow,
#     transition) two cycles whose data changes again 1 ns after the rising
#     edge, and (reset) RESET_B low at the start and in the low phase of cycle
#     6; Q, Q_N and the flag sampled 0.1 ns before every clock edge and compared
#     with the function (computed here from the events) and the Verilog model.
#  2. D-arrival sweep (bisection, relative to the rising edge at 6 ns; latch:
#     the Q boundary relative to the falling edge at 8 ns), for D rising and for
#     D falling: t_q, the latest arrival that Q still takes; the flag window
#     [t_lo, t_hi] of arrivals that raise the flag; then arrivals at -1 ns and at
#     the windows' middle for D rising and falling.  The window reported is the
#     one both D edges share.
# Checks, per corner: every vector sample right (high > 0.8 VDD, low < 0.2 VDD)
# and equal to the model; early data (-1 ns) leaves the flag low and Q right;
# at the window's middle the flag is high and the recovery value is right (the
# shadow latch for shadow, Q for canary and transition); the window is at least
# bench(window_min) ns wide; shadow, for each D edge: the window starts no later
# than Q starts to miss (t_lo <= t_q + resolution) and ends after the falling
# edge (the first unflagged late arrival is later than bench(high)): no arrival
# before the falling edge is both missed and unflagged.

set bench(corners) {tt_025C_1v80 ss_100C_1v60}
set bench(edge) 0.1            ;# ns, 0-100 % edges of the vector and sweeps
set bench(period) 4.0
set bench(high) 2.0
set bench(bisect) 8
set bench(tmax) 20p
foreach {k v} {storage edge qn "" reset "" flag "" flag_rule "" flag_valid low probe ""} {
    if {![info exists bench($k)]} { set bench($k) $v }
}
if {![info exists bench(window_min)]} {
    set bench(window_min) [dict get {shadow 1.0 canary 0.03 transition 1.0 "" 0} $bench(flag_rule)]
}

# node names of the bench's pins (ngspice lower-cases)
proc ff_node {role} { return [string tolower $::bench($role)] }
proc ff_outputs {} {
    set o [list q]
    foreach r {qn flag} { if {$::bench($r) ne ""} { lappend o $r } }
    return $o
}
proc ff_pwl {pts} {
    set o {}
    foreach {t v} $pts { lappend o [format %.6gn $t] [format %.6g $v] }
    return "PWL([join $o { }])"
}

# deck text: models, supplies, DUT, loads; sources of clock, data, reset given as PWL points
# gate_load 0: outputs loaded by the capacitors alone (characterization: the
# table's load is all there is, and VPWR feeds the cell alone)
proc ff_deck {cell pex ports corner title clk d rst {gate_load 1}} {
    global CORNER bench
    lassign $CORNER($corner) lib temp vdd
    set special [string match *special_nfet* [read_file $pex]]
    set t "* $cell $corner $title\n.include [model_file $lib $special]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n"
    append t ".temp $temp\n.option gmin=1e-15\nVPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append t "VCK [ff_node clock] 0 [ff_pwl $clk]\nVD [ff_node data] 0 [ff_pwl $d]\n"
    if {$bench(reset) ne ""} { append t "VRST [ff_node reset] 0 [ff_pwl $rst]\n" }
    append t "XDUT [string tolower $ports] $cell\n"
    foreach r [ff_outputs] {
        set n [ff_node $r]
        append t "C$n $n 0 4f\n"
        if {$gate_load} { append t "XL$n $n vgnd vnb vpb vpwr ld_$n sky130_fd_sc_hd__inv_1\n" }
    }
    return "$t.end\n"
}

# clock PWL points for ncyc cycles (rising 50 % at 2 + 4k)
proc ff_clock {ncyc vdd} {
    global bench
    set e [expr {$bench(edge)/2.0}]
    set p [list 0 0]
    for {set k 0} {$k < $ncyc} {incr k} {
        set r [expr {2 + $bench(period)*$k}]
        set f [expr {$r + $bench(high)}]
        lappend p [expr {$r-$e}] 0 [expr {$r+$e}] $vdd [expr {$f-$e}] $vdd [expr {$f+$e}] 0
    }
    return $p
}
# PWL points of a pin from logic events {t v ...}
proc ff_levels {ev vdd} {
    global bench
    set e [expr {$bench(edge)/2.0}]
    set p [list 0 [expr {[lindex $ev 1]*$vdd}]]
    set last [lindex $ev 1]
    foreach {t v} [lrange $ev 2 end] {
        lappend p [expr {$t-$e}] [expr {$last*$vdd}] [expr {$t+$e}] [expr {$v*$vdd}]
        set last $v
    }
    return $p
}

# ---- the vector
set bench(ncyc) 12
set bench(pattern) {1 1 0 1 0 0 1 0 1 1 0 0}
set bench(late) {3 8}        ;# cycles whose data changes again 1 ns after the rising edge
proc ff_vector_events {} {
    global bench
    set d [list 0 0]; set r [list 0 0]
    set late [expr {$bench(flag_rule) in {shadow transition} || $bench(storage) eq "latch"}]
    for {set k 0} {$k < $bench(ncyc)} {incr k} {
        set t [expr {2 + $bench(period)*$k}]
        set v [lindex $bench(pattern) $k]
        lappend d [expr {$t - 1.5}] $v
        if {$late && $k in $bench(late)} { lappend d [expr {$t + 1.0}] [expr {!$v}] }
    }
    if {$bench(reset) ne ""} {
        set t6 [expr {2 + $bench(period)*6}]
        set r [list 0 0 1.0 1 [expr {$t6 + 2.5}] 0 [expr {$t6 + 3.0}] 1]
    }
    return [list $d $r]
}
# sample times: 0.1 ns before each falling and rising edge
proc ff_samples {} {
    global bench
    set s {}
    for {set k 0} {$k < $bench(ncyc)} {incr k} {
        set t [expr {2 + $bench(period)*$k}]
        lappend s [expr {$t + $bench(high) - 0.1}] [expr {$t + $bench(period) - 0.1}]
    }
    return $s
}
# the function at each sample, from the events (independent of the Verilog model)
proc ff_expected {} {
    global bench
    lassign [ff_vector_events] dev rev
    set ev {}
    foreach {t v} $dev { lappend ev [list $t D $v] }
    if {$bench(reset) ne ""} { foreach {t v} $rev { lappend ev [list $t R $v] } }
    for {set k 0} {$k < $bench(ncyc)} {incr k} {
        set t [expr {2 + $bench(period)*$k}]
        lappend ev [list $t C 1] [list [expr {$t + $bench(high)}] C 0]
    }
    set ev [lsort -real -index 0 $ev]
    set want {}
    foreach ts [ff_samples] {
        set D 0; set C 0; set R [expr {$bench(reset) eq ""}]; set Q x; set SH x; set F 0
        foreach e $ev {
            lassign $e t p v
            if {$t > $ts} break
            switch $p {
                D { set D $v; if {$C && $bench(storage) eq "latch" && $R} { set F 1 } }
                C { set C $v; if {$v && $bench(storage) eq "edge" && $R} { set Q $D }; if {!$v} { set F 0 } }
                R { set R $v }
            }
            if {!$R} { set Q 0; set SH 0 }
            if {$C && $R} { set SH $D; if {$bench(storage) eq "latch"} { set Q $D } }
        }
        switch $bench(flag_rule) {
            shadow { set f [expr {$C || $Q eq "x" || $SH eq "x" ? 0 : ($Q != $SH)}] }
            transition { set f [expr {$C ? $F : 0}] }
            default { set f 0 }
        }
        set qn [expr {$Q eq "x" ? "x" : !$Q}]
        lappend want [list $Q $qn $f]
    }
    return $want
}

proc bench_control {cell pex ports work} {
    global bench CORNER
    set ctl "* $cell flop bench, one ngspice session\n.control\nset noaskquit\n"
    lassign [ff_vector_events] dev rev
    set tstop [expr {2 + $bench(period)*$bench(ncyc)}]
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set V $vdd; set vh [expr {$vdd/2.0}]
        set f $work/${corner}_vector.cir
        write_file $f [ff_deck $cell $pex $ports $corner vector [ff_clock $bench(ncyc) $V] [ff_levels $dev $V] [ff_levels $rev $V]]
        append ctl "source $f\ntran 2p ${tstop}n 0 $bench(tmax)\n"
        set k 0
        foreach ts [ff_samples] {
            foreach r [ff_outputs] { append ctl [ctl_meas ${corner}_${r}_$k find v([ff_node $r]) at=${ts}n] }
            incr k
        }
        # delays on the vector: cycle 2 captures 0 after 1 (Q falls), cycle 3 captures 1 (rises);
        # cycle 3's late data (shadow, transition: D falls 1 ns after the edge) gives the flag's rise
        set ck [ff_node clock]
        set t3 [expr {2 + 3*$bench(period)}]
        set dels [list clkq_fall $ck [expr {$t3 - $bench(period)}] q fall clkq_rise $ck $t3 q rise]
        if {$bench(storage) eq "latch"} { lappend dels dq_fall [ff_node data] [expr {$t3 + 1.0}] q fall }
        if {$bench(flag_rule) eq "shadow"} { lappend dels clkf_rise $ck [expr {$t3 + $bench(high)}] [ff_node flag] rise }
        if {$bench(flag_rule) eq "transition"} { lappend dels df_rise [ff_node data] [expr {$t3 + 1.0}] [ff_node flag] rise }
        foreach {name src t out dir} $dels {
            append ctl [ctl_meas ${corner}_${name}_tin when v($src)=$vh td=[expr {$t - 0.5}]n]
            append ctl [ctl_meas ${corner}_${name}_tq when v($out)=$vh $dir=1 td=[expr {$t - 0.5}]n]
        }
        append ctl [ctl_meas ${corner}_qsup integ i(vpwr) from=0 to=${tstop}n]
        # the sweep: cycle 0 captures !v (D at 0.5 ns), D -> v at 6 ns + td
        set e [expr {$bench(edge)/2.0}]
        set f $work/${corner}_sweep.cir
        write_file $f [ff_deck $cell $pex $ports $corner sweep [ff_clock 2 $V] {0 0 20 0} {0 0 0.5 0 0.55 1 20 1}]
        append ctl "source $f\n"
        set tq_ref [expr {$bench(storage) eq "latch" ? 8.0 : 6.0}]
        set tf [expr {$bench(flag_valid) eq "high" ? 7.9 : 9.9}]
        foreach v {1 0} {
            set a [expr {(1-$v)*$V}]; set b [expr {$v*$V}]
            set run($v) " let t1 = REF + mid - ${e}e-9\n let t2 = t1 + [expr {2*$e}]e-9\n alter @vd\[pwl\] = \[ 0 $a \$&t1 $a \$&t2 $b 20n $b \]\n tran 5p 10.5n 0 $bench(tmax)\n"
            append run($v) " let qv = -1\n meas tran qv find v(q) at=9.9n\n"
            if {$bench(flag) ne ""} { append run($v) " let fv = -1\n meas tran fv find v([ff_node flag]) at=${tf}n\n" }
            if {$bench(probe) ne ""} { append run($v) " let pv = -1\n meas tran pv find v(xdut.[string tolower $bench(probe)]) at=9.9n\n" }
            set qok($v) [expr {$v ? "qv > [expr {0.8*$V}]" : "qv < [expr {0.2*$V}]"}]
            set pok($v) [expr {$v ? "pv > [expr {0.8*$V}]" : "pv < [expr {0.2*$V}]"}]
        }
        set fon "fv > [expr {0.8*$V}]"; set foff "fv < [expr {0.2*$V}]"
        # per D edge v (1 rising, 0 falling): t_q, the latest arrival (relative to tq_ref)
        # that Q takes, and the flag window [t_lo, t_hi] of arrivals that raise the flag
        foreach v {1 0} {
            append ctl [ctl_bisect ${corner}_tq$v -1.0e-9 0.5e-9 [string map [list REF ${tq_ref}e-9] $run($v)] $qok($v) 1]
            if {$bench(flag) eq ""} continue
            set r [string map {REF 6e-9} $run($v)]
            if {$bench(flag_rule) eq "canary"} {
                append ctl "let tqm = \$${corner}_tq${v}_v - 20e-12\nset tqm = \"\$&tqm\"\nlet tqp = \$${corner}_tq${v}_v + 300e-12\nset tqp = \"\$&tqp\"\n"
                append ctl [ctl_bisect ${corner}_tlo$v -1.0e-9 \$tqm $r $foff 1]
                append ctl [ctl_bisect ${corner}_thi$v \$tqm \$tqp $r $fon 1]
            } else {
                append ctl [ctl_bisect ${corner}_tlo$v -1.0e-9 1.0e-9 $r $foff 1]
                append ctl [ctl_bisect ${corner}_thi$v 1.0e-9 [expr {$bench(high) + 0.5}]e-9 $r $fon 1]
            }
        }
        if {$bench(flag) ne ""} {
            # the middle of both edges' windows and the early point, D rising and falling
            append ctl "let tmid = (\$${corner}_tlo1_v + \$${corner}_tlo0_v + \$${corner}_thi1_v + \$${corner}_thi0_v) / 4\nset tmid = \"\$&tmid\"\necho RES ${corner}_tmid \$tmid\n"
            foreach v {1 0} {
                foreach {pt at} {early -1.0e-9 mid \$tmid} {
                    append ctl "let mid = $at\n[string map {REF 6e-9} $run($v)]echo RES ${corner}_${pt}${v}_q \$&qv\necho RES ${corner}_${pt}${v}_f \$&fv\n"
                    if {$bench(probe) ne ""} { append ctl "echo RES ${corner}_${pt}${v}_p \$&pv\n" }
                }
            }
        }
    }
    append ctl "quit\n.endc\n.end\n"
    return $ctl
}

proc ff_delay_names {} {
    global bench
    set n {clkq_fall clkq_rise}
    if {$bench(storage) eq "latch"} { lappend n dq_fall }
    if {$bench(flag_rule) eq "shadow"} { lappend n clkf_rise }
    if {$bench(flag_rule) eq "transition"} { lappend n df_rise }
    return $n
}

# Verilog model on the same events: {Q QN F} per sample
proc ff_model {cell work} {
    global bench
    lassign [ff_vector_events] dev rev
    set P(clock) $bench(clock); set P(data) $bench(data)
    set tb "`timescale 1ns/1ps\nmodule tb;\nreg $bench(clock), $bench(data)[expr {$bench(reset) ne "" ? ", $bench(reset)" : ""}];\n"
    set conn [list ".$bench(clock)($bench(clock))" ".$bench(data)($bench(data))"]
    if {$bench(reset) ne ""} { lappend conn ".$bench(reset)($bench(reset))" }
    foreach r {q qn flag} {
        if {$bench($r) eq ""} { append tb "wire w_$r = 1'b0;\n"; continue }
        append tb "wire w_$r;\n"; lappend conn ".$bench($r)(w_$r)"
    }
    append tb "$cell dut([join $conn {, }]);\n"
    append tb "initial begin $bench(clock) = 0; $bench(data) = [lindex $dev 1];[expr {$bench(reset) ne "" ? " $bench(reset) = [lindex $rev 1];" : ""}] end\n"
    foreach {t x} [lrange $dev 2 end] { append tb "initial #$t $bench(data) = 1'b$x;\n" }
    if {$bench(reset) ne ""} { foreach {t x} [lrange $rev 2 end] { append tb "initial #$t $bench(reset) = 1'b$x;\n" } }
    for {set k 0} {$k < $bench(ncyc)} {incr k} {
        set t [expr {2 + $bench(period)*$k}]
        append tb "initial #$t $bench(clock) = 1'b1;\ninitial #[expr {$t + $bench(high)}] $bench(clock) = 1'b0;\n"
    }
    set k 0
    foreach ts [ff_samples] { append tb "initial #$ts \$display(\"S $k %b %b %b\", w_q, w_qn, w_flag);\n"; incr k }
    append tb "initial #[expr {2 + $bench(period)*$bench(ncyc)}] \$finish;\nendmodule\n"
    return [model_samples_of $cell $work $tb]
}

# The D-arrival sweep of one corner judged: {bad msg rep}, the failures, the
# message and the figures (tq, tq_edges, window, window_edges) for the report.
# Its gates are exercised just past their limits by tests/flop_sweep_gates.tcl.
proc ff_sweep {res corner} {
    global bench
    set fl $bench(flag)
    set bad {}; set msg ""; set rep [dict create]
    # per D edge v (1 rising, 0 falling)
    set edge {1 rising 0 falling}
    foreach v {1 0} {
        foreach b [concat tq [expr {$fl ne "" ? {tlo thi} : {}}]] {
            if {[dict exists $res ${corner}_$b${v}_nopass]} { lappend bad "sweep $b, D [dict get $edge $v]: the pass end of the search fails" }
            if {[dict exists $res ${corner}_$b${v}_failpass]} { lappend bad "sweep $b, D [dict get $edge $v]: the fail end of the search passes (no boundary in range)" }
        }
        set tqv($v) [expr {[dict get $res ${corner}_tq$v]*1e9}]
        set tqres($v) [expr {[dict get $res ${corner}_tq${v}_res]*1e9}]
    }
    set tq [expr {min($tqv(1), $tqv(0))}]
    dict set rep tq $tq
    dict set rep tq_edges [list $tqv(1) $tqv(0)]
    set ref [expr {$bench(storage) eq "latch" ? "falling" : "rising"}]
    append msg [format "; latest D arrival Q takes: %+.3f (D rising) / %+.3f (D falling) ns from the %s edge" $tqv(1) $tqv(0) $ref]
    if {$fl ne ""} {
        foreach v {1 0} {
            set tlo($v) [expr {[dict get $res ${corner}_tlo${v}_res]*1e9}]  ;# first arrival that raises the flag
            set thi($v) [expr {[dict get $res ${corner}_thi$v]*1e9}]        ;# last arrival that raises it
            set thires($v) [expr {[dict get $res ${corner}_thi${v}_res]*1e9}]
            set step($v) [expr {abs([dict get $res ${corner}_tlo${v}_res] - [dict get $res ${corner}_tlo$v])*1e9}]
        }
        # the window claimed is the one both D edges share
        set wlo [expr {max($tlo(1), $tlo(0))}]; set whi [expr {min($thi(1), $thi(0))}]
        dict set rep window [list $wlo $whi]
        dict set rep window_edges [list $tlo(1) $thi(1) $tlo(0) $thi(0)]
        append msg [format "; %s window %+.3f..%+.3f ns from the rising edge (%.0f ps; D rising %+.3f..%+.3f, D falling %+.3f..%+.3f)" \
            $fl $wlo $whi [expr {($whi-$wlo)*1e3}] $tlo(1) $thi(1) $tlo(0) $thi(0)]
        if {$whi - $wlo < $bench(window_min)} { lappend bad [format "%s window %.3f ns narrower than %.3f ns" $fl [expr {$whi-$wlo}] $bench(window_min)] }
        if {$bench(flag_rule) eq "shadow"} {
            foreach v {1 0} {
                # no arrival is both missed by Q and unflagged, before the window or before the falling edge
                if {$tlo($v) > $tqres($v) + $step($v) + 0.001} {
                    lappend bad [format "D %s arriving %+.3f..%+.3f ns is missed by Q and not flagged" [dict get $edge $v] $tqres($v) $tlo($v)]
                }
                if {$thires($v) <= $bench(high)} {
                    lappend bad [format "D %s arriving %+.3f ns, before the falling edge at %+.3f ns, is missed by Q and not flagged" [dict get $edge $v] $thires($v) $bench(high)]
                }
            }
        }
    }
    return [list $bad $msg $rep]
}

proc bench_check {cell res work tag} {
    global bench CORNER
    set want [ff_expected]
    set model [ff_model $cell $work]
    set rep [dict create]
    set fl $bench(flag)
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set hi [expr {0.8*$vdd}]; set lo [expr {0.2*$vdd}]
        set bad {}; set mism {}
        set lvl {v {expr {$v > $::hi_ ? 1 : ($v < $::lo_ ? 0 : "x")}}}
        set ::hi_ $hi; set ::lo_ $lo
        set k 0
        foreach ts [ff_samples] {
            set w [lindex $want $k]
            set m [dict get $model $k]
            foreach r {q qn flag} i {0 1 2} {
                if {$bench($r) eq ""} continue
                set v [dict get $res ${corner}_${r}_$k]
                set l [apply $lvl $v]
                # Q unknown before the first capture: not judged
                if {[lindex $w $i] ne "x" && $l ne [lindex $w $i]} { lappend bad [format "%s at %.1f ns: %.3f V, want %s" $bench($r) $ts $v [lindex $w $i]] }
                if {[lindex $w $i] ne "x" && $l ne [lindex $m $i]} { lappend mism [format "%s at %.1f ns: layout %s model %s" $bench($r) $ts $l [lindex $m $i]] }
            }
            incr k
        }
        set dl {}
        foreach name [ff_delay_names] {
            set ti [dict get $res ${corner}_${name}_tin]; set tq [dict get $res ${corner}_${name}_tq]
            set d [expr {($ti > 0 && $tq > $ti) ? ($tq - $ti)*1e12 : -1}]
            dict set rep $corner $name $d
            lassign [split $name _] io dir
            set src [expr {[string index $io 0] eq "d" ? $bench(data) : $bench(clock)}]
            set out [expr {[string index $io end] eq "f" ? $bench(flag) : $bench(q)}]
            if {$d < 0} { lappend bad "$src->$out $dir: $out did not switch" }
            lappend dl [format "%s->%s %s %.0f ps" $src $out $dir $d]
        }
        dict set rep $corner energy_fj [expr {-[dict get $res ${corner}_qsup]*$vdd*1e15}]
        set msg [format "%d samples right" [llength [ff_samples]]]
        # sweep
        lassign [ff_sweep $res $corner] sbad smsg srep
        lappend bad {*}$sbad
        append msg $smsg
        dict for {k x} $srep { dict set rep $corner $k $x }
        if {$fl ne ""} {
            foreach v {1 0} {
                set q [dict get $res ${corner}_early${v}_q]; set f [dict get $res ${corner}_early${v}_f]
                if {[apply $lvl $q] ne $v || [apply $lvl $f] ne 0} { lappend bad [format "early D=%d (-1 ns): Q %.3f V, %s %.3f V" $v $q $fl $f] }
                set f [dict get $res ${corner}_mid${v}_f]
                set rv [dict get $res ${corner}_mid${v}_[expr {$bench(flag_rule) eq "shadow" ? "p" : "q"}]]
                if {[apply $lvl $f] ne 1} { lappend bad [format "window middle D=%d: %s %.3f V, not raised" $v $fl $f] }
                if {[apply $lvl $rv] ne $v} { lappend bad [format "window middle D=%d: %s %.3f V, not the late data" $v [expr {$bench(flag_rule) eq "shadow" ? $bench(probe) : "Q"}] $rv] }
            }
            append msg "; early data: $fl low, Q right; window middle: $fl high, [expr {$bench(flag_rule) eq "shadow" ? "shadow $bench(probe)" : "Q"}] right (D rising and falling)"
            if {$bench(flag_rule) eq "shadow"} { append msg [format "; both D edges flagged up to the falling edge (%+.3f ns)" $bench(high)] }
        }
        if {$bad eq ""} {
            puts "PASS $cell sim $corner: $msg; [join $dl {, }]"
        } else {
            puts "FAIL $cell sim $corner: [join $bad {; }]"
        }
        if {$mism eq ""} {
            puts "PASS $cell model $corner: Verilog model equals extracted layout at [llength [ff_samples]] sample times"
        } else {
            puts "FAIL $cell model $corner: [join $mism {; }]"
        }
    }
    dict set rep ngspice_seconds [dict get $res ngspice_seconds]
    write_file $work/../$tag.results $rep
}
