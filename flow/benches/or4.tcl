# Bench for the dynamic differential OR4 (pins A B C D CLK X X_N).
# Stimulus: CLK period 10 ns, rising at 5 ns + 10 k, 4.8 ns high, 0.2 ns edges;
# cycle k evaluates case k (A = bit 0 ... D = bit 3 of k), k = 0..15, the inputs
# changing at 2 ns + 10 k (in precharge, 0.2 ns edges).  Load on each output:
# 4 fF plus the input of a kit sky130_fd_sc_hd__inv_1.
# Checks, per corner: in every evaluate window the outputs are correct and
# complementary (high > 0.8 VDD, low < 0.2 VDD 0.5 ns before CLK falls); both
# high 0.5 ns before every CLK rise; sampled values equal the Verilog model's.
set bench(corners) {tt_027C_1v80 ss_100C_1v60}
set bench(ncase) 16
set bench(per) 10.0
set bench(tstop) [expr {10.0 * 16 + 5}]

proc or4_bit {k pin} { return [expr {($k >> [lsearch {A B C D} $pin]) & 1}] }
proc or4_case {k} { return [expr {$k > 0 ? 1 : 0}] }   ;# X = A|B|C|D of case k

# PWL of an input: case k's bit from 2 ns + 10 k (0.2 ns edge)
proc or4_pwl {pin vdd} {
    global bench
    set v0 [or4_bit 0 $pin]
    set s "PWL(0 [expr {$v0*$vdd}]"
    for {set k 1} {$k < $bench(ncase)} {incr k} {
        set a [or4_bit [expr {$k-1}] $pin]; set b [or4_bit $k $pin]
        if {$a == $b} continue
        set t [expr {2 + $bench(per)*$k}]
        append s " ${t}n [expr {$a*$vdd}] [expr {$t+0.2}]n [expr {$b*$vdd}]"
    }
    return "$s)"
}

proc bench_control {cell pex ports work} {
    global bench CORNER
    set ctl "* $cell or4 bench, one ngspice session\n.control\nset noaskquit\n"
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set models [model_file $lib]
        set deck "* $cell $corner\n.include $models\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n"
        append deck ".temp $temp\n.option gmin=1e-15\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
        append deck "VCLK clk 0 PULSE(0 $vdd 5n 0.2n 0.2n 4.8n $bench(per)n)\n"
        foreach p {A B C D} { append deck "V$p [string tolower $p] 0 [or4_pwl $p $vdd]\n" }
        append deck "XDUT [string tolower $ports] $cell\n"
        foreach o {x x_n} {
            append deck "C$o $o 0 4f\nXL$o $o vgnd vnb vpb vpwr ld_$o sky130_fd_sc_hd__inv_1\n"
        }
        append deck ".end\n"
        set f $work/$corner.cir
        set fh [open $f w]; puts $fh $deck; close $fh
        append ctl "source $f\ntran 5p $bench(tstop)n 0 $::TMAX\n"
        set vh [expr {$vdd / 2.0}]
        for {set k 0} {$k < $bench(ncase)} {incr k} {
            set tr [expr {5 + $bench(per)*$k}]
            foreach o {x x_n} {
                foreach {name cmd} [list \
                    ${corner}_eval_${o}_$k "find v($o) at=[expr {$tr + 4.5}]n" \
                    ${corner}_pre_${o}_$k "find v($o) at=[expr {$tr - 0.5}]n" \
                    ${corner}_tfall_${o}_$k "when v($o)=$vh fall=1 td=${tr}n"] {
                    append ctl "let $name = -1\nmeas tran $name $cmd\necho RES $name \$&$name\n"
                }
            }
            append ctl "let ${corner}_tclk_$k = -1\nmeas tran ${corner}_tclk_$k when v(clk)=$vh rise=[expr {$k+1}]\necho RES ${corner}_tclk_$k \$&${corner}_tclk_$k\n"
        }
        append ctl "let ${corner}_q = 0\nmeas tran ${corner}_q integ i(vpwr) from=0 to=[expr {$bench(per)*$bench(ncase)}]n\necho RES ${corner}_q \$&${corner}_q\n"
        # leakage per evaluate case: operating points, CLK high, gmin 1e-15; the outputs'
        # state is recorded so that a wrong-state solution is not reported as leakage
        set deck "* $cell $corner leakage\n.include $models\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
        append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\nVCLK clk 0 $vdd\nVA a 0 0\nVB b 0 0\nVC c 0 0\nVD d 0 0\n"
        append deck "XDUT [string tolower $ports] $cell\n.end\n"
        set f $work/${corner}_leak.cir
        set fh [open $f w]; puts $fh $deck; close $fh
        append ctl "source $f\n"
        for {set k 0} {$k < $bench(ncase)} {incr k} {
            foreach p {A B C D} { append ctl "alter v[string tolower $p] dc=[expr {[or4_bit $k $p]*$vdd}]\n" }
            append ctl "op\necho RES ${corner}_leak_$k \$&i(vpwr)\necho RES ${corner}_leakx_$k \$&v(x)\necho RES ${corner}_leakxn_$k \$&v(x_n)\n"
        }
    }
    append ctl "quit\n.endc\n.end\n"
    return $ctl
}

# Verilog model run with the same stimulus: dict {eval|pre} k -> {X X_N}
proc model_samples {cell work} {
    global bench
    set v [cell_dir $cell]/$cell.v
    if {![file exists $v]} { die $cell simulate "no Verilog model $v" }
    set tb "`timescale 1ns/1ps\nmodule tb;\nreg A, B, C, D, CLK;\nwire X, X_N;\n"
    append tb "$cell dut(.A(A), .B(B), .C(C), .D(D), .CLK(CLK), .X(X), .X_N(X_N));\n"
    append tb "initial begin CLK = 0; #5.1; forever begin CLK = 1; #5; CLK = 0; #5; end end\n"
    append tb "initial begin {D, C, B, A} = 4'd0; #2.1; forever begin #$bench(per); {D, C, B, A} = {D, C, B, A} + 4'd1; end end\n"
    for {set k 0} {$k < $bench(ncase)} {incr k} {
        set tr [expr {5 + $bench(per)*$k}]
        append tb "initial begin #[expr {$tr + 4.5}]; \$display(\"S eval $k %b %b\", X, X_N); end\n"
        append tb "initial begin #[expr {$tr - 0.5}]; \$display(\"S pre $k %b %b\", X, X_N); end\n"
    }
    append tb "initial #$bench(tstop) \$finish;\nendmodule\n"
    set f $work/tb.v
    set fh [open $f w]; puts $fh $tb; close $fh
    if {[catch {exec iverilog -g2012 -gspecify -o $work/tb.vvp $f $v 2>@1} msg]} { die $cell simulate "iverilog: $msg" }
    set result [dict create]
    foreach line [split [exec vvp -n $work/tb.vvp] \n] {
        if {[regexp {^S (\w+) (\d+) (\S) (\S)} $line -> ph k x xn]} { dict set result $ph $k [list $x $xn] }
    }
    return $result
}

proc or4_logic {v hi lo} { return [expr {$v > $hi ? 1 : ($v < $lo ? 0 : "x")}] }

proc bench_check {cell res work tag} {
    global bench CORNER
    set model [model_samples $cell $work]
    set rep [dict create]
    foreach corner $bench(corners) {
        lassign $CORNER($corner) lib temp vdd
        set hi [expr {0.8*$vdd}]; set lo [expr {0.2*$vdd}]
        set bad {}; set mismatch {}; set nsamp 0
        for {set k 0} {$k < $bench(ncase)} {incr k} {
            set want [or4_case $k]
            set case [format %d%d%d%d [or4_bit $k D] [or4_bit $k C] [or4_bit $k B] [or4_bit $k A]]
            set x [dict get $res ${corner}_eval_x_$k]; set xn [dict get $res ${corner}_eval_x_n_$k]
            set px [dict get $res ${corner}_pre_x_$k]; set pxn [dict get $res ${corner}_pre_x_n_$k]
            set lx [or4_logic $x $hi $lo]; set lxn [or4_logic $xn $hi $lo]
            if {$lx ne $want || $lxn ne [expr {!$want}]} {
                lappend bad [format "DCBA=%s eval X=%.3f X_N=%.3f V (want X=%d)" $case $x $xn $want]
            }
            if {$px < $hi || $pxn < $hi} { lappend bad [format "DCBA=%s precharge X=%.3f X_N=%.3f V" $case $px $pxn] }
            foreach ph {eval pre} l [list [list $lx $lxn] [list [or4_logic $px $hi $lo] [or4_logic $pxn $hi $lo]]] {
                if {![dict exists $model $ph $k]} { lappend mismatch "DCBA=$case $ph: no model sample"; continue }
                set m [dict get $model $ph $k]
                incr nsamp
                if {$m ne $l} { lappend mismatch "DCBA=$case $ph: layout [join $l {}] model [join $m {}]" }
            }
            set fo [expr {$want ? "x_n" : "x"}]
            set tf [dict get $res ${corner}_tfall_${fo}_$k]
            set tc [dict get $res ${corner}_tclk_$k]
            set tr [expr {(5 + $bench(per)*$k)*1e-9}]
            set d [expr {($tf > 0 && $tf < $tr + 4.8e-9) ? ($tf - $tc)*1e12 : -1}]
            dict set rep $corner case $case [list $fo $d]
            # leakage (CLK high): only an operating point in the evaluated state counts
            set vx [dict get $res ${corner}_leakx_$k]; set vxn [dict get $res ${corner}_leakxn_$k]
            if {($vx > $vdd/2) == $want && ($vxn > $vdd/2) != $want} {
                dict set rep $corner leak $case [expr {-[dict get $res ${corner}_leak_$k] * 1e9}]
            } else {
                dict set rep $corner leak $case wrong_state
                lappend bad [format "DCBA=%s leakage operating point in the wrong state (X=%.2f X_N=%.2f V)" $case $vx $vxn]
            }
        }
        dict set rep $corner energy_fj [expr {-[dict get $res ${corner}_q] * $vdd / $bench(ncase) * 1e15}]
        if {$bad eq ""} {
            puts "PASS $cell sim $corner: 16 evaluate cases correct and complementary (>[format %.2f $hi] / <[format %.2f $lo] V), both outputs high in precharge, leakage points in the evaluated state"
        } else {
            puts "FAIL $cell sim $corner: [join $bad {; }]"
        }
        if {$mismatch eq "" && $nsamp == 2*$bench(ncase)} {
            puts "PASS $cell model $corner: Verilog model equals extracted layout at $nsamp sample points (16 cases x eval/precharge)"
        } else {
            puts "FAIL $cell model $corner: [join $mismatch {; }] ($nsamp samples)"
        }
    }
    dict set rep ngspice_seconds [dict get $res ngspice_seconds]
    set fh [open $work/../$tag.results w]; puts $fh $rep; close $fh
}
