# Margins of a set/clear latch (bench kind seqlatch).  The cell has no dynamic
# node: in every state the internal node S is driven, high through the keeper
# pfet (Q low) or the clear pfet (CLR_B low), low through the hold nfet and the
# clear nfet (Q high, CLR_B high) or the set stack (E, CLK high).  So there is
# no precharge width and no charge sharing onto a floating node to bound; what
# can go wrong is leakage overcoming the weak (hvt) keeper while the set stack
# is half on, and noise on an input setting or clearing the latch.  Checked, per
# corner, with 4 fF plus a kit inv_1 on Q:
#  - hold: Q set, E/CLK in each non-setting state (00, 10, 01) for hold_us: Q stays
#    above hold_frac VDD; Q clear, same states (E high with CLK low is the CLK
#    nfet's leakage against the keeper): Q stays below (1 - hold_frac) VDD;
#  - input noise: a pulse of noise_width on one input of a non-setting state,
#    largest height that leaves Q on the same side of the next stage's trip
#    point (a kit inv_1, measured) throughout: E rising with CLK high, CLK
#    rising with E high (Q clear), CLR_B dipping with Q set; each at least
#    noise_min_frac VDD.  The width is longer than the shortest overlap that
#    sets Q, so the figure is the static threshold of the set stack against the
#    keeper (or of the clear pfet against the hold path), not a speed figure.
set margin(hold_us) 1.0
set margin(hold_frac) 0.9
set margin(noise_width) 1.0     ;# ns
set margin(noise_min_frac) 0.25
set margin(bisect) 8

proc seq_m_alter {src pts} {
    set o {}
    foreach {t v} $pts { lappend o [format %.6gn $t] [format %.6g $v] }
    return "alter @$src\[pwl\] = \[ [join $o { }] \]\n"
}

proc margin_control {cell pex ports corner work} {
    global margin CORNER
    lassign $CORNER($corner) lib temp vdd
    set V $vdd
    set d "* $cell margins $corner\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "VE e 0 PWL(0 0 1n 0)\nVCLK clk 0 PWL(0 0 1n 0)\nVCLR_B clr_b 0 PWL(0 0 1n 0)\n"
    append d "XDUT [string tolower $ports] $cell\nCQ q 0 4f\nXLQ q vgnd vnb vpb vpwr lq sky130_fd_sc_hd__inv_1\n"
    append d "XTRIP trip vgnd vnb vpb vpwr trip sky130_fd_sc_hd__inv_1\n.end\n"
    write_file $work/deck.cir $d
    set c "* $cell margins $corner\n.control\nset noaskquit\nsource $work/deck.cir\n"
    append c "op\necho RES trip \$&v(trip)\n"
    set T [expr {$margin(hold_us)*1000}]
    set end [expr {$T + 10}]
    # 1. hold: CLR_B low to 1 ns; for Q set, E and CLK high 2..3 ns; then the state ek from 5 ns for T
    foreach q {1 0} {
        foreach ek {00 10 01} {
            lassign [split $ek ""] e k
            set clr [list 0 0 1 0 1.05 $V $end $V]
            foreach {src b} [list ve $e vclk $k] {
                set pre [expr {$q ? $V : 0}]
                append c [seq_m_alter $src [list 0 0 2 0 2.05 $pre 3 $pre 3.05 0 5 0 5.05 [expr {$b*$V}] $end [expr {$b*$V}]]]
            }
            append c [seq_m_alter vclr_b $clr]
            append c "tran 1n ${end}n\nlet v = -1\nmeas tran v [expr {$q ? "min" : "max"}] v(q) from=6n to=${end}n\necho RES hold_${q}_$ek \$&v\n"
        }
    }
    # 2. noise, by bisection on the height h (0 passes): pass = Q stays on its side of the trip point
    set w $margin(noise_width)
    set t0 4.0
    foreach {name src q} {noise_e ve 0 noise_clk vclk 0 noise_clr vclr_b 1} {
        append c [seq_m_alter vclr_b [list 0 0 1 0 1.05 $V 20 $V]]
        switch $name {
            noise_e   { append c [seq_m_alter vclk [list 0 0 2 0 2.05 $V 20 $V]] }
            noise_clk { append c [seq_m_alter ve [list 0 0 2 0 2.05 $V 20 $V]] }
            noise_clr { foreach s {ve vclk} { append c [seq_m_alter $s [list 0 0 1.5 0 1.55 $V 2.5 $V 2.55 0]] } }
        }
        set base [expr {$name eq "noise_clr" ? $V : 0}]
        set sgn [expr {$name eq "noise_clr" ? -1 : 1}]
        set p1 [expr {$t0 + 0.05}]; set p2 [expr {$t0 + 0.05 + $w - 0.05}]; set p3 [expr {$t0 + $w + 0.05}]
        set run " let lv = $base + $sgn * mid\n alter @$src\[pwl\] = \[ 0 $base ${t0}n $base ${p1}n \$&lv ${p2}n \$&lv ${p3}n $base 20n $base \]\n tran 5p 12n 0 $::TMAX\n"
        append run " let v = -1\n meas tran v [expr {$q ? "min" : "max"}] v(q) from=3.5n to=12n\n let t = 0\n meas tran t find v(trip) at=1n\n"
        set cond [expr {$q ? "v > t" : "v < t"}]
        append c "let mid = 0\n$run if ($cond)\n  echo RES ${name}_endok 1\n end\n"
        append c "set lo = 0\nset hi = $V\nrepeat $margin(bisect)\n let mid = (\$lo + \$hi) / 2\n set midv = \"\$&mid\"\n$run if ($cond)\n  set lo = \"\$midv\"\n else\n  set hi = \"\$midv\"\n end\nend\n"
        # the full height too: a pulse that cannot set/clear at VDD is reported as such
        append c "let mid = $V\n$run if ($cond)\n  echo RES ${name}_full 1\n end\necho RES $name \$lo\n"
    }
    append c "quit\n.endc\n.end\n"
    return $c
}

proc margin_check {cell corner res} {
    global margin CORNER
    lassign $CORNER($corner) lib temp vdd
    set out [dict create]
    set trip [dict get $res trip]
    dict set out trip $trip
    set lines {}
    set hi [expr {$margin(hold_frac)*$vdd}]; set lo [expr {(1-$margin(hold_frac))*$vdd}]
    foreach q {1 0} {
        set worst [expr {$q ? 1e9 : -1e9}]; set wcase ""
        foreach ek {00 10 01} {
            set v [dict get $res hold_${q}_$ek]
            dict set out hold $q $ek $v
            if {($q && $v < $worst) || (!$q && $v > $worst)} { set worst $v; set wcase $ek }
        }
        dict set out hold_worst $q [list $worst $wcase]
        set ok [expr {$q ? $worst >= $hi : $worst <= $lo}]
        lappend lines [list $ok [format "hold %s: Q %s held %.1f us with E,CLK = 00/10/01, worst case E,CLK=%s: Q %s %.4f V (bound %s %.3f V = %.0f %% VDD)" \
            [expr {$q ? "set" : "clear"}] [expr {$q ? "set" : "clear"}] $margin(hold_us) $wcase [expr {$q ? "min" : "max"}] $worst \
            [expr {$q ? ">=" : "<="}] [expr {$q ? $hi : $lo}] [expr {$q ? 100*$margin(hold_frac) : 100*(1-$margin(hold_frac))}]]]
    }
    foreach {name what} {noise_e "E pulse with CLK high, Q clear" noise_clk "CLK pulse with E high, Q clear" noise_clr "CLR_B dip with Q set"} {
        if {![dict exists $res ${name}_endok]} { error "$name: Q leaves its state with no noise at all" }
        set full [dict exists $res ${name}_full]
        set v [expr {$full ? $vdd : [dict get $res $name]}]
        dict set out $name [list $v $full]
        lappend lines [list [expr {$v >= $margin(noise_min_frac)*$vdd}] [format "input noise: largest harmless %.1f ns %s: %s%.3f V (bound %.3f V = %.0f %% VDD; harmless = Q stays on its side of the next stage's trip point %.3f V)" \
            $margin(noise_width) $what [expr {$full ? "full swing, " : ""}] $v [expr {$margin(noise_min_frac)*$vdd}] [expr {100*$margin(noise_min_frac)}] $trip]]
    }
    dict set out lines $lines
    return $out
}
