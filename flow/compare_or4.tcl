# build/me_err4_1/compare_or4.dict: me_err4_1 beside the kit's sky130_fd_sc_hd__or4_1,
# both after Magic extraction with R and C (the kit cell cut from the kit GDS by
# flow/kit_cell.py and extracted by the same flow/extract.tcl), one load (4 fF plus
# a kit inv_1 input on each output), 0.1 ns edges, tt (27 C, 1.80 V) and ss
# (100 C, 1.60 V).  flow/datasheet.tcl puts the table into reports/me_err4_1.md.
# tclsh flow/compare_or4.tcl ?cell?
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/corners.tcl
set cell [expr {[llength $argv] ? [lindex $argv 0] : "me_err4_1"}]
set KIT sky130_fd_sc_hd__or4_1
set corners {tt_027C_1v80 ss_100C_1v60}
set work $ROOT/build/$cell/compare_or4
file delete -force $work; file mkdir $work
source $ROOT/flow/benches/or4.tcl   ;# or4_pwl, or4_bit: the bench's 16-case stimulus
set bench(per) 10.0
proc ports_of {pex name} {
    regsub -all {\n\+} [read_file $pex] " " t
    if {![regexp -line "^\\.subckt $name (.*)\$" $t -> p]} { die $name compare "no .subckt $name in $pex" }
    return [string tolower $p]
}
proc header {name corner pex} {
    lassign $::CORNER($corner) lib temp vdd
    set d "* $name $corner\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    return $d
}
proc ld {o} { return "C$o $o 0 4f\nXL$o $o vgnd vnb vpb vpwr ld_$o sky130_fd_sc_hd__inv_1\n" }
proc meas {n args} { return "let $n = -1\nmeas tran $n [join $args]\necho RES $n \$&$n\n" }
proc run_session {name ctl} {
    global work
    set d $work/$name
    file mkdir $d
    spiceinit $d
    write_file $d/run.sp $ctl
    cd $d
    catch {exec ngspice -b run.sp << "" 2>@1} log
    write_file $d/ngspice.log $log
    set r [ctl_results $log]
    return $r
}
proc need {r k} { if {![dict exists $r $k] || [dict get $r $k] == -1} { die $::cell compare "no measurement $k" }; return [dict get $r $k] }

# ---- ours: the bench's 16 cases with 0.1 ns edges; delay CLK 50 % -> falling output 50 %
set pex $ROOT/build/$cell/$cell.pex.spice
set ctl "* $cell vs $KIT\n.control\nset noaskquit\n"
foreach corner $corners {
    lassign $CORNER($corner) lib temp vdd
    set vh [expr {$vdd/2.0}]
    set d [header $cell $corner $pex]
    append d "VCLK clk 0 PULSE(0 $vdd 5n 0.1n 0.1n 4.9n 10n)\n"
    foreach p {A B C D} { append d "V$p [string tolower $p] 0 [string map {0.2n 0.1n} [or4_pwl $p $vdd]]\n" }
    append d "XDUT [ports_of $pex $cell] $cell\n[ld x][ld x_n].end\n"
    write_file $work/${cell}_$corner.cir $d
    append ctl "source $work/${cell}_$corner.cir\ntran 5p 165n 0 $::TMAX\n"
    for {set k 0} {$k < 16} {incr k} {
        set tr [expr {5 + 10*$k}]
        set o [expr {$k ? "x_n" : "x"}]
        append ctl [meas ${corner}_tc_$k when v(clk)=$vh td=${tr}n rise=1]
        append ctl [meas ${corner}_tf_$k when v($o)=$vh td=${tr}n fall=1]
        append ctl [meas ${corner}_tr_$k when v($o)=$vh td=[expr {$tr + 4}]n rise=1]
        append ctl [meas ${corner}_tcf_$k when v(clk)=$vh td=[expr {$tr + 4}]n fall=1]
    }
    append ctl [meas ${corner}_q integ i(vpwr) from=0n to=160n]
    append ctl [meas ${corner}_qc integ i(vclk) from=0n to=160n]
    # leakage per evaluate case (CLK high) and in precharge (CLK low, inputs low), with the outputs' state
    foreach {k clk} {0 1 1 1 15 1 0 0} {
        append ctl "alter @vclk\[pulse\] = \[ [expr {$clk*$vdd}] [expr {$clk*$vdd}] 1n 1n 1n 1n 10n \]\n"
        foreach p {A B C D} { append ctl "alter @v[string tolower $p]\[pwl\] = \[ 0 [expr {[or4_bit $k $p]*$vdd}] 1n [expr {[or4_bit $k $p]*$vdd}] \]\n" }
        append ctl "op\necho RES ${corner}_leak_${clk}_$k \$&i(vpwr)\necho RES ${corner}_lx_${clk}_$k \$&v(x)\necho RES ${corner}_lxn_${clk}_$k \$&v(x_n)\n"
    }
}
append ctl "quit\n.endc\n.end\n"
set R [run_session $cell $ctl]

# ---- the kit's static OR4: each input alone up and down (others low), 8 ns between edges
set kpex $ROOT/build/kit/$KIT.pex.spice
if {![file exists $kpex]} { die $cell compare "no extracted kit cell $kpex (make $kpex)" }
set seq {0000 0001 0000 0010 0000 0100 0000 1000 0000}
set ctl "* $KIT\n.control\nset noaskquit\n"
foreach corner $corners {
    lassign $CORNER($corner) lib temp vdd
    set vh [expr {$vdd/2.0}]
    set d [header $KIT $corner $kpex]
    foreach p {A B C D} {
        set s "PWL(0 0"
        for {set k 1} {$k < [llength $seq]} {incr k} {
            set t [expr {2 + 8*($k-1)}]
            set b0 [lindex [lreverse [split [lindex $seq [expr {$k-1}]] ""]] [lsearch {A B C D} $p]]
            set b1 [lindex [lreverse [split [lindex $seq $k] ""]] [lsearch {A B C D} $p]]
            append s " ${t}n [expr {$b0*$vdd}] [expr {$t+0.1}]n [expr {$b1*$vdd}]"
        }
        append d "V$p [string tolower $p] 0 $s)\n"
    }
    append d "XDUT [ports_of $kpex $KIT] $KIT\n[ld x].end\n"
    write_file $work/kit_$corner.cir $d
    append ctl "source $work/kit_$corner.cir\ntran 5p [expr {2 + 8*([llength $seq]-1)}]n 0 $::TMAX\n"
    for {set k 1} {$k < [llength $seq]} {incr k} {
        set t [expr {2 + 8*($k-1)}]
        append ctl [meas ${corner}_t_$k when v(x)=$vh td=${t}n [expr {$k % 2 ? "rise" : "fall"}]=1]
        append ctl "echo RES ${corner}_ti_$k [expr {($t + 0.05)*1e-9}]\n"
        append ctl [meas ${corner}_q_$k integ i(vpwr) from=${t}n to=[expr {$t+8}]n]
    }
    for {set k 0} {$k < 16} {incr k} {
        foreach p {A B C D} { append ctl "alter @v[string tolower $p]\[pwl\] = \[ 0 [expr {[or4_bit $k $p]*$vdd}] 1n [expr {[or4_bit $k $p]*$vdd}] \]\n" }
        append ctl "op\necho RES ${corner}_leak_$k \$&i(vpwr)\n"
    }
}
append ctl "quit\n.endc\n.end\n"
set K [run_session kit $ctl]

# ---- reduce
proc area_of_mag {f} { regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [read_file $f] -> x1 y1 x2 y2; return [expr {($x2-$x1)*($y2-$y1)/40000.0}] }
proc devices {spice} { set n 0; foreach l [split [read_file $spice] \n] { if {[regexp {^X.*sky130_fd_pr__[np]fet} $l]} { incr n } }; return $n }
regexp "MACRO $KIT\n.*?SIZE (\\S+) BY (\\S+) ;" [read_file $PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef] -> kw kh
set out [dict create area [area_of_mag $ROOT/build/$cell/$cell.mag] kit_area [expr {$kw*$kh}] \
    devices [devices $ROOT/build/$cell/$cell.sch.spice] kit_devices [devices $ROOT/build/kit/$KIT.lvs.spice]]
foreach corner $corners {
    lassign $CORNER($corner) lib temp vdd
    set worst 0; set wx 0; set wxn 0; set wr 0
    for {set k 0} {$k < 16} {incr k} {
        set dl [expr {([need $R ${corner}_tf_$k] - [need $R ${corner}_tc_$k])*1e12}]
        set rr [expr {([need $R ${corner}_tr_$k] - [need $R ${corner}_tcf_$k])*1e12}]
        set worst [expr {max($worst,$dl)}]; set wr [expr {max($wr,$rr)}]
        if {$k == 0} { set wx $dl } else { set wxn [expr {max($wxn,$dl)}] }
    }
    set lk {}
    foreach {k clk} {0 1 1 1 15 1 0 0} {
        set want [expr {$clk ? ($k > 0) : 1}]; set wantn [expr {$clk ? !($k > 0) : 1}]
        set vx [need $R ${corner}_lx_${clk}_$k]; set vxn [need $R ${corner}_lxn_${clk}_$k]
        if {($vx > $vdd/2) != $want || ($vxn > $vdd/2) != $wantn} { die $cell compare "$corner leakage CLK=$clk case $k: operating point in the wrong state" }
        lappend lk [expr {-[need $R ${corner}_leak_${clk}_$k]*$vdd*1e9}]
    }
    dict set out $corner ours [dict create delay_x $wx delay_xn $wxn worst $worst precharge $wr \
        energy [expr {-[need $R ${corner}_q]*$vdd/16*1e15}] clk_energy [expr {-[need $R ${corner}_qc]*$vdd/16*1e15}] \
        leak_nw $lk]
    set kr 0; set kf 0; set e 0
    for {set k 1} {$k < [llength $seq]} {incr k} {
        set dl [expr {([need $K ${corner}_t_$k] - [need $K ${corner}_ti_$k])*1e12}]
        if {$k % 2} { set kr [expr {max($kr,$dl)}] } else { set kf [expr {max($kf,$dl)}] }
        set e [expr {$e - [need $K ${corner}_q_$k]*$vdd*1e15/([llength $seq]-1)}]
    }
    set kl {}
    for {set k 0} {$k < 16} {incr k} { lappend kl [expr {-[need $K ${corner}_leak_$k]*$vdd*1e9}] }
    set kl [lsort -real $kl]
    dict set out $corner kit [dict create rise $kr fall $kf energy $e leak_min [lindex $kl 0] leak_max [lindex $kl end] \
        leak_mean [expr {[tcl::mathop::+ {*}$kl]/16.0}]]
}
write_file $ROOT/build/$cell/compare_or4.dict $out
puts $out
