# Margins of a delay element (bench kind delay: X = A delayed).  The cell is
# static CMOS: every node is driven in both states of A (stage 1 a stacked
# inverter, stage 2 a plain inverter), so there is no dynamic node, no keeper,
# no precharge width and no charge sharing to bound - no dynamic margin is
# meaningful and none is claimed.  Checked instead, per corner, with 4 fF plus
# a kit inv_1 on X:
#  - output levels: operating points with A at 0 and at VDD; X within
#    level_frac VDD of its rail (full swing: nothing in the cell fights the
#    output stage);
#  - switching threshold: a DC sweep of A (step sweep_step V) up and down; the
#    A voltage at which X crosses VDD/2 lies within thr_lo..thr_hi VDD (so a
#    noise excursion on A smaller than that margin from either rail cannot flip X),
#    and X is monotonic in A over the sweep.
set margin(level_frac) 0.01
set margin(thr_lo) 0.30
set margin(thr_hi) 0.70
set margin(sweep_step) 0.005

proc margin_control {cell pex ports corner work} {
    global margin CORNER
    lassign $CORNER($corner) lib temp vdd
    set d "* $cell margins $corner\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\nVA a 0 0\n"
    append d "XDUT [string tolower $ports] $cell\nCX x 0 4f\nXLX x vgnd vnb vpb vpwr lx sky130_fd_sc_hd__inv_1\n.end\n"
    write_file $work/deck.cir $d
    set vh [expr {$vdd/2.0}]
    set c "* $cell margins $corner\n.control\nset noaskquit\nsource $work/deck.cir\n"
    foreach a {0 1} { append c "alter va dc=[expr {$a*$vdd}]\nop\necho RES x_$a \$&v(x)\n" }
    foreach {dir from to step} [list up 0 $vdd $margin(sweep_step) down $vdd 0 -$margin(sweep_step)] {
        append c "dc va $from $to $step\nlet thr = -1\nmeas dc thr find v(a) when v(x)=$vh\necho RES thr_$dir \$&thr\n"
        # monotonic: every step of X has the sign of the sweep (or none) - the count of steps against it
        append c "let dx = v(x)\[1,length(v(x))-1\] - v(x)\[0,length(v(x))-2\]\n"
        append c "let bad = 0\nlet k = 0\nwhile k < length(dx)\n if dx\[k\] [expr {$dir eq "up" ? "<" : ">"}] -1e-6 * [expr {$dir eq "up" ? 1 : -1}]\n  let bad = bad + 1\n end\n let k = k + 1\nend\necho RES nonmono_$dir \$&bad\n"
    }
    append c "quit\n.endc\n.end\n"
    return $c
}

proc margin_check {cell corner res} {
    global margin CORNER
    lassign $CORNER($corner) lib temp vdd
    set out [dict create]
    set lines {}
    set lim [expr {$margin(level_frac)*$vdd}]
    set x0 [dict get $res x_0]; set x1 [dict get $res x_1]
    dict set out levels [list $x0 $x1]
    lappend lines [list [expr {$x0 <= $lim && $vdd - $x1 <= $lim}] [format "output levels: X = %.5f V with A = 0 and %.5f V with A = VDD (bound within %.4f V = %.0f %% VDD of the rail)" $x0 $x1 $lim [expr {100*$margin(level_frac)}]]]
    foreach dir {up down} {
        set t [dict get $res thr_$dir]
        set nm [dict get $res nonmono_$dir]
        dict set out thr $dir $t
        dict set out nonmono $dir $nm
        set ok [expr {$t >= $margin(thr_lo)*$vdd && $t <= $margin(thr_hi)*$vdd && $nm == 0}]
        lappend lines [list $ok [format "switching threshold: A swept %s in %g V steps: X crosses VDD/2 at A = %.4f V (%.1f %% VDD; bound %.0f-%.0f %% VDD), %s" \
            [expr {$dir eq "up" ? "0->VDD" : "VDD->0"}] $margin(sweep_step) $t [expr {100*$t/$vdd}] [expr {100*$margin(thr_lo)}] [expr {100*$margin(thr_hi)}] \
            [expr {$nm == 0 ? "X monotonic in A" : "X moves against the sweep at $nm steps"}]]]
    }
    dict set out lines $lines
    return $out
}
