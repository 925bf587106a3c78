# The CLK-to-output delays of reports/comparators.md against the study's own stimulus
# (issue 36), simulated here: each comparator on this build's extraction, each output
# loaded as the report says (4 fF plus a kit inv_1 input), at the report's corners,
# driven by the pulses of the study's Tables 2 and 11 (they differ in B's polarity, so
# together they evaluate AB = 00, 01, 10 and 11), once with the study's 1 ns edges and
# once with 0.1 ns edges, 4 CLK cycles from the DC start (the waveforms repeat after 2).
# Delay = CLK 50 % to the falling output's 50 %; the other output must stay above 50 %.
# Per cell and corner: the report's delay of each case (0.1 ns edges), its worst and its
# worst with 1 ns edges, each against the worst these cycles give for the same cases.
# Pass: the report's figure is at least LOW x the simulated one (the report takes the
# worst over input histories, of which these cycles are some) and at most HIGH x it.
# The bounds are fed ratios just inside and just past them on each side, and the
# report as it stood when issue 36 was filed (tests/cases/comparators_issue36.md, its
# delays with the inputs held) must be refused where the issue found it short: the
# worst with 1 ns edges of me_npmix_xor2_1 and me_edcvsl_xor2_1 at both corners.
# tclsh tests/comparator_delays.tcl <report> <cell>...
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
set report [file normalize [lindex $argv 0]]
set cells [lrange $argv 1 end]
array set BOUND {low 0.98 high 1.5}
set work [private_dir $ROOT/build comparator_delays]
spiceinit $work

proc within {ratio} { return [expr {$ratio >= $::BOUND(low) && $ratio <= $::BOUND(high)}] }

# the first table of a corner's section of the report: dict cell -> dict column -> text
proc report_rows {text corner} {
    set rows [dict create]
    set in 0; set head {}
    foreach l [split $text \n] {
        if {[string match "## *" $l]} { set in [expr {$l eq "## $corner"}]; continue }
        if {!$in} continue
        if {![string match "|*" $l]} { if {[dict size $rows]} break; continue }
        set f [lmap x [lrange [split $l |] 1 end-1] {string trim $x}]
        if {$head eq ""} { set head $f; continue }
        if {[string match ---* [lindex $f 0]]} continue
        set r [dict create]
        foreach h $head v $f { dict set r $h $v }
        dict set rows [lindex $f 0] $r
    }
    return $rows
}

# the study's pulses (Tables 2 and 11), as v1 v2 (fractions of VDD) td pw per (ns); edges e
set CLK {0 1 6 12 30}
set A {1 0 0 27 60}
set B(table2) {0 1 4 45 60}
set B(table11) {1 0 4 45 60}
set NCYC 4
proc pulse {p e vdd} {
    lassign $p v1 v2 td pw per
    return "PULSE([expr {$v1*$vdd}] [expr {$v2*$vdd}] ${td}n ${e}n ${e}n ${pw}n ${per}n)"
}
# the level of a pulse at t (ns), from its 50 % points
proc level {p e t} {
    lassign $p v1 v2 td pw per
    if {$t < $td + $e/2.0} { return [expr {int($v1)}] }
    set ph [expr {fmod($t - $td, $per)}]
    return [expr {int($ph >= $e/2.0 && $ph < $e + $pw + $e/2.0 ? $v2 : $v1)}]
}

# one cell at one corner: dict {e case} -> the worst delay (ps) over the cycles evaluating it
proc simulate {cell corner} {
    global ROOT CORNER CLK A B NCYC work
    lassign $CORNER($corner) lib temp vdd
    set pex $ROOT/build/$cell/$cell.pex.spice
    regsub -all {\n\+} [read_file $pex] " " t
    if {![regexp -line "^\\.subckt $cell (.*)\$" $t -> ports]} { error "no subcircuit $cell in $pex" }
    set vh [expr {$vdd/2.0}]
    set ctl "* $cell study stimulus $corner\n.control\nset noaskquit\n"
    set runs {}
    foreach e {0.1 1} {
        foreach tb {table2 table11} {
            set f $work/${cell}_${corner}_${tb}_$e.cir
            set d "* $cell $corner $tb $e\n.include [model_file $lib]\n.include [kit_subckt sky130_fd_sc_hd__inv_1]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
            append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
            append d "VCLK clk 0 [pulse $CLK $e $vdd]\nVA a 0 [pulse $A $e $vdd]\nVB b 0 [pulse $B($tb) $e $vdd]\n"
            append d "XDUT [string tolower $ports] $cell\n"
            foreach o {x x_n} { append d "C$o $o 0 4f\nXL$o $o vgnd vnb vpb vpwr ld_$o sky130_fd_sc_hd__inv_1\n" }
            write_file $f "$d.end\n"
            append ctl "source $f\ntran 5p [expr {[lindex $CLK 4]*$NCYC}]n 0 $::TMAX\n"
            for {set k 0} {$k < $NCYC} {incr k} {
                set n ${tb}_${e}_$k
                set tr [expr {[lindex $CLK 2] + $k*[lindex $CLK 4]}]
                set tend [expr {$tr + $e + [lindex $CLK 3]}]
                append ctl [ctl_meas tc_$n when v(clk)=$vh rise=[expr {$k+1}]]
                foreach o {x x_n} {
                    append ctl [ctl_meas tf_${o}_$n when v($o)=$vh td=${tr}n fall=1]
                    append ctl [ctl_meas min_${o}_$n min v($o) from=${tr}n to=${tend}n]
                }
                lappend runs [list $n $e $tb [expr {$tr + $e}]]
            }
        }
    }
    write_file $work/$cell.sp "${ctl}quit\n.endc\n.end\n"
    set here [pwd]; cd $work
    catch {exec ngspice -b $cell.sp 2>@1} log
    cd $here
    if {[regexp {Timestep too small|simulation\(s\) aborted} $log]} { error "ngspice stopped a run (see $work)" }
    set res [ctl_results $log]
    set out [dict create]
    foreach r $runs {
        lassign $r n e tb t
        set ab [level $A $e $t][level $B($tb) $e $t]
        set fo [expr {[string index $ab 0] ^ [string index $ab 1] ? "x_n" : "x"}]
        set ho [expr {$fo eq "x" ? "x_n" : "x"}]
        set tc [dict get $res tc_$n]; set tf [dict get $res tf_${fo}_$n]
        if {$tc < 0 || $tf < 0} { error "$n: no CLK or output edge" }
        if {[dict get $res min_${ho}_$n] < $vh} { error "$n: AB=$ab: $ho fell below VDD/2 too" }
        dict_max out [list $e $ab] [expr {($tf - $tc)*1e12}]
    }
    return $out
}

set text [read_file $report]
set before [read_file $ROOT/tests/cases/comparators_issue36.md]
set refuse {me_npmix_xor2_1 me_edcvsl_xor2_1}
foreach corner {tt_027C_1v80 ss_100C_1v60} {
    set rows [report_rows $text $corner]
    set rows_before [report_rows $before $corner]
    foreach cell $cells {
        if {![dict exists $rows $cell]} { puts "FAIL comparator_delays $cell $corner: no row in the report"; continue }
        set row [dict get $rows $cell]
        if {[catch {simulate $cell $corner} sim]} { puts "FAIL comparator_delays $cell $corner: $sim"; continue }
        set checks {}
        foreach ab {00 01 10 11} col {{delay 00} 01 10 11} { lappend checks "AB=$ab, 0.1 ns edges" $col [dict get $sim [list 0.1 $ab]] }
        lappend checks "worst, 0.1 ns edges" {worst ps} [tcl::mathfunc::max {*}[lmap ab {00 01 10 11} {dict get $sim [list 0.1 $ab]}]]
        lappend checks "worst, 1 ns edges" {worst, 1 ns edges} [tcl::mathfunc::max {*}[lmap ab {00 01 10 11} {dict get $sim [list 1 $ab]}]]
        foreach {label col s} $checks {
            set rep [dict get $row $col]
            set r [expr {$rep / $s}]
            puts "[expr {[within $r] ? "PASS" : "FAIL"}] comparator_delays $cell $corner $label: report $rep ps, study's stimulus [format %.0f $s] ps (ratio [format %.3f $r], allowed $BOUND(low) to $BOUND(high))"
            if {$cell in $refuse && $col eq {worst, 1 ns edges}} {
                set rep [dict get $rows_before $cell $col]
                set r [expr {$rep / $s}]
                puts "[expr {[within $r] ? "FAIL" : "PASS"}] comparator_delays $cell $corner $label, the report when issue 36 was filed: $rep ps (ratio [format %.3f $r]) [expr {[within $r] ? "accepted" : "refused"}]"
            }
        }
    }
}
foreach {r want} [list [expr {$BOUND(low) - 0.005}] 0 [expr {$BOUND(low) + 0.005}] 1 [expr {$BOUND(high) - 0.005}] 1 [expr {$BOUND(high) + 0.005}] 0] {
    set ok [expr {[within $r] == $want}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] comparator_delays bound: ratio [format %.3f $r] [expr {$want ? "accepted" : "refused"}][expr {$ok ? "" : " (it was not)"}]"
}
file delete -force $work
