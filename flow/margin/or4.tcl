# Dynamic-node margins of the OR4 (precharged nodes X and X_N), one ngspice
# session per cell and corner, on the extracted netlist with parasitics: the
# comparators' margins (flow/margin/comparator.tcl) with the OR4's cases.
# Stated bounds (the comparators' own):
set margin(hold_us) 1.0         ;# evaluate time held: the CLK high phase of a 0.5 MHz clock
set margin(keep_frac) 0.8       ;# a held-high node must stay above 0.8 VDD
set margin(noise_width) 0.2     ;# ns, width of the noise pulse on an input
set margin(noise_min_frac) 0.25 ;# the largest harmless pulse must be >= 0.25 VDD
set margin(pre_frac) 0.95       ;# precharged = within 5 % of VDD
set margin(pre_max) 1.0         ;# ns: 40 % of the 2.5 ns low phase of a 200 MHz clock
# cases DCBA; X is held high when any input is high, X_N when none is
proc or4m_node {ab} { return [expr {$ab ne "0000" ? "x" : "x_n"}] }
proc or4m_bits {ab} { return [lreverse [split $ab ""]] }   ;# A B C D
proc or4m_set {ab vdd {per 40}} {
    set c ""
    foreach p {a b c d} b [or4m_bits $ab] { append c "alter @v$p\[pulse\] = \[ [expr {$b*$vdd}] [expr {$b*$vdd}] 1n 50p 50p 1n ${per}n \]\n" }
    return $c
}
proc or4m_cases {} {
    set o {}
    for {set k 0} {$k < 16} {incr k} { lappend o [format %d%d%d%d [expr {($k>>3)&1}] [expr {($k>>2)&1}] [expr {($k>>1)&1}] [expr {$k&1}]] }
    return $o
}
# keeper cases: X_N held (0000), X held through one off stack nfet (one input high,
# the leakiest) or four (1111)
set margin(keep_cases) {0000 0001 0010 0100 1000 1111}
# charge sharing: every previous case -> the cases whose held node sees the most
# tree capacitance: X with one input high (the other three stack nfets on), X_N (0000)
set margin(share_to) {0000 0001 0010 0100 1000}
# noise: {case pin node}: a pulse on a low input with 0000 (X_N held), a dip on the
# only high input (X held)
set margin(noise_cases) {{0000 a x_n} {0000 d x_n} {0001 a x} {1000 d x}}

proc margin_control {cell pex ports corner work} {
    global margin CORNER
    lassign $CORNER($corner) lib temp vdd
    set d "* $cell margins $corner\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append d "VCLK clk 0 PULSE(0 $vdd 2n 50p 50p 4n 10n)\n"
    foreach p {a b c d} { append d "V[string toupper $p] $p 0 PULSE(0 0 1n 50p 50p 1n 20n)\n" }
    set dports [lmap p $ports {expr {$p eq "VPWR" ? "vdut" : [string tolower $p]}}]
    append d "VDUT vdut 0 $vdd\nIKX x 0 DC 0\nIKX_N x_n 0 DC 0\nXDUT $dports $cell\n"
    append d "CX x 0 4f\nCXN x_n 0 4f\nXLX x vgnd vnb vpb vpwr lx sky130_fd_sc_hd__inv_1\nXLXN x_n vgnd vnb vpb vpwr lxn sky130_fd_sc_hd__inv_1\n"
    append d "XTRIP trip vgnd vnb vpb vpwr trip sky130_fd_sc_hd__inv_1\n.end\n"
    write_file $work/deck.cir $d
    set c "* $cell margins $corner\n.control\nset noaskquit\nsource $work/deck.cir\n"
    append c "op\necho RES trip \$&v(trip)\n"
    set thr [expr {$margin(keep_frac)*$vdd}]
    set T [expr {$margin(hold_us)*1000}]
    # 1. keeper against leakage
    foreach ab $margin(keep_cases) {
        set node [or4m_node $ab]
        append c "alter @vclk\[pulse\] = \[ 0 $vdd 2n 50p 50p ${T}n [expr {2*$T}]n \]\n[or4m_set $ab $vdd]"
        append c "tran 1n [expr {$T + 1}]n\nlet v = 0\nmeas tran v min v($node) from=3n to=[expr {$T + 1}]n\necho RES keep_$ab \$&v\n"
        append c "alter @vclk\[pulse\] = \[ $vdd $vdd 2n 50p 50p 1n 20n \]\nop\necho RES leak_$ab \$&i(vdut)\n"
        append c "dc ik$node 0 100u 0.1u\nlet ifail = 1\nmeas dc ifail when v($node)=$thr fall=1\necho RES ifail_$ab \$&ifail\nalter ik$node dc=0\n"
    }
    # 2. charge sharing: inputs changed in mid-precharge (7 ns) from case p to case ab
    append c "alter @vclk\[pulse\] = \[ 0 $vdd 2n 50p 50p 4n 10n \]\n"
    foreach p [or4m_cases] {
        foreach ab $margin(share_to) {
            set node [or4m_node $ab]
            foreach s {a b c d} b0 [or4m_bits $p] b1 [or4m_bits $ab] {
                append c "alter @v$s\[pulse\] = \[ [expr {$b0*$vdd}] [expr {$b1*$vdd}] 7n 50p 50p 20n 40n \]\n"
            }
            append c "tran 5p 16.5n 0 $::TMAX\nlet v = 0\nmeas tran v min v($node) from=12n to=16n\necho RES share_${p}_$ab \$&v\n"
        }
    }
    # 3. input noise during evaluate: largest harmless pulse, by bisection
    set w $margin(noise_width)
    foreach nc $margin(noise_cases) {
        lassign $nc ab pin node
        set base [expr {[lindex [or4m_bits $ab] [lsearch {a b c d} $pin]]*$vdd}]
        set sign [expr {$base > 0 ? -1 : 1}]
        append c [or4m_set $ab $vdd]
        append c "set lo = 0\nset hi = $vdd\nrepeat 8\n let mid = (\$lo + \$hi) / 2\n set midv = \"\$&mid\"\n let lv = $base + $sign * mid\n"
        append c " alter @v$pin\[pulse\] = \[ $base \$&lv 13n 50p 50p [expr {$w - 0.05}]n 40n \]\n tran 5p 16.5n 0 $::TMAX\n"
        append c " let v = 0\n meas tran v min v($node) from=12.5n to=16n\n let t = 0\n meas tran t find v(trip) at=1n\n"
        append c " if (v >= t)\n  set lo = \"\$midv\"\n else\n  set hi = \"\$midv\"\n end\nend\necho RES noise_${ab}_$pin \$lo\n"
    }
    # 4. minimum precharge width, for each output after it evaluated low:
    #    X_N (A high) and X (0000); node >= pre_frac VDD at the next rise
    foreach {node ab} {x_n 0001 x 0000} {
        append c [or4m_set $ab $vdd]
        append c "set lo = 5e-9\nset hi = 0.01e-9\nrepeat 10\n let mid = (\$lo + \$hi) / 2\n set midv = \"\$&mid\"\n let per = 4.05e-9 + mid\n let t2 = 2e-9 + per + 25e-12\n set t2v = \"\$&t2\"\n"
        append c " alter @vclk\[pulse\] = \[ 0 $vdd 2n 50p 50p 4n \$&per \]\n tran 5p 12n 0 $::TMAX\n let v = 0\n meas tran v find v($node) at=\$t2v\n"
        append c " if (v >= [expr {$margin(pre_frac)*$vdd}])\n  set lo = \"\$midv\"\n else\n  set hi = \"\$midv\"\n end\nend\necho RES prew_$node \$lo\n"
    }
    append c "quit\n.endc\n.end\n"
    return $c
}

proc margin_check {cell corner res} {
    global margin CORNER
    lassign $CORNER($corner) lib temp vdd
    set out [dict create]
    set g {{k} { upvar res res; if {![dict exists $res $k]} { error "no result $k" }; return [dict get $res $k] }}
    set trip [apply $g trip]
    dict set out trip $trip
    set worst $vdd; set wcase ""; set lmax 0; set imin 1
    foreach ab $margin(keep_cases) {
        set v [apply $g keep_$ab]
        if {$v < $worst} { set worst $v; set wcase $ab }
        set ifail [apply $g ifail_$ab]
        dict set out ifail $ab $ifail
        set imin [expr {min($imin, $ifail)}]
        set lmax [expr {max($lmax, abs([apply $g leak_$ab]))}]
    }
    dict set out keep_min $worst
    dict set out keep_case $wcase
    set thr [expr {$margin(keep_frac)*$vdd}]
    set lines {}
    set stands [expr {$imin >= 1 ? "more than 100 uA" : [format "%.2f uA" [expr {$imin*1e6}]]}]
    lappend lines [list [expr {$worst >= $thr}] [format "keeper: held-high node after %.1f us at CLK high, worst case DCBA=%s: %.3f V (bound %.2f V = %.0f %% VDD); in DC it stands %s of extra current before falling below the bound, %.2g x the cell's own leakage" \
        $margin(hold_us) $wcase $worst $thr [expr {100*$margin(keep_frac)}] $stands [expr {min($imin,100e-6)/max($lmax,1e-15)}]]]
    set smin $vdd; set sseq ""
    foreach p [or4m_cases] { foreach ab $margin(share_to) {
        set v [apply $g share_${p}_$ab]
        if {$v < $smin} { set smin $v; set sseq "$p->$ab" } } }
    dict set out share_min $smin; dict set out share_seq $sseq
    lappend lines [list [expr {$smin > $trip}] [format "charge sharing: worst droop of a node that must stay high, sequence DCBA %s (16 x %d sequences): min %.3f V (%.0f mV droop), above the next stage's trip point %.3f V by %.0f mV" \
        $sseq [llength $margin(share_to)] $smin [expr {1000*($vdd - $smin)}] $trip [expr {1000*($smin - $trip)}]]]
    set nmin $vdd; set ncase ""
    foreach nc $margin(noise_cases) {
        lassign $nc ab pin node
        set v [apply $g noise_${ab}_$pin]
        if {$v < $nmin} { set nmin $v; set ncase "DCBA=$ab on [string toupper $pin]" }
    }
    dict set out noise_min $nmin; dict set out noise_case $ncase
    lappend lines [list [expr {$nmin >= $margin(noise_min_frac)*$vdd}] [format "input noise: largest harmless %.1f ns pulse on an input during evaluate, worst case %s: %.3f V (bound %.3f V = %.0f %% VDD)" \
        $margin(noise_width) $ncase $nmin [expr {$margin(noise_min_frac)*$vdd}] [expr {100*$margin(noise_min_frac)}]]]
    set px [expr {[apply $g prew_x]*1e9}]; set pxn [expr {[apply $g prew_x_n]*1e9}]
    set pw [expr {max($px, $pxn)}]
    dict set out prew $pw
    lappend lines [list [expr {$pw <= $margin(pre_max)}] [format "precharge: minimum CLK low width to bring the output that fell within %.0f %% of VDD: X %.3f ns, X_N %.3f ns (bound %.2f ns)" \
        [expr {100*(1-$margin(pre_frac))}] $px $pxn $margin(pre_max)]]
    dict set out lines $lines
    return $out
}
