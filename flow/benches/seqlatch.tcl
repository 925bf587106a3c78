# Bench for a sticky set/clear latch (pins E CLK CLR_B Q): Q rises while E and
# CLK are both high with CLR_B high and stays high until CLR_B goes low
# (asynchronous, dominant clear).  One ngspice session runs both corners on the
# extracted netlist; load on Q: 4 fF plus the input of a kit inv_1.
# Vector (bench(events), edges 0.1 ns 0-100 %): clear from power-up; an E pulse
# while CLK is low and a CLK pulse while E is low (neither may set); E then CLK
# (sets, CLK->Q); E and CLK low for 1 us (Q must stay high); CLR_B low (clears);
# E high with CLK low for 1 us (Q must stay low: the CLK nfet's leakage against
# the keeper); CLK then E (sets, E->Q); CLR_B low while E and CLK are high
# (clear dominates); CLR_B released while E and CLK are still high (sets
# again); E and CLK low (stays set); a last clear.  Q is sampled at
# bench(samples) and compared with the Verilog model (iverilog) run on the same
# events.  Then, per corner, the shortest E&CLK overlap that sets Q (E high,
# CLK pulse, bisection, 50 %-to-50 % width).
# Checks, per corner: every sample correct (high > 0.8 VDD, low < 0.2 VDD),
# the Q extremes over the two 1 us holds, the overlap found within the search
# range; the model equals the layout at every sample.

set bench(corners) {tt_025C_1v80 ss_100C_1v60}
set bench(edge) 0.1          ;# ns, 0-100 % edge of every event
set bench(tmax) 0.2n       ;# largest step of the long vector run (breakpoints and the step control still resolve every edge)
# events: time (ns) pin value
set bench(events) {
    0 E 0  0 CLK 0  0 CLR_B 0
    5 CLR_B 1
    10 E 1  14 E 0
    20 CLK 1  28 CLK 0
    38 E 1  40 CLK 1  48 CLK 0  50 E 0
    1060 CLR_B 0  1070 CLR_B 1
    1080 E 1  2080 E 0
    2085 CLK 1  2088 E 1
    2095 CLR_B 0  2103 CLR_B 1
    2110 E 0  2112 CLK 0
    2120 CLR_B 0  2128 CLR_B 1
}
set bench(tstop) 2135
# samples: time (ns) label (what must hold there)
set bench(samples) {
    4 "cleared from power-up"
    9 "CLR_B released"
    13 "E pulse, CLK low: no set"
    18 "after the E pulse"
    27 "CLK pulse, E low: no set"
    46 "E then CLK: set"
    55 "E, CLK low: stays set"
    1055 "1 us later: still set"
    1066 "CLR_B low: cleared"
    1075 "CLR_B released: stays clear"
    2078 "E high, CLK low for 1 us: still clear"
    2094 "CLK then E: set"
    2101 "CLR_B low with E, CLK high: clear dominates"
    2109 "CLR_B released with E, CLK high: set again"
    2118 "E, CLK low: stays set"
    2126 "CLR_B low: cleared"
    2134 "end: clear"
}
# delays measured on the vector: name {input edge time, input, direction, Q direction}
set bench(delays) {
    clk_q   {40 CLK rise rise}
    e_q     {2088 E rise rise}
    clrb_q  {1060 CLR_B fall fall}
    clrb_q_set {2095 CLR_B fall fall}
}
# the two holds: from to (ns), Q level
set bench(holds) {hold1 {55 1060 1} hold0 {1075 2080 0}}
set bench(bisect) 10
set bench(overlap_max) 2.0   ;# ns, upper end of the overlap search

# PWL text of one pin from the events, values as logic levels
proc seq_bench_pwl {pin vdd} {
    global bench
    set e [expr {$bench(edge) / 2.0}]
    set pts {}; set last ""
    foreach {t p v} $bench(events) {
        if {$p ne $pin} continue
        if {$last eq ""} { lappend pts 0 [expr {$v*$vdd}]; set last $v; continue }
        lappend pts [format %gn [expr {$t - $e}]] [expr {$last*$vdd}] [format %gn [expr {$t + $e}]] [expr {$v*$vdd}]
        set last $v
    }
    return "PWL([join $pts { }])"
}

proc bench_control {cell pex ports work} {
    global bench CORNER
    set ctl "* $cell seqlatch bench, one ngspice session\n.control\nset noaskquit\n"
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set vh [expr {$vdd/2.0}]
        set deck "* $cell $corner vector\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n"
        append deck ".temp $temp\n.option gmin=1e-15\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
        foreach pin {E CLK CLR_B} { append deck "V$pin [string tolower $pin] 0 [seq_bench_pwl $pin $vdd]\n" }
        append deck "XDUT [string tolower $ports] $cell\nCQ q 0 4f\nXLQ q vgnd vnb vpb vpwr ld_q sky130_fd_sc_hd__inv_1\n.end\n"
        set f $work/${corner}_vector.cir
        write_file $f $deck
        append ctl "source $f\ntran 2p $bench(tstop)n 0 $bench(tmax)\n"
        set k 0
        foreach {t label} $bench(samples) {
            append ctl "let ${corner}_s$k = -1\nmeas tran ${corner}_s$k find v(q) at=${t}n\necho RES ${corner}_s$k \$&${corner}_s$k\n"
            incr k
        }
        foreach {name ev} $bench(delays) {
            lassign $ev t pin din dq
            set n ${corner}_$name
            append ctl "let ${n}_tin = -1\nmeas tran ${n}_tin when v([string tolower $pin])=$vh $din=1 td=[expr {$t - 1}]n\necho RES ${n}_tin \$&${n}_tin\n"
            append ctl "let ${n}_tq = -1\nmeas tran ${n}_tq when v(q)=$vh $dq=1 td=[expr {$t - 1}]n\necho RES ${n}_tq \$&${n}_tq\n"
            # the difference in ngspice (echo prints 6 digits: 10 ps at 2 us)
            append ctl "let ${n}_d = ${n}_tq - ${n}_tin\necho RES ${n}_d \$&${n}_d\n"
        }
        foreach {name h} $bench(holds) {
            lassign $h from to lvl
            set n ${corner}_$name
            append ctl "let ${n}_min = -1\nmeas tran ${n}_min min v(q) from=${from}n to=${to}n\necho RES ${n}_min \$&${n}_min\n"
            append ctl "let ${n}_max = -1\nmeas tran ${n}_max max v(q) from=${from}n to=${to}n\necho RES ${n}_max \$&${n}_max\n"
        }
        append ctl "let ${corner}_q = 0\nmeas tran ${corner}_q integ i(vpwr) from=0 to=$bench(tstop)n\necho RES ${corner}_q \$&${corner}_q\n"
        # shortest E&CLK overlap that sets Q: clear first, E high, CLK pulse of 50 %-50 % width w
        # (0.05 ns edges); pass = Q above 0.9 VDD 5 ns after CLK falls
        set deck "* $cell $corner overlap\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n"
        append deck ".temp $temp\n.option gmin=1e-15\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
        append deck "VE e 0 PWL(0 0 1.95n 0 2.05n $vdd)\nVCLK clk 0 PULSE(0 $vdd 3n 50p 50p 1n 20n)\nVCLR_B clr_b 0 PWL(0 0 0.95n 0 1.05n $vdd)\n"
        append deck "XDUT [string tolower $ports] $cell\nCQ q 0 4f\nXLQ q vgnd vnb vpb vpwr ld_q sky130_fd_sc_hd__inv_1\n.end\n"
        set f $work/${corner}_overlap.cir
        write_file $f $deck
        append ctl "source $f\n"
        set run " let pw = mid - 50e-12\n alter @vclk\[pulse\] = \[ 0 $vdd 3n 50p 50p \$&pw 20n \]\n tran 5p 12n 0 $::TMAX\n let qv = 0\n meas tran qv find v(q) at=11n\n"
        set cond "qv > [expr {0.9*$vdd}]"
        append ctl "let mid = $bench(overlap_max)e-9\n$run if ($cond)\n  echo RES ${corner}_ovl_endok 1\n end\n"
        append ctl "set lo = $bench(overlap_max)e-9\nset hi = 0\nrepeat $bench(bisect)\n let mid = (\$lo + \$hi) / 2\n set midv = \"\$&mid\"\n$run if ($cond)\n  set lo = \"\$midv\"\n else\n  set hi = \"\$midv\"\n end\nend\necho RES ${corner}_ovl \$lo\necho RES ${corner}_ovl_fail \$hi\n"
    }
    append ctl "quit\n.endc\n.end\n"
    return $ctl
}

# Verilog model on the same events: list of sampled Q values
proc model_samples {cell work} {
    global bench
    set v [cell_dir $cell]/$cell.v
    if {![file exists $v]} { die $cell simulate "no Verilog model $v" }
    set tb "`timescale 1ns/1ps\nmodule tb;\nreg E, CLK, CLR_B;\nwire Q;\n$cell dut(.E(E), .CLK(CLK), .CLR_B(CLR_B), .Q(Q));\n"
    foreach {t p val} $bench(events) { append tb "initial #$t $p = 1'b$val;\n" }
    set k 0
    foreach {t label} $bench(samples) { append tb "initial #$t \$display(\"S $k %b\", Q);\n"; incr k }
    append tb "initial #$bench(tstop) \$finish;\nendmodule\n"
    write_file $work/tb_vector.v $tb
    if {[catch {exec iverilog -g2012 -o $work/tb_vector.vvp $work/tb_vector.v $v 2>@1} msg]} { die $cell simulate "iverilog: $msg" }
    set out {}
    foreach line [split [exec vvp -n $work/tb_vector.vvp] \n] {
        if {[regexp {^S (\d+) (\S)} $line -> k q]} { dict set out $k $q }
    }
    return $out
}

# expected Q at each sample from the events (the function, independent of the model)
proc seq_expected {} {
    global bench
    set want {}; set k 0
    foreach {ts label} $bench(samples) {
        set st [dict create E x CLK x CLR_B x]; set q x
        foreach {t p v} $bench(events) {
            if {$t > $ts} break
            dict set st $p $v
            if {[dict get $st CLR_B] eq "0"} { set q 0 } elseif {[dict get $st CLR_B] eq "1" && [dict get $st E] eq "1" && [dict get $st CLK] eq "1"} { set q 1 }
        }
        dict set want $k $q; incr k
    }
    return $want
}

proc bench_check {cell res work tag} {
    global bench CORNER
    set model [model_samples $cell $work]
    set want [seq_expected]
    set rep [dict create]
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set hi [expr {0.8*$vdd}]; set lo [expr {0.2*$vdd}]
        set bad {}; set mismatch {}
        set k 0
        foreach {t label} $bench(samples) {
            set q [dict get $res ${corner}_s$k]
            set lq [expr {$q > $hi ? 1 : ($q < $lo ? 0 : "x")}]
            if {$lq ne [dict get $want $k]} { lappend bad [format "%s (%g ns): Q=%.3f V, want %s" $label $t $q [dict get $want $k]] }
            if {$lq ne [dict get $model $k]} { lappend mismatch [format "%g ns %s: layout %s model %s" $t $label $lq [dict get $model $k]] }
            incr k
        }
        set dl {}
        foreach {name ev} $bench(delays) {
            set n ${corner}_$name
            set ti [dict get $res ${n}_tin]; set tq [dict get $res ${n}_tq]
            set d [expr {($ti > 0 && $tq > $ti) ? [dict get $res ${n}_d]*1e12 : -1}]
            dict set rep $corner delay $name $d
            lassign $ev t pin din dq
            lappend dl [format "%s %s->Q %s %.0f ps" $pin [expr {$din eq "rise" ? "rising" : "falling"}] $dq $d]
            if {$d < 0} { lappend bad "$name: Q did not switch" }
        }
        foreach {name h} $bench(holds) {
            lassign $h from to lvl
            set mn [dict get $res ${corner}_${name}_min]; set mx [dict get $res ${corner}_${name}_max]
            dict set rep $corner $name [list $mn $mx]
            if {($lvl && $mn < $hi) || (!$lvl && $mx > $lo)} {
                lappend bad [format "hold Q=%d %g-%g ns: Q between %.3f and %.3f V" $lvl $from $to $mn $mx]
            }
        }
        dict set rep $corner energy_fj [expr {-[dict get $res ${corner}_q] * $vdd * 1e15}]
        if {![dict exists $res ${corner}_ovl_endok]} {
            lappend bad "E&CLK overlap of $bench(overlap_max) ns does not set Q"
            set ovl -1
        } else {
            set ovl [expr {[dict get $res ${corner}_ovl]*1e12}]
            set ovf [expr {[dict get $res ${corner}_ovl_fail]*1e12}]
            dict set rep $corner overlap_ps [list $ovl $ovf]
        }
        set ns [expr {[llength $bench(samples)]/2}]
        if {$bad eq ""} {
            puts [format "PASS %s sim %s: %d samples of Q correct (>%.2f / <%.2f V); %s; Q held %.3f V (set) and %.3f V (clear) over 1 us; shortest E&CLK overlap that sets: %.0f ps (%.0f ps does not)" \
                $cell $corner $ns $hi $lo [join $dl ", "] [lindex [dict get $rep $corner hold1] 0] [lindex [dict get $rep $corner hold0] 1] $ovl $ovf]
        } else {
            puts "FAIL $cell sim $corner: [join $bad {; }]"
        }
        if {$mismatch eq ""} {
            puts "PASS $cell model $corner: Verilog model equals extracted layout at $ns sample points"
        } else {
            puts "FAIL $cell model $corner: [join $mismatch {; }]"
        }
    }
    dict set rep ngspice_seconds [dict get $res ngspice_seconds]
    write_file $work/../$tag.results $rep
}
