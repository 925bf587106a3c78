# reports/comparators.md: the meterflop comparators beside sky130_fd_sc_hd__xor2_1,
# all after Magic extraction with R and C, one bench, one load (4 fF plus a kit
# inv_1 input on each output), at tt (27 C, 1.80 V) and ss (100 C, 1.60 V), with
# 0.1 ns edges (and the study's 1 ns edges, labelled).  One ngspice session per cell.
# tclsh flow/compare_comparators.tcl measure <cell>|kit   (build/compare/<cell>.dict)
# tclsh flow/compare_comparators.tcl report <cell>...    (the comparators; the kit cell is added)
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/corners.tcl
lassign $argv mode
set cells [lrange $argv 1 end]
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
    if {[regexp {Timestep too small} $log]} { error "$name: ngspice stopped a transient (see $d/ngspice.log)" }
    set r [dict create seconds [expr {([clock milliseconds] - $t0)/1000.0}]]
    set r [dict merge $r [ctl_results $log]]
    return $r
}

# ---- the input histories of the delays.  A comparator's evaluation depends on what its
# inputs did before: nodes of its tree that no precharge reaches keep their charge for
# cycles (issue 36: me_edcvsl_xor2_1 at ss with 1 ns edges evaluates AB=11 in 398 ps
# with the inputs held, 508 ps after 00, 00 and 614 ps after 01, 00, the inputs changing
# to 11 1.5 ns before CLK).  A case's delay is the worst of its evaluations in
#  - the first cycle after a long precharge (the DC start), with the inputs held at the
#    case and changing to it from every other case, early or late in the precharge;
#  - the second of two cycles with the inputs held (the energy runs below);
#  - a walk from the DC start in which every (case, change time) follows every one,
#    itself included: a de Bruijn sequence of order 2 over the 8 pairs, 64 cycles.
# Early: the inputs' edge starts as CLK's falling edge ends (in the DC start runs, 0.5 ns
# into the run, 5.5 ns before CLK); late: it starts DYN(lead) before CLK's rising edge,
# the reference the Liberty's setup is measured from (an input arriving nearer CLK,
# within the setup time, may add up to 10 %).  The inputs' edges are CLK's.  Cases as symbols: A + 2B (00, 10,
# 01, 11), + 4 when the change is late.
set CASES {00 10 01 11}
proc walk {} {
    set s {}
    for {set i 0} {$i < 8} {incr i} { lappend s $i; for {set j [expr {$i+1}]} {$j < 8} {incr j} { lappend s $i $j } }
    return [concat $s [lindex $s 0]]
}
proc case_of {sym} { return [lindex $::CASES [expr {$sym & 3}]] }
# control text: the PWL of A and B (the series sources VAH, VBH: 0 V in the held runs) for
# the cycles of a history, events {t case} (t: ns, the start of the inputs' edge, e ns long)
proc history_inputs {start events e vdd} {
    set c ""
    foreach p {a b} bit {0 1} {
        set v0 [string index $start $bit]
        set pts [list 0 0]
        if {$events eq ""} { lappend pts 1n 0 }
        foreach ev $events {
            lassign $ev t ab
            set v1 [string index $ab $bit]
            if {$v1 != $v0} { lappend pts [format %.3fn $t] [expr {($v0 - [string index $start $bit])*$vdd}] [format %.3fn [expr {$t + $e}]] [expr {($v1 - [string index $start $bit])*$vdd}] }
            set v0 $v1
        }
        append c "alter @v${p}h\[pwl\] = \[ [join $pts] \]\n"
    }
    return $c
}
# measurements of the evaluation whose CLK edge starts at tr (ns) of case ab, as <name>:
# the CLK and output 50 % times and the lowest level of the output that must stay high
proc eval_meas {name tr e ab vdd} {
    set vh [expr {$vdd/2.0}]
    set fo [expr {[string index $ab 0] ^ [string index $ab 1] ? "x_n" : "x"}]
    set ho [expr {$fo eq "x" ? "x_n" : "x"}]
    set c [ctl_meas ${name}_tc when v(clk)=$vh td=[expr {$tr - 0.5}]n rise=1]
    append c [ctl_meas ${name}_tf when v($fo)=$vh td=${tr}n fall=1]
    append c [ctl_meas ${name}_hi min v($ho) from=${tr}n to=[expr {$tr + $e + 12}]n]
    return $c
}

# ---- a comparator: per case, 2 cycles with the inputs held (the first measured for its
# delay, the second for its delay and energy); one run with A toggling every cycle (B low)
# for the energy of an input change; the DC start runs and the walk (delays)
proc comparator {cell} {
    global ROOT corners CORNER T work CASES DYN
    set pex $ROOT/build/$cell/$cell.pex.spice
    set ports [ports_of $pex $cell]
    set ctl "* $cell comparison\n.control\nset noaskquit\n"
    set evals {}
    foreach corner $corners {
        lassign $CORNER($corner) lib temp vdd
        foreach e {0.1 1.0} {
            set tag ${corner}_[expr {$e == 0.1 ? "fast" : "slow"}]
            set d [header $cell $corner $pex]
            append d "VCLK clk 0 PULSE(0 $vdd 6n ${e}n ${e}n 12n ${T}n)\nVA ah 0 0\nVB bh 0 0\nVAH a ah PWL(0 0 1n 0)\nVBH b bh PWL(0 0 1n 0)\n"
            append d "XDUT $ports $cell\n[load x][load x_n].end\n"
            write_file $work/${cell}_$tag.cir $d
            append ctl "source $work/${cell}_$tag.cir\n"
            set vh [expr {$vdd/2.0}]
            set t1 [expr {6 + $T}]
            foreach ab $CASES {
                lassign [split $ab ""] a b
                append ctl "alter va dc=[expr {$a*$vdd}]\nalter vb dc=[expr {$b*$vdd}]\ntran 10p [expr {2*$T}]n 0 $::TMAX\n"
                foreach k {0 1} {
                    append ctl [eval_meas ${tag}_held${k}_$ab [expr {6 + $k*$T}] $e $ab $vdd]
                    lappend evals [list $corner $e ${tag}_held${k}_$ab $ab [expr {$k ? "held" : "from a long precharge at $ab"}]]
                }
                append ctl [ctl_meas ${tag}_q_$ab integ i(vpwr) from=${T}n to=[expr {2*$T}]n]
                append ctl [ctl_meas ${tag}_qc_$ab integ i(vclk) from=[expr {$t1 - 0.2}]n to=[expr {$t1 + 6}]n]
            }
            # the first evaluation after a long precharge at p, the inputs changing to n early or late
            foreach p $CASES {
                lassign [split $p ""] a b
                append ctl "alter va dc=[expr {$a*$vdd}]\nalter vb dc=[expr {$b*$vdd}]\n"
                foreach n $CASES {
                    if {$n eq $p} continue
                    foreach when {early late} t [list 0.5 [expr {6 - $DYN(lead)}]] {
                        set name ${tag}_dc${p}_${n}_$when
                        append ctl [history_inputs $p [list [list $t $n]] $e $vdd]
                        append ctl "tran 10p [expr {6 + $e + 12}]n 0 $::TMAX\n[eval_meas $name 6 $e $n $vdd]"
                        lappend evals [list $corner $e $name $n "from a long precharge at $p, changing $when"]
                    }
                }
            }
            # the walk
            set w [walk]
            set events {}
            set prev [case_of [lindex $w 0]]
            set k 0
            foreach sym $w {
                set ab [case_of $sym]
                set tr [expr {6 + $k*$T}]
                if {$k > 0} {
                    set t [expr {$sym & 4 ? $tr - $DYN(lead) : $tr - $T + 12 + 2*$e}]
                    if {$ab ne $prev} { lappend events [list $t $ab] }
                }
                set hist [expr {$k > 0 ? "walk cycle $k, after $prev, [expr {$ab eq $prev ? "held" : "changing [expr {$sym & 4 ? "late" : "early"}]"}]" : "walk cycle 0"}]
                lappend evals [list $corner $e ${tag}_walk_$k $ab $hist]
                set prev $ab; incr k
            }
            set ab [case_of [lindex $w 0]]
            append ctl "alter va dc=[expr {[string index $ab 0]*$vdd}]\nalter vb dc=[expr {[string index $ab 1]*$vdd}]\n[history_inputs $ab $events $e $vdd]"
            append ctl "tran 10p [expr {$k*$T}]n 0 $::TMAX\n"
            for {set i 0} {$i < $k} {incr i} { append ctl [eval_meas ${tag}_walk_$i [expr {6 + $i*$T}] $e [case_of [lindex $w $i]] $vdd] }
            append ctl [history_inputs 00 {} $e $vdd]
            # A toggling at the start of every cycle (during precharge), B low (last: A's pulse
            # overrides its DC level in the transients after)
            append ctl "alter vb dc=0\nalter @va\[pulse\] = \[ 0 $vdd 1n ${e}n ${e}n [expr {$T - $e}]n [expr {2*$T}]n \]\n"
            append ctl "tran 10p [expr {3*$T}]n 0 $::TMAX\n[ctl_meas ${tag}_qtog integ i(vpwr) from=${T}n to=[expr {3*$T}]n]"
            append ctl "alter @va\[pulse\] = \[ 0 0 1n ${e}n ${e}n 1n [expr {2*$T}]n \]\n"
        }
        # leakage per evaluate case: CLK high, operating points
        foreach ab $CASES {
            lassign [split $ab ""] a b
            append ctl "alter @vclk\[pulse\] = \[ $vdd $vdd 1n 1n 1n 1n ${T}n \]\nalter va dc=[expr {$a*$vdd}]\nalter vb dc=[expr {$b*$vdd}]\nop\necho RES ${corner}_leak_$ab \$&i(vpwr)\necho RES ${corner}_leakx_$ab \$&x\necho RES ${corner}_leakxn_$ab \$&x_n\n"
        }
    }
    append ctl "quit\n.endc\n.end\n"
    set r [run_session $cell $ctl]
    # every evaluation: its delay (ps), the other output above VDD/2 until CLK falls
    set delays {}
    foreach ev $evals {
        lassign $ev corner e name ab hist
        set vh [expr {[lindex $CORNER($corner) 2]/2.0}]
        foreach q {tc tf hi} { if {![dict exists $r ${name}_$q]} { error "$cell: $name: no result (see $work/$cell/ngspice.log)" } }
        set tc [dict get $r ${name}_tc]; set tf [dict get $r ${name}_tf]
        if {$tc < 0 || $tf < 0} { error "$cell: $name: AB=$ab did not evaluate (see $work/$cell/ngspice.log)" }
        if {[dict get $r ${name}_hi] < $vh} { error "$cell: $name: AB=$ab: both outputs fell" }
        lappend delays [list $corner $e $ab [expr {($tf - $tc)*1e12}] $hist]
    }
    dict set r delays $delays
    return $r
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
                append ctl [ctl_meas ${tag}_t_$k when v(x)=$vh td=${t}n $dir=1]
                append ctl "echo RES ${tag}_ti_$k [expr {$ti*1e-9}]\n"
                append ctl [ctl_meas ${tag}_q_$k integ i(vpwr) from=${t}n to=[expr {$t+8}]n]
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

# the worst delay of a corner and edge time e (of case ab, of history hist, when given)
# in a comparator's delays: {ps history case}
proc worst_of {delays corner e {ab ""} {hist ""}} {
    set w {-1 "" ""}
    foreach d $delays {
        lassign $d c de dab ps h
        if {$c ne $corner || $de != $e || ($ab ne "" && $dab ne $ab) || ($hist ne "" && $h ne $hist)} continue
        if {$ps > [lindex $w 0]} { set w [list $ps $h $dab] }
    }
    if {[lindex $w 0] < 0} { error "no delay for $corner $e $ab $hist" }
    return $w
}

# ---- measure one cell (its own make job), or tabulate the measurements
if {$mode eq "measure"} {
    set c [lindex $cells 0]
    write_file $work/$c.dict [expr {$c eq "kit" ? [kit] : [comparator $c]}]
    exit
}
foreach cell $cells { dict set R $cell [read_file $work/$cell.dict] }
lassign [read_file $work/kit.dict] seq kr
set md "# Comparators beside sky130_fd_sc_hd__xor2_1\n\n"
append md "Generated by `tclsh flow/compare_comparators.tcl` (run by `make`) from this build's measurements; do not edit.\n"
append md "All cells after Magic extraction with R and C (the kit cell's GDS extracted by the same `flow/extract.tcl`); ngspice 45, kit FET models; "
append md "load on every output: 4 fF plus a sky130_fd_sc_hd__inv_1 input. Corners: tt (27 C, 1.80 V), ss (100 C, 1.60 V). "
append md "Edges 0.1 ns unless labelled 1 ns (the study's edges).\n\n"
append md "Ours: delay = CLK rising 50 % to the falling output's 50 % (the other output stays above 50 %), per case AB the worst over input histories, since what the inputs did in the cycles before changes an evaluation: "
append md "the first cycle after a long precharge (the DC start) with the inputs at the case or changing to it from each other case early or late; the second of two cycles with the inputs held; "
append md "and [expr {[llength [walk]] - 1}] cycles from the DC start in which every case, reached by an early or a late change, follows every case reached either way (a de Bruijn sequence). "
append md "Early: the inputs' edge starts as CLK's falling edge ends (0.5 ns into a DC start run); late: it starts $DYN(lead) ns before CLK's rising edge, the reference the Liberty's setup is measured from; an input that arrives nearer CLK, within the setup time, may add up to 10 %. "
append md "The inputs' edges are CLK's. Each cycle is $T ns, CLK high 12 ns. `make test` checks these figures against the study's own stimulus (Tables 2 and 11; tests/comparator_delays.tcl). "
append md "Energy per cycle = supply integral over one full clock period ($T ns) with the inputs held, per case, loads included; the CLK input's charge is given separately. "
append md "An evaluate-precharge cycle moves one output down and up: energy per output transition = half the cycle's. "
append md "The input-change energy is the extra supply energy of a cycle in which A toggles. "
append md "CLK input energy: charge the CLK source delivers on its rising edge times VDD (the clock driver pays it). "
append md "Energy per cycle at an input activity a (per input per cycle): ours = held-input energy + 2 a x input-change energy; kit = 2 a x energy per transition + leakage over the period.\n"
append md "Kit xor2_1: delay = input 50 % to X 50 %, per single-input transition (8 transitions), energy per transition = supply integral over the 8 ns after the edge.\n\n"
foreach corner $corners {
    lassign $CORNER($corner) lib temp vdd
    set hrows ""
    append md "## $corner\n\n| cell | delay 00 | 01 | 10 | 11 | worst ps | worst, 1 ns edges | energy/cycle fJ (00/01/10/11) | CLK input energy fJ/cycle | per output transition fJ | input change fJ | E/cycle at 10 % / 50 % activity fJ | leakage pA (00/01/10/11) | area um2 | sites | devices n+p (study) |\n|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|---|\n"
    foreach cell $cells {
        set r [dict get $R $cell]
        set row "| $cell |"; set es {}; set qc 0
        set dl [dict get $r delays]
        foreach ab {00 01 10 11} {
            append row [format " %.0f |" [lindex [worst_of $dl $corner 0.1 $ab] 0]]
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
        lassign [worst_of $dl $corner 0.1] worst hist ab
        lassign [worst_of $dl $corner 1.0] worsts hists abs
        lassign [worst_of $dl $corner 1.0 {} held] held
        append hrows [format "| %s | %.0f: AB=%s, %s | %.0f: AB=%s, %s | %.0f |\n" $cell $worst $ab $hist $worsts $abs $hists $held]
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
    append md "\nWhere each comparator's worst delay came from (the histories above), and the worst with the inputs held (the second of two cycles), 1 ns edges:\n\n"
    append md "| cell | worst ps, 0.1 ns edges: case, history | worst ps, 1 ns edges: case, history | 1 ns edges, inputs held ps |\n|---|---|---|---|\n$hrows\n"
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
