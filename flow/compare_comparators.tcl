# reports/comparators.md: the meterflop comparators beside sky130_fd_sc_hd__xor2_1,
# all after Magic extraction with R and C, one bench, one load (4 fF plus a kit
# inv_1 input on each output), at tt (27 C, 1.80 V) and ss (100 C, 1.60 V), with
# 0.1 ns edges (and the study's 1 ns edges, labelled).  One ngspice session per cell.
# tclsh flow/compare_comparators.tcl <cell>...  (the comparators; the kit cell is added)
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/corners.tcl
set cells $argv
set KIT sky130_fd_sc_hd__xor2_1
set corners {tt_027C_1v80 ss_100C_1v60}
set T 30.0   ;# ns, the study's clock period: per-cycle energies and activity figures use it
set work $ROOT/build/compare
file mkdir $work

proc ports_of {pex name} {
    regsub -all {\n\+} [read_file $pex] " " t
    regexp -line "^\\.subckt $name (.*)\$" $t -> p
    return [string tolower $p]
}
proc header {name corner pex} {
    global CORNER
    lassign $CORNER($corner) lib temp vdd
    set d "* $name $corner\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    return $d
}
proc load {o} { return "C$o $o 0 4f\nXL$o $o vgnd vnb vpb vpwr ld_$o sky130_fd_sc_hd__inv_1\n" }
proc meas {n args} { return "let $n = -1\nmeas tran $n [join $args]\necho RES $n \$&$n\n" }
proc run_session {name ctl} {
    global work
    set d $work/$name
    file mkdir $d
    spiceinit $d
    write_file $d/run.sp $ctl
    set t0 [clock milliseconds]
    cd $d
    catch {exec ngspice -b run.sp << "" 2>@1} log
    write_file $d/ngspice.log $log
    set r [dict create seconds [expr {([clock milliseconds] - $t0)/1000.0}]]
    set r [dict merge $r [ctl_results $log]]
    return $r
}

# ---- a comparator: per case, 2 cycles with the inputs held, the second measured;
# one run with A toggling every cycle (B low) for the energy of an input change
proc comparator {cell} {
    global ROOT corners CORNER T work
    set pex $ROOT/build/$cell/$cell.pex.spice
    set ports [ports_of $pex $cell]
    set ctl "* $cell comparison\n.control\nset noaskquit\n"
    foreach corner $corners {
        lassign $CORNER($corner) lib temp vdd
        foreach e {0.1 1.0} {
            set tag ${corner}_[expr {$e == 0.1 ? "fast" : "slow"}]
            set d [header $cell $corner $pex]
            append d "VCLK clk 0 PULSE(0 $vdd 6n ${e}n ${e}n [expr {12.0}]n ${T}n)\nVA a 0 0\nVB b 0 0\n"
            append d "XDUT $ports $cell\n[load x][load x_n].end\n"
            write_file $work/${cell}_$tag.cir $d
            append ctl "source $work/${cell}_$tag.cir\n"
            set vh [expr {$vdd/2.0}]
            set t1 [expr {6 + $T}]
            foreach ab {00 01 10 11} {
                lassign [split $ab ""] a b
                append ctl "alter va dc=[expr {$a*$vdd}]\nalter vb dc=[expr {$b*$vdd}]\ntran 10p [expr {2*$T}]n 0 $::TMAX\n"
                set fo [expr {$a ^ $b ? "x_n" : "x"}]
                append ctl [meas ${tag}_tc_$ab when v(clk)=$vh td=${t1}n rise=1]
                append ctl [meas ${tag}_tf_$ab when v($fo)=$vh td=${t1}n fall=1]
                append ctl [meas ${tag}_q_$ab integ i(vpwr) from=${T}n to=[expr {2*$T}]n]
                append ctl [meas ${tag}_qc_$ab integ i(vclk) from=[expr {$t1 - 0.2}]n to=[expr {$t1 + 6}]n]
            }
            # A toggling at the start of every cycle (during precharge), B low
            append ctl "alter vb dc=0\nalter @va\[pulse\] = \[ 0 $vdd 1n ${e}n ${e}n [expr {$T - $e}]n [expr {2*$T}]n \]\n"
            append ctl "tran 10p [expr {3*$T}]n 0 $::TMAX\n[meas ${tag}_qtog integ i(vpwr) from=${T}n to=[expr {3*$T}]n]"
            append ctl "alter @va\[pulse\] = \[ 0 0 1n ${e}n ${e}n 1n [expr {2*$T}]n \]\n"
        }
        # leakage per evaluate case: CLK high, operating points
        foreach ab {00 01 10 11} {
            lassign [split $ab ""] a b
            append ctl "alter @vclk\[pulse\] = \[ $vdd $vdd 1n 1n 1n 1n ${T}n \]\nalter va dc=[expr {$a*$vdd}]\nalter vb dc=[expr {$b*$vdd}]\nop\necho RES ${corner}_leak_$ab \$&i(vpwr)\necho RES ${corner}_leakx_$ab \$&x\necho RES ${corner}_leakxn_$ab \$&x_n\n"
        }
    }
    append ctl "quit\n.endc\n.end\n"
    return [run_session $cell $ctl]
}

# ---- the kit's static XOR: every single-input transition, with 8 ns between edges
proc kit {} {
    global ROOT corners CORNER KIT work
    set pex $ROOT/build/kit/$KIT.pex.spice
    set ports [ports_of $pex $KIT]
    set ctl "* $KIT comparison\n.control\nset noaskquit\n"
    # sequence of AB: 00 -> 10 -> 00 -> 01 -> 11 -> 01 -> 00 -> ... transitions at 2, 10, 18, ... ns
    set seq {00 10 00 01 11 01 11 10 11}
    foreach corner $corners {
        lassign $CORNER($corner) lib temp vdd
        set vh [expr {$vdd/2.0}]
        foreach e {0.1 1.0} {
            set tag ${corner}_[expr {$e == 0.1 ? "fast" : "slow"}]
            set pa "PWL(0 0"; set pb "PWL(0 0"
            for {set k 1} {$k < [llength $seq]} {incr k} {
                set t [expr {2 + 8*($k-1)}]
                lassign [split [lindex $seq [expr {$k-1}]] ""] a0 b0
                lassign [split [lindex $seq $k] ""] a1 b1
                append pa " ${t}n [expr {$a0*$vdd}] [expr {$t+$e}]n [expr {$a1*$vdd}]"
                append pb " ${t}n [expr {$b0*$vdd}] [expr {$t+$e}]n [expr {$b1*$vdd}]"
            }
            set d [header $KIT $corner $pex]
            append d "VA a 0 $pa)\nVB b 0 $pb)\nXDUT $ports $KIT\n[load x].end\n"
            write_file $work/kit_$tag.cir $d
            append ctl "source $work/kit_$tag.cir\ntran 10p [expr {2 + 8*([llength $seq]-1)}]n 0 $::TMAX\n"
            for {set k 1} {$k < [llength $seq]} {incr k} {
                set t [expr {2 + 8*($k-1)}]
                set ti [expr {$t + $e/2.0}]
                set dir [expr {[lindex [split [lindex $seq $k] ""] 0] ^ [lindex [split [lindex $seq $k] ""] 1] ? "rise" : "fall"}]
                append ctl [meas ${tag}_t_$k when v(x)=$vh td=${t}n $dir=1]
                append ctl "echo RES ${tag}_ti_$k [expr {$ti*1e-9}]\n"
                append ctl [meas ${tag}_q_$k integ i(vpwr) from=${t}n to=[expr {$t+8}]n]
            }
        }
        foreach ab {00 01 10 11} {
            lassign [split $ab ""] a b
            append ctl "alter @va\[pwl\] = \[ 0 [expr {$a*$vdd}] 1n [expr {$a*$vdd}] \]\nalter @vb\[pwl\] = \[ 0 [expr {$b*$vdd}] 1n [expr {$b*$vdd}] \]\nop\necho RES ${corner}_leak_$ab \$&i(vpwr)\n"
        }
    }
    append ctl "quit\n.endc\n.end\n"
    return [list $seq [run_session kit $ctl]]
}

proc area_of {cell} {
    regexp {FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [read_file $::ROOT/cells/$cell/$cell.mag] -> x1 y1 x2 y2
    return [list [expr {($x2-$x1)*($y2-$y1)/40000.0}] [expr {round(($x2-$x1)/200.0/0.46)}]]
}
proc devices {spice} {
    set n 0; set p 0
    foreach l [split [read_file $spice] \n] {
        if {[regexp {^X.*sky130_fd_pr__nfet} $l]} { incr n }
        if {[regexp {^X.*sky130_fd_pr__pfet} $l]} { incr p }
    }
    return [list $n $p]
}
array set STUDY {me_ssdl_xor2_1 {SSDL 24 4.609 75.548} me_dcsl_xor2_1 {DCSL 23 7.025 16.598}
                 me_edcvsl_xor2_1 {EDCVSL 17 6.963 64.389} me_npmix_xor2_1 {NP-mixed 17 6.654 78.612}
                 me_dcvsl_xor2_1 {{dynamic DCVSL} - - -}}

# ---- run and tabulate
set rows {}
foreach cell $cells {
    set r [comparator $cell]
    dict set R $cell $r
}
lassign [kit] seq kr
set md "# Comparators beside sky130_fd_sc_hd__xor2_1\n\n"
append md "Generated by `tclsh flow/compare_comparators.tcl` (run by `make`) from this build's measurements; do not edit.\n"
append md "All cells after Magic extraction with R and C (the kit cell's GDS extracted by the same `flow/extract.tcl`); ngspice 45, kit FET models; "
append md "load on every output: 4 fF plus a sky130_fd_sc_hd__inv_1 input. Corners: tt (27 C, 1.80 V), ss (100 C, 1.60 V). "
append md "Edges 0.1 ns unless labelled 1 ns (the study's edges).\n\n"
append md "Ours: delay = CLK rising 50 % to the falling output's 50 %, per case AB (the other output stays high). "
append md "Energy per cycle = supply integral over one full clock period ($T ns) with the inputs held, per case, loads included; the CLK input's charge is given separately. "
append md "An evaluate-precharge cycle moves one output down and up: energy per output transition = half the cycle's. "
append md "The input-change energy is the extra supply energy of a cycle in which A toggles. "
append md "CLK input energy: charge the CLK source delivers on its rising edge times VDD (the clock driver pays it). "
append md "Energy per cycle at an input activity a (per input per cycle): ours = held-input energy + 2 a x input-change energy; kit = 2 a x energy per transition + leakage over the period.\n"
append md "Kit xor2_1: delay = input 50 % to X 50 %, per single-input transition (8 transitions), energy per transition = supply integral over the 8 ns after the edge.\n\n"
foreach corner $corners {
    lassign $CORNER($corner) lib temp vdd
    append md "## $corner\n\n| cell | delay 00 | 01 | 10 | 11 | worst ps | worst, 1 ns edges | energy/cycle fJ (00/01/10/11) | CLK input energy fJ/cycle | per output transition fJ | input change fJ | E/cycle at 10 % / 50 % activity fJ | leakage pA (00/01/10/11) | area um2 | sites | devices n+p (study) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach cell $cells {
        set r [dict get $R $cell]
        set row "| $cell |"; set worst 0; set worsts 0; set es {}; set qc 0
        foreach ab {00 01 10 11} {
            set d [expr {([dict get $r ${corner}_fast_tf_$ab] - [dict get $r ${corner}_fast_tc_$ab])*1e12}]
            set ds [expr {([dict get $r ${corner}_slow_tf_$ab] - [dict get $r ${corner}_slow_tc_$ab])*1e12}]
            append row [format " %.0f |" $d]
            set worst [expr {max($worst,$d)}]; set worsts [expr {max($worsts,$ds)}]
            lappend es [expr {-[dict get $r ${corner}_fast_q_$ab]*$vdd*1e15}]
            set qc [expr {$qc + [dict get $r ${corner}_fast_qc_$ab]/4.0}]
        }
        set e0 [expr {([lindex $es 0] + [lindex $es 2]) / 2.0}]   ;# B low, A held low/high
        set etog [expr {-[dict get $r ${corner}_fast_qtog]*$vdd*1e15 / 2.0}]
        set ein [expr {$etog - $e0}]
        set eavg [expr {([lindex $es 0]+[lindex $es 1]+[lindex $es 2]+[lindex $es 3])/4.0}]
        # an operating point is a leakage figure only if it holds the evaluated
        # state (X = A xor B); a DC solution in the other latch state is marked
        set lk {}
        foreach ab {00 01 10 11} {
            set xo [expr {[string index $ab 0] ^ [string index $ab 1]}]
            set vx [dict get $r ${corner}_leakx_$ab]; set vxn [dict get $r ${corner}_leakxn_$ab]
            if {($vx > $vdd/2) == $xo && ($vxn > $vdd/2) != $xo} {
                lappend lk [format %.1f [expr {-[dict get $r ${corner}_leak_$ab]*1e12}]]
            } else {
                lappend lk "wrong state*"; set ::WRONGSTATE 1
            }
        }
        lassign [area_of $cell] a s
        lassign [devices $ROOT/build/$cell/$cell.sch.spice] n p
        append row [format " %.0f | %.0f | %s | %.1f | %.1f | %.1f | %.1f / %.1f | %s | %.2f | %d | %d+%d=%d (%s) |" \
            $worst $worsts [join [lmap e $es {format %.1f $e}] /] [expr {-$qc*$vdd*1e15}] [expr {$eavg/2}] $ein \
            [expr {$eavg + 2*0.1*$ein}] [expr {$eavg + 2*0.5*$ein}] [join $lk /] $a $s $n $p [expr {$n+$p}] [lindex $STUDY($cell) 1]]
        append md "$row\n"
        dict set W $corner $cell $worst
    }
    # kit row
    set kw 0; set kws 0; set etr 0
    for {set k 1} {$k < [llength $seq]} {incr k} {
        set d [expr {([dict get $kr ${corner}_fast_t_$k] - [dict get $kr ${corner}_fast_ti_$k])*1e12}]
        set ds [expr {([dict get $kr ${corner}_slow_t_$k] - [dict get $kr ${corner}_slow_ti_$k])*1e12}]
        set kw [expr {max($kw,$d)}]; set kws [expr {max($kws,$ds)}]
        set etr [expr {$etr - [dict get $kr ${corner}_fast_q_$k]*$vdd*1e15/([llength $seq]-1)}]
    }
    set lk {}; set lkavg 0
    foreach ab {00 01 10 11} { set l [expr {-[dict get $kr ${corner}_leak_$ab]*1e9}]; lappend lk [format %.1f [expr {$l*1e3}]]; set lkavg [expr {$lkavg + $l/4}] }
    set eleak [expr {$lkavg*1e-9*$vdd*$T*1e-9*1e15}]
    regexp "MACRO $KIT\n.*?SIZE (\\S+) BY (\\S+) ;" [read_file $PDK/libs.ref/sky130_fd_sc_hd/lef/sky130_fd_sc_hd.lef] -> kw_um kh_um
    lassign [devices $ROOT/build/kit/$KIT.lvs.spice] n p
    append md [format "| %s (input to X) | - | - | - | - | %.0f | %.0f | - | - | %.1f | - | %.1f / %.1f | %s | %.2f | %d | %d+%d=%d |\n" \
        $KIT $kw $kws $etr [expr {2*0.1*$etr + $eleak}] [expr {2*0.5*$etr + $eleak}] [join $lk /] \
        [expr {$kw_um*$kh_um}] [expr {round($kw_um/0.46)}] $n $p [expr {$n+$p}]]
    dict set W $corner kit $kw
    append md "\n"
}

# ---- summary: best against the 0.4x target
set tt [lindex $corners 0]
set best ""; set bd 1e9
foreach cell $cells { set d [dict get $W $tt $cell]; if {$d < $bd} { set bd $d; set best $cell } }
set kd [dict get $W $tt kit]
append md "## Against the target\n\n"
append md [format "Best comparator at tt with 0.1 ns edges: %s, worst CLK-to-output %.0f ps = %.2fx the kit xor2_1's worst input-to-X %.0f ps (target 0.40x). " $best $bd [expr {$bd/$kd}] $kd]
if {$bd <= 0.4*$kd} {
    append md "The target is met.\n"
} else {
    append md [format "The target is missed by %.0f ps (%.2fx over).\n" [expr {$bd - 0.4*$kd}] [expr {$bd/$kd/0.4}]]
}
append md "\nCLK-to-output does not include the time A and B need before CLK (setup, mostly the input inverters): see the setup_rising tables in lib/meterflop__<corner>.lib.\n"
append md "\nStudy figures (Table 20, 90 nm, 1.2 V, other load and edges; for reference only): SSDL 24 devices, 4.61 nW, 75.5 ps; DCSL 23, 7.03 nW, 16.6 ps; EDCVSL 17, 6.96 nW, 64.4 ps; NP-mixed 17, 6.65 nW, 78.6 ps. The study gives no figures for plain dynamic DCVSL.\n"
set secs 0; foreach cell $cells { set secs [expr {$secs + [dict get $R $cell seconds]}] }
if {[info exists WRONGSTATE]} { append md "\n\* wrong state: the DC operating point of that case settled in the latch state opposite to the evaluated one (no precharge precedes a DC solution), so its supply current is not the leakage of the cell as used; not reported.\n" }
append md [format "\nngspice time: %.0f s for the comparators, %.0f s for the kit cell (one session each).\n" $secs [dict get $kr seconds]]
update_file $ROOT/reports/comparators.md $md
