# Bench for a delay element (pins A X, X = A delayed; bench kind delay).
# One ngspice session runs every corner of bench(corners) on the extracted
# netlist with R and C; load on X: 4 fF plus the input of a kit inv_1.
# Vector (bench(events), edges bench(edge) ns 0-100 %): A low, then pulses of
# decreasing width down to bench(short) ns, A held high and low.  X is sampled
# 1 ns after every edge and 0.1 ns before the next (the settled value) and
# compared with the function (X = A) and with the Verilog model (iverilog) run
# on the same events.
# Checks, per corner: every sample correct (high > 0.8 VDD, low < 0.2 VDD); the
# A->X rise and fall delays (50 % to 50 %, first rising and falling edge) within
# the cell's stated bounds bench(bounds,<corner>) {lo hi} (ps); X rail to rail
# (within 2 % VDD of the rails at the settled samples).  Across corners: the
# delays ordered ff < tt < ss (bench(order)), rise and fall each.
# Leakage per A state from operating points (gmin 1e-15).

if {![info exists bench(corners)]} { set bench(corners) {ff_n40C_1v95 tt_027C_1v80 ss_100C_1v60} }
if {![info exists bench(order)]} { set bench(order) {ff_n40C_1v95 tt_027C_1v80 ss_100C_1v60} }
set bench(edge) 0.1
# events: time (ns) value of A
set bench(events) {0 0  2 1  7 0  12 1  14 0  16 1  17 0  19 1  23 0}
set bench(tstop) 27
set bench(rail_frac) 0.02

proc dly_pwl {vdd} {
    global bench
    set e [expr {$bench(edge) / 2.0}]
    set pts {}; set last ""
    foreach {t v} $bench(events) {
        if {$last eq ""} { lappend pts 0 [expr {$v*$vdd}]; set last $v; continue }
        lappend pts [format %gn [expr {$t - $e}]] [expr {$last*$vdd}] [format %gn [expr {$t + $e}]] [expr {$v*$vdd}]
        set last $v
    }
    return "PWL([join $pts { }])"
}
# sample times: 1 ns after each edge and 0.1 ns before the next edge (or the end)
proc dly_samples {} {
    global bench
    set out {}
    set ev $bench(events)
    for {set k 0} {$k < [llength $ev]} {incr k 2} {
        set t [lindex $ev $k]
        set next [expr {$k + 2 < [llength $ev] ? [lindex $ev [expr {$k+2}]] : $bench(tstop)}]
        if {$t > 0 && $t + 1.0 < $next - 0.1} { lappend out [expr {$t + 1.0}] }
        lappend out [expr {$next - 0.1}]
    }
    return $out
}

proc bench_control {cell pex ports work} {
    global bench CORNER
    set ctl "* $cell delay bench, one ngspice session\n.control\nset noaskquit\n"
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set vh [expr {$vdd/2.0}]
        set deck "* $cell $corner vector\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n"
        append deck ".temp $temp\n.option gmin=1e-15\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
        append deck "VA a 0 [dly_pwl $vdd]\n"
        append deck "XDUT [string tolower $ports] $cell\nCX x 0 4f\nXLX x vgnd vnb vpb vpwr ld_x sky130_fd_sc_hd__inv_1\n.end\n"
        set f $work/${corner}_vector.cir
        write_file $f $deck
        append ctl "source $f\ntran 1p $bench(tstop)n 0 $::TMAX\n"
        set k 0
        foreach t [dly_samples] {
            append ctl "let ${corner}_s$k = -1\nmeas tran ${corner}_s$k find v(x) at=${t}n\necho RES ${corner}_s$k \$&${corner}_s$k\n"
            incr k
        }
        foreach dir {rise fall} {
            set n ${corner}_$dir
            append ctl "let ${n}_ta = -1\nmeas tran ${n}_ta when v(a)=$vh $dir=1\necho RES ${n}_ta \$&${n}_ta\n"
            append ctl "let ${n}_tx = -1\nmeas tran ${n}_tx when v(x)=$vh $dir=1\necho RES ${n}_tx \$&${n}_tx\n"
            append ctl "let ${n}_d = ${n}_tx - ${n}_ta\necho RES ${n}_d \$&${n}_d\n"
        }
        append ctl "let ${corner}_q = 0\nmeas tran ${corner}_q integ i(vpwr) from=0 to=$bench(tstop)n\necho RES ${corner}_q \$&${corner}_q\n"
        # leakage per state of A
        set deck "* $cell $corner leakage\n.include [model_file $lib]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\nVA a 0 0\nXDUT [string tolower $ports] $cell\n.end\n"
        set f $work/${corner}_leak.cir
        write_file $f $deck
        append ctl "source $f\n"
        foreach a {0 1} {
            append ctl "alter va dc=[expr {$a*$vdd}]\nop\necho RES ${corner}_leak_$a \$&i(vpwr)\necho RES ${corner}_leakx_$a \$&v(x)\n"
        }
    }
    append ctl "quit\n.endc\n.end\n"
    return $ctl
}

# Verilog model on the same events: sampled X per sample index
proc model_samples {cell work} {
    global bench
    set tb "`timescale 1ns/1ps\nmodule tb;\nreg A;\nwire X;\n$cell dut(.A(A), .X(X));\n"
    foreach {t val} $bench(events) { append tb "initial #$t A = 1'b$val;\n" }
    set k 0
    foreach t [dly_samples] { append tb "initial #$t \$display(\"S $k %b\", X);\n"; incr k }
    append tb "initial #$bench(tstop) \$finish;\nendmodule\n"
    return [model_samples_of $cell $work $tb]
}

# expected X (= A) at each sample, from the events
proc dly_expected {} {
    global bench
    set want {}; set k 0
    foreach ts [dly_samples] {
        set a x
        foreach {t v} $bench(events) { if {$t <= $ts} { set a $v } }
        dict set want $k $a; incr k
    }
    return $want
}

proc bench_check {cell res work tag} {
    global bench CORNER
    set model [model_samples $cell $work]
    set want [dly_expected]
    set rep [dict create]
    set ns [llength [dly_samples]]
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set hi [expr {0.8*$vdd}]; set lo [expr {0.2*$vdd}]
        set bad {}; set mismatch {}
        set xmin 1e9; set xmax -1e9
        set k 0
        foreach t [dly_samples] {
            set x [dict get $res ${corner}_s$k]
            set lx [expr {$x > $hi ? 1 : ($x < $lo ? 0 : "x")}]
            if {$lx ne [dict get $want $k]} { lappend bad [format "%g ns: X=%.3f V, want %s" $t $x [dict get $want $k]] }
            if {![dict exists $model $k] || $lx ne [dict get $model $k]} {
                lappend mismatch [format "%g ns: layout %s model %s" $t $lx [expr {[dict exists $model $k] ? [dict get $model $k] : "none"}]]
            }
            # rail-to-rail: the settled high samples near VDD, low samples near 0
            if {[dict get $want $k] eq "1"} { set xmin [expr {min($xmin, $vdd - $x)}] } else { set xmax [expr {max($xmax, $x)}] }
            incr k
        }
        set xmin [expr {$vdd - $xmin}]
        set rail [expr {$bench(rail_frac)*$vdd}]
        if {$vdd - $xmin > $rail || $xmax > $rail} {
            lappend bad [format "X not rail to rail: highest settled low %.4f V, lowest settled high %.4f V (bound %.0f %% VDD from the rail)" $xmax $xmin [expr {100*$bench(rail_frac)}]]
        }
        lassign $bench(bounds,$corner) blo bhi
        set dl {}
        foreach dir {rise fall} {
            set ta [dict get $res ${corner}_${dir}_ta]; set tx [dict get $res ${corner}_${dir}_tx]
            set d [expr {($ta > 0 && $tx > $ta) ? [dict get $res ${corner}_${dir}_d]*1e12 : -1}]
            dict set rep $corner delay $dir $d
            lappend dl [format "%s %.1f ps" $dir $d]
            if {$d < 0} { lappend bad "X did not $dir" } elseif {$d < $blo || $d > $bhi} {
                lappend bad [format "A->X %s %.1f ps outside the stated bounds %g-%g ps" $dir $d $blo $bhi]
            }
        }
        dict set rep $corner bounds [list $blo $bhi]
        dict set rep $corner levels [list $xmax $xmin]
        dict set rep $corner energy_fj [expr {-[dict get $res ${corner}_q] * $vdd * 1e15}]
        foreach a {0 1} {
            dict set rep $corner leak $a [expr {-[dict get $res ${corner}_leak_$a] * 1e9}]
            set lx [dict get $res ${corner}_leakx_$a]
            if {($a && $lx < $vdd - $rail) || (!$a && $lx > $rail)} { lappend bad [format "operating point A=%d: X=%.4f V" $a $lx] }
        }
        if {$bad eq ""} {
            puts [format "PASS %s sim %s: %d samples of X = A correct (>%.2f / <%.2f V); A->X %s (bounds %g-%g ps); X rail to rail (settled low <= %.4f V, high >= %.4f V)" \
                $cell $corner $ns $hi $lo [join $dl ", "] $blo $bhi $xmax $xmin]
        } else {
            puts "FAIL $cell sim $corner: [join $bad {; }]"
        }
        if {$mismatch eq ""} {
            puts "PASS $cell model $corner: Verilog model equals extracted layout at $ns sample points"
        } else {
            puts "FAIL $cell model $corner: [join $mismatch {; }]"
        }
    }
    # ordering across corners: each delay strictly increasing along bench(order)
    foreach dir {rise fall} {
        set vals {}; set ok 1; set prev -1
        foreach corner $bench(order) {
            if {![dict exists $rep $corner delay $dir]} { set ok 0; lappend vals "$corner: not run"; continue }
            set d [dict get $rep $corner delay $dir]
            if {$d <= $prev} { set ok 0 }
            set prev $d
            lappend vals [format "%s %.1f" $corner $d]
        }
        puts "[expr {$ok ? "PASS" : "FAIL"}] $cell sim order $dir: A->X $dir delay [expr {$ok ? "increases" : "does not increase"}] along [join $bench(order) { < }] ([join $vals {, }] ps)"
    }
    dict set rep ngspice_seconds [dict get $res ngspice_seconds]
    write_file $work/../$tag.results $rep
}
