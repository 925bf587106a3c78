# Characterization of a dynamic differential comparator (pins A B CLK X X_N):
# a clocked cell whose outputs fall on the rising CLK edge (evaluate) and rise
# on the falling edge (precharge).  Everything for one corner runs in one
# ngspice session: 5 x 5 delay/transition points, the CLK energy per slew and
# input case (every cycle moves one output down and up, whatever the data: the
# energy belongs to CLK), pin capacitances, leakage per state (held, settled),
# setup (rising CLK) and hold (to the CLK edge its boundary follows) of A and B,
# each in both states of the other input, and CLK minimum pulse widths, each by
# bisection inside the session.

set char(slews) {0.02 0.06 0.15 0.40 0.90}          ;# ns, 20-80 %
# pF, ending at the outputs' max_capacitance (DYN(max_load), flow/corners.tcl): beyond it the
# cell may evaluate the wrong output (me_npmix_xor2_1 at 50 fF, ss, 0.9 ns CLK slew, after an
# input change); the library's other cells reach 0.05 pF (template delay_5x5)
set char(loads) {0.0005 0.0030 0.0080 0.0140 0.0200}
set char(period) 8.0                                 ;# ns per case cycle
set char(edge) 0.05                                  ;# ns 20-80 slew of data edges in constraint runs
set char(bisect) 9

# the deck: sources with placeholder pulses, altered per run
proc char_deck {cell pex ports corner file} {
    global CORNER
    lassign $CORNER($corner) lib temp vdd
    set d "* $cell characterization $corner\n.include [model_file $lib]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "VCLK clk 0 PULSE(0 $vdd 4n 50p 50p 4n 8n)\nVA a_p 0 PULSE(0 $vdd 2n 50p 50p 8n 16n)\nVB b_p 0 PULSE(0 $vdd 2n 50p 50p 16n 32n)\n"
    # in series with each: the table runs' input sequence (case_inputs), 0 V in every other run
    append d "VAS a a_p PWL(0 0 1n 0)\nVBS b b_p PWL(0 0 1n 0)\n"
    append d "XDUT [string tolower $ports] $cell\nCX x 0 1f\nCXN x_n 0 1f\n.end\n"
    write_file $file $d
}

# the input case of each table cycle (A = bit 0, B = bit 1): a de Bruijn sequence in which
# every case follows every case once, itself included, the inputs changing P/4 into the cycle
# (in its precharge); an evaluation depends on what the inputs did in the precharge before
# (issue 36), so a case's delay is the worst of its cycles
set char(cases) {0 0 1 0 2 0 3 1 1 2 1 3 2 2 3 3 0}

# the first evaluation after a long precharge is the slowest of some cases (issue 36:
# me_edcvsl_xor2_1 X_N 210 ps against 155 ps in the cycles of char(cases), tt, 0.06 ns,
# 3 fF): each table point also evaluates every case once from the DC operating point
# measurements of the evaluation of one cycle as <id> (tr, tf: ns, where CLK starts to rise, fall)
proc cycle_meas {id tr tf r vdd} {
    set vh [expr {$vdd/2.0}]; set v2 [expr {0.2*$vdd}]; set v8 [expr {0.8*$vdd}]
    set c [ctl_meas tc_$id when v(clk)=$vh td=${tr}n rise=1]
    append c [ctl_meas tcf_$id when v(clk)=$vh td=${tr}n fall=1]
    foreach o {x x_n} {
        append c [ctl_meas f50_${o}_$id when v($o)=$vh td=${tr}n fall=1]
        append c [ctl_meas f8_${o}_$id when v($o)=$v8 td=${tr}n fall=1]
        append c [ctl_meas f2_${o}_$id when v($o)=$v2 td=${tr}n fall=1]
        append c [ctl_meas r50_${o}_$id when v($o)=$vh td=${tf}n rise=1]
        append c [ctl_meas r2_${o}_$id when v($o)=$v2 td=[expr {$tf - $r}]n rise=1]
        append c [ctl_meas r8_${o}_$id when v($o)=$v8 td=[expr {$tf - $r}]n rise=1]
    }
    return $c
}

# the evaluations of a table point: {id case tr} (tr: ns, where CLK starts to rise), one
# per cycle of char(cases) and one per case from the DC start
proc point_cycles {i j} {
    global char
    set P $char(period)
    set ev {}
    set k 0
    foreach ab $char(cases) { lappend ev [list ${i}_${j}_$k $ab [expr {$k*$P + $P/2}]]; incr k }
    foreach ab {0 1 2 3} { lappend ev [list ${i}_${j}_dc$ab $ab [expr {$P/2}]] }
    return $ev
}

# one table point: CLK slew sl (ns), load ld (pF); one cycle per char(cases), then one
# cycle from the DC start per case
proc table_point {i j sl ld vdd} {
    global char
    set P $char(period)
    set r [ramp $sl]
    set c "alter @vclk\[pulse\] = \[ 0 $vdd [expr {$P/2}]n ${r}n ${r}n [expr {$P/2 - $r}]n ${P}n \]\n"
    set n [llength $char(cases)]
    append c "[case_inputs $vdd]alter cx = ${ld}p\nalter cxn = ${ld}p\ntran 10p [expr {$n*$P}]n 0 $::TMAX\n"
    foreach ev [point_cycles $i $j] {
        lassign $ev id ab tr
        if {[string match *dc* $id]} {
            foreach p {a b} bit {0 1} { append c "alter @v${p}s\[pwl\] = \[ 0 [expr {(($ab >> $bit) & 1)*$vdd}] 1n [expr {(($ab >> $bit) & 1)*$vdd}] \]\n" }
            append c "tran 10p [expr {1.5*$P}]n 0 $::TMAX\n"
        }
        append c [cycle_meas $id $tr [expr {$tr + $P/2 + $r/2}] $r $vdd]
    }
    return $c
}

# values of one table point for output o: {cf ft cr rt} (ns), the worst of its evaluations
proc point_values {cell res i j o ld vdd} {
    global char
    set P $char(period)
    set cf -1; set ft -1; set cr -1; set rt -1
    set g {{k} { upvar res res; return [dict get $res $k] }}
    foreach ev [point_cycles $i $j] {
        lassign $ev k ab tr
        # X evaluates low when A = B (cases 0 and 3), X_N otherwise
        if {($ab == 0 || $ab == 3) != ($o eq "x")} continue
        set tr [expr {$tr*1e-9}]
        set tc [apply $g tc_$k]; set tcf [apply $g tcf_$k]
        set f50 [apply $g f50_${o}_$k]
        if {$f50 < 0 || $f50 > $tr + $P/2*1e-9} { error "$cell: $o did not fall in evaluation $k" }
        set cf [expr {max($cf, ($f50 - $tc)*1e9)}]
        set ft [expr {max($ft, ([apply $g f2_${o}_$k] - [apply $g f8_${o}_$k])*1e9)}]
        set cr [expr {max($cr, ([apply $g r50_${o}_$k] - $tcf)*1e9)}]
        set rt [expr {max($rt, ([apply $g r8_${o}_$k] - [apply $g r2_${o}_$k])*1e9)}]
    }
    return [list $cf $ft $cr $rt]
}


# A and B for the table runs (the series sources VAS, VBS; the pulses at 0): cycle k
# evaluates case k of char(cases); reset 1: both back to 0 V for the runs after the tables
proc case_inputs {vdd {reset 0}} {
    global char
    set P $char(period)
    set c ""
    foreach p {a b} bit {0 1} {
        set pts [list 0 [expr {$reset ? 0 : (([lindex $char(cases) 0] >> $bit) & 1) * $vdd}]]
        if {!$reset} {
            set prev [expr {([lindex $char(cases) 0] >> $bit) & 1}]
            set k 0
            foreach ab $char(cases) {
                set v [expr {($ab >> $bit) & 1}]
                if {$v != $prev} { set t [expr {$k*$P + $P/4}]; lappend pts ${t}n [expr {$prev*$vdd}] [expr {$t + 0.02}]n [expr {$v*$vdd}] }
                set prev $v; incr k
            }
        }
        append c "alter @v$p\[pulse\] = \[ 0 0 1n 50p 50p 1n 40n \]\nalter @v${p}s\[pwl\] = \[ [join $pts] \]\n"
    }
    return $c
}

proc char_control {cell deck corner} {
    global char CORNER DYN
    lassign $CORNER($corner) lib temp vdd
    set vh [expr {$vdd/2.0}]; set v2 [expr {0.2*$vdd}]; set v8 [expr {0.8*$vdd}]; set v1 [expr {0.1*$vdd}]; set v9 [expr {0.9*$vdd}]
    set P $char(period)
    set c "* $cell $corner\n.control\nset noaskquit\nsource $deck\n"
    # --- delay and transition tables: the cycles of char(cases) and the DC starts
    set i 0
    foreach sl $char(slews) {
        set j 0
        foreach ld $char(loads) { append c [table_point $i $j $sl $ld $vdd]; incr j }
        incr i
    }
    append c [case_inputs $vdd 1]
    # --- CLK energy per slew and input case A B (flow/corners.tcl dyn_clock_energy_run)
    set i 0
    foreach sl $char(slews) {
        foreach ab {00 10 01 11} {
            set in ""
            foreach p {a b} v [split $ab ""] { append in "alter @v$p\[pulse\] = \[ [expr {$v*$vdd}] [expr {$v*$vdd}] 1n 50p 50p 1n 40n \]\n" }
            append c [dyn_clock_energy_run $i $sl $ab $in $vdd]
        }
        incr i
    }
    # --- pin capacitance: charge drawn from each input source over its 0->VDD edge (others static low)
    append c "alter cx = 1f\nalter cxn = 1f\n"
    append c "alter @vclk\[pulse\] = \[ 0 $vdd 2n 100p 100p 3n 8n \]\nalter @va\[pulse\] = \[ 0 0 1n 100p 100p 2n 8n \]\nalter @vb\[pulse\] = \[ 0 0 1n 100p 100p 2n 8n \]\n"
    append c "tran 5p 4n 0 $::TMAX\n[ctl_meas qin_CLK integ i(vclk) from=1.9n to=2.4n]"
    append c "alter @vclk\[pulse\] = \[ 0 0 2n 100p 100p 3n 8n \]\nalter @va\[pulse\] = \[ 0 $vdd 2n 100p 100p 3n 8n \]\n"
    append c "tran 5p 4n 0 $::TMAX\n[ctl_meas qin_A integ i(va) from=1.9n to=2.4n]"
    append c "alter @va\[pulse\] = \[ 0 0 2n 100p 100p 3n 8n \]\nalter @vb\[pulse\] = \[ 0 $vdd 2n 100p 100p 3n 8n \]\n"
    append c "tran 5p 4n 0 $::TMAX\n[ctl_meas qin_B integ i(vb) from=1.9n to=2.4n]"
    # --- setup (rising CLK) and hold of A and B, by bisection (flow/corners.tcl dyn_setup,
    # dyn_hold), each input edge with the other input low and high; hold at both CLK
    # high times, both ends of the load range and two input histories (flow/corners.tcl
    # dyn_hold_runs).  X evaluates low when A = B, X_N otherwise
    set r [ramp 0.06]
    foreach pin {A B} other {B A} {
        set src v[string tolower $pin]
        foreach ov {0 1} {
            append c "alter @v[string tolower $other]\[pulse\] = \[ [expr {$ov*$vdd}] [expr {$ov*$vdd}] 1n 50p 50p 1n 40n \]\n"
            foreach dir {rise fall} {
                set nv [expr {$dir eq "rise"}]
                # setup: the input changes to nv before CLK rises
                set fo [expr {$nv == $ov ? "x" : "x_n"}]; set ho [expr {$fo eq "x" ? "x_n" : "x"}]
                append c [dyn_setup ${pin}_${dir}_$ov $src [expr {(1-$nv)*$vdd}] [expr {$nv*$vdd}] $fo $ho $vdd]
                # hold: the input is !nv while CLK rises and changes to nv (this edge) after
                set fo [expr {!$nv == $ov ? "x" : "x_n"}]; set ho [expr {$fo eq "x" ? "x_n" : "x"}]
                set k 0
                foreach run [dyn_hold_runs] {
                    append c [dyn_hold ${pin}_${dir}_${ov}_[incr k] $src [expr {(1-$nv)*$vdd}] [expr {$nv*$vdd}] $fo $ho {*}$run $vdd]
                }
            }
        }
    }
    # (3 fF on both outputs for the pulse widths)
    append c "alter cx = 0.003p\nalter cxn = 0.003p\n"
    # --- minimum pulse widths on CLK (AB = 01: X_N evaluates low)
    append c "alter @va\[pulse\] = \[ 0 0 1n 50p 50p 1n 20n \]\nalter @vb\[pulse\] = \[ $vdd $vdd 1n 50p 50p 1n 20n \]\n"
    # high (50 % to 50 %): X_N reaches 0.1 VDD and X never below 0.5 VDD before precharge
    append c [ctl_bisect mpw_high 3e-9 0.01e-9 \
        " let pw = mid - ${r}e-9\n alter @vclk\[pulse\] = \[ 0 $vdd 2n ${r}n ${r}n \$&pw 20n \]\n tran 5p 5.5n 0 $::TMAX\n let mn = 2\n meas tran mn min v(x_n) from=2n to=5.4n\n let mx = 0\n meas tran mx min v(x) from=2n to=5.4n\n" \
        "(mn <= $v1) & (mx >= $vh)"]
    # low: after an evaluate (X_N low) CLK is low for w; both outputs >= 0.9 VDD at the next rising 50 %
    append c [ctl_bisect mpw_low 4e-9 0.01e-9 \
        " let per = 2e-9 + mid\n let t2 = 0.5e-9 + per + ${r}e-9 / 2\n set t2v = \"\$&t2\"\n alter @vclk\[pulse\] = \[ 0 $vdd 0.5n ${r}n ${r}n [expr {2 - $r}]n \$&per \]\n tran 5p 9n 0 $::TMAX\n let a1 = 0\n meas tran a1 find v(x_n) at=\$t2v\n let a2 = 0\n meas tran a2 find v(x) at=\$t2v\n" \
        "(a1 >= $v9) & (a2 >= $v9)"]
    # --- leakage per state (CLK, A, B): A and B held from the start (precharged with CLK low),
    # CLK high from 2 ns when the state has it (one evaluation), held
    foreach st {000 001 010 011 100 101 110 111} {
        lassign [split $st ""] k a b
        append c "alter @vclk\[pulse\] = \[ 0 [expr {$k*$vdd}] 2n 50p 50p 1 2 \]\n"
        # (every source's period longer than the hold: a period is a breakpoint list)
        append c "alter @va\[pulse\] = \[ [expr {$a*$vdd}] [expr {$a*$vdd}] 1n 50p 50p 1 2 \]\n"
        append c "alter @vb\[pulse\] = \[ [expr {$b*$vdd}] [expr {$b*$vdd}] 1n 50p 50p 1 2 \]\n"
        append c [ctl_leak leak_$st {x x_n}]
    }
    append c "quit\n.endc\n.end\n"
    return $c
}

# reduce the raw measurements to Liberty quantities (ns, pF, fJ, nW)
proc char_collect {cell corner res} {
    global char CORNER
    lassign $CORNER($corner) lib temp vdd
    ctl_bisect_errors $res
    set keys {mpw_high mpw_low}
    set nh [llength [dyn_hold_runs]]
    foreach p {A B} { foreach d {rise fall} { foreach ov {0 1} {
        lappend keys setup_${p}_${d}_$ov
        for {set k 1} {$k <= $nh} {incr k} { lappend keys hold_${p}_${d}_${ov}_$k }
    } } }
    foreach k $keys { if {![dict exists $res ${k}_endok]} { error "$k: no result (see the ngspice log)" } }
    set out [dict create kind comparator slews $char(slews) loads $char(loads)]
    foreach o {x x_n} {
        set tabs {}
        for {set i 0} {$i < 5} {incr i} {
            for {set j 0} {$j < 5} {incr j} {
                foreach n {cf ft cr rt} v [point_values $cell $res $i $j $o [lindex $char(loads) $j] $vdd] {
                    dict lappend tabs $n $v
                }
            }
        }
        dict set out arc $o $tabs
    }
    foreach p {A B CLK} { dict set out cap $p [expr {abs([dict get $res qin_$p]) / $vdd * 1e12}] }
    # each constraint the worst over the other input's states; hold per clock edge
    foreach pin {A B} {
        foreach dir {rise fall} {
            dict set out setup $pin $dir [expr {max([dict get $res setup_${pin}_${dir}_0], [dict get $res setup_${pin}_${dir}_1])*1e9}]
            set st {}
            foreach ov {0 1} {
                set b {}
                for {set k 1} {$k <= $nh} {incr k} { lappend b [expr {[dict get $res hold_${pin}_${dir}_${ov}_$k]*1e9}] }
                lappend st $b
            }
            dict set out hold $pin $dir [dyn_hold_worst $st]
        }
    }
    dict set out max_load $::DYN(max_load)
    dict set out mpw high [expr {[dict get $res mpw_high]*1e9}]
    dict set out mpw low [expr {[dict get $res mpw_low]*1e9}]
    # leakage: the state must be the one the cell holds in use (CLK low: both outputs
    # high; CLK high: X low when A = B, X_N low otherwise)
    foreach st {000 001 010 011 100 101 110 111} {
        lassign [split $st ""] k a b
        set vx [dict get $res leak_${st}_x]; set vxn [dict get $res leak_${st}_x_n]
        set wx [expr {!$k || $a != $b}]; set wxn [expr {!$k || $a == $b}]
        if {($vx > $vdd/2) != $wx || ($vxn > $vdd/2) != $wxn} {
            error [format "leakage state CLK,A,B=%s: held in the wrong state (X=%.2f X_N=%.2f V)" $st $vx $vxn]
        }
        dict set out leak $st [leak_value $res leak_$st $vdd]
    }
    foreach ab {00 10 01 11} { dict set out pin_energy CLK $ab [dyn_clock_energy $res $ab [dict get $out leak] $vdd] }
    return $out
}
