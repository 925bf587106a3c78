# Scenarios and criteria of tests/resim.tcl for each bench kind (the kind named in
# cells/<cell>/<cell>.bench); written for the check, not taken from flow/char/.
# A run: {name init events loads tstop tmax from outs energy}: init pin -> level,
# events {t pin level slew} (t = the 50 % point, ns), loads output -> pF, arcs
# measured on `outs` from `from` (ns), energy 1 when the library accounts for
# every event of the run (error events carry no energy in the library).
# Contract of a kind: kind_timing_runs, kind_state_runs, kind_constraint_runs,
# kind_pulse_runs; each constraint/pulse run comes with the criterion it must meet.
set EDGE 0.06   ;# ns 20-80, the edges of constraint and pulse runs

proc mkrun {name init evs loads tstop from outs energy {tmax ""}} {
    if {$tmax eq ""} { set tmax $::TMAX }
    return [list $name $init $evs $loads $tstop $tmax $from $outs $energy]
}
proc all_loads {c} { set l {}; foreach o $::OUTPUTS { dict set l $o $c }; return $l }
proc levels {pins bits} { set d {}; foreach p $pins b [split $bits ""] { dict set d $p $b }; return $d }
proc clock_pin {} {
    foreach p $::INPUTS { if {[attr $::PIN($p) clock] eq "true"} { return $p } }
    return CLK
}
# flops: CLK and D; storage ff or latch; the flag (an output without function) and its rule
proc flop_pins {} {
    set ck [clock_pin]
    set d [lindex [lsearch -all -inline -not $::INPUTS $ck] 0]
    source [cell_dir $::cell]/$::cell.bench
    set flag [expr {[info exists bench(flag)] ? $bench(flag) : ""}]
    set rule [expr {[info exists bench(flag_rule)] ? $bench(flag_rule) : ""}]
    return [list $ck $d $flag $rule]
}
# the dynamic cells' output that evaluates low for the input levels (dict)
proc dyn_falls {lv} {
    if {$::KIND eq "comparator"} { return [expr {[dict get $lv A] ^ [dict get $lv B] ? "X_N" : "X"}] }
    set any 0; dict for {p v} $lv { set any [expr {$any | $v}] }
    return [expr {$any ? "X_N" : "X"}]
}
proc dyn_inputs {} { return [lsearch -all -inline -not $::INPUTS CLK] }
# the setup value of a flop's D rising (Liberty), to place a canary's late data
proc setup_of {pin dir} {
    foreach tg [kids $::PIN($pin) timing] {
        if {[string match setup_* [attr $tg timing_type]]} {
            foreach t [dict get $tg kids] { if {[dict get $t type] eq "${dir}_constraint"} { return [lindex [table_of $t] 0 0] } }
        }
    }
    return 0.1
}

# ---- timing runs at slew s, load c
proc kind_timing_runs {s c} {
    set L [all_loads $c]
    switch -- $::KIND {
        flop {
            lassign [flop_pins] ck d flag rule
            # clock high 3-8 + 10k; D changes 2.5 ns before a rising edge: 0 1 1 0 0 1 captured
            set ev {}
            foreach k {0 1 2 3 4 5} { lappend ev [list [expr {3+10*$k}] $ck 1 $s] [list [expr {8+10*$k}] $ck 0 $s] }
            set prev 0
            foreach k {1 2 3 4 5} v {1 1 0 0 1} { if {$v != $prev} { lappend ev [list [expr {0.5+10*$k}] $d $v $s] }; set prev $v }
            set runs [list [mkrun clocking [levels [list $ck $d] 00] $ev $L 60 9 $::OUTPUTS 1]]
            # D moving while CLK is low, with Q at 0 and at 1 (its energy is the mean of both)
            set ev [list [list 1 $ck 1 $s] [list 4 $ck 0 $s] [list 6 $d 1 $s] [list 9 $d 0 $s] [list 12 $d 1 $s] [list 15 $ck 1 $s] [list 18 $ck 0 $s] [list 21 $d 0 $s] [list 24 $d 1 $s]]
            lappend runs [mkrun data [levels [list $ck $d] 00] $ev $L 27 5 $::OUTPUTS 1]
            set ev [list [list 3 $ck 1 $s] [list 8 $ck 0 $s]]
            switch -- $rule {
                shadow {
                    # late data (after the rising edge, before the falling one): the flag rises at the falling edge
                    foreach k {1 2 3} { lappend ev [list [expr {3+10*$k}] $ck 1 $s] [list [expr {8+10*$k}] $ck 0 $s] }
                    lappend ev [list 10.5 $d 1 $::EDGE] [list 14 $d 0 $::EDGE] [list 24 $d 1 $::EDGE]
                    lappend runs [mkrun late [levels [list $ck $d] 00] $ev $L 40 9 [list $flag] 0]
                }
                canary {
                    # data inside the canary's window, 0.05 ns before the latest arrival the main flop takes (its
                    # setup): the flag rises with CLK.  (Its delay grows as the arrival nears the window's early
                    # end, where the canary itself decides slowly; the Liberty's arc is taken near the late end.)
                    set a [expr {[setup_of $d rise] + 0.05}]
                    foreach k {1 2 3} { lappend ev [list [expr {3+10*$k}] $ck 1 $s] [list [expr {8+10*$k}] $ck 0 $s] }
                    lappend ev [list [expr {13-$a}] $d 1 $::EDGE] [list [expr {23-$a}] $d 0 $::EDGE]
                    lappend runs [mkrun late [levels [list $ck $d] 00] $ev $L 40 9 [list $flag] 0]
                }
                transition {
                    # D moves while the latch is transparent: Q follows, the flag rises from D, clears as CLK falls
                    foreach k {1 2} { lappend ev [list [expr {3+10*$k}] $ck 1 $s] [list [expr {8+10*$k}] $ck 0 $s] }
                    lappend ev [list 15 $d 1 $s] [list 25 $d 0 $s]
                    lappend runs [mkrun late [levels [list $ck $d] 00] $ev $L 30 9 [list Q $flag] 0]
                }
            }
            return $runs
        }
        comparator - or4 {
            # each state evaluated at 10 ns, after an evaluation at 2 ns of the same state (inputs
            # held) or of another, the inputs reaching this one in the precharge between (8 ns):
            # the evaluation after a change is slower (issue 36); a comparator's evaluation at
            # 2 ns, the first after the DC start (a long precharge), is measured too: it is the
            # slowest of some cases (issue 36, me_edcvsl_xor2_1 X_N)
            set in [dyn_inputs]
            set from [expr {$::KIND eq "comparator" ? 1 : 9}]
            set runs {}
            foreach st [dyn_states] {
                foreach prev [dyn_histories $st] {
                    set ev {}
                    foreach t {2 10} { lappend ev [list $t CLK 1 $s] [list [expr {$t+4}] CLK 0 $s] }
                    foreach p $in a [split $prev ""] b [split $st ""] { if {$a != $b} { lappend ev [list 8 $p $b $s] } }
                    lappend runs [mkrun st${st}_from$prev [dict merge [levels $in $prev] {CLK 0}] $ev $L 18 $from $::OUTPUTS 0]
                }
            }
            return $runs
        }
        delay {
            set ev {}
            foreach t {1 11} { lappend ev [list $t A 1 $s] [list [expr {$t+5}] A 0 $s] }
            return [list [mkrun toggle {A 0} $ev $L 21 0 $::OUTPUTS 1]]
        }
        seqlatch {
            # cleared, released; set by CLK (E high), cleared; set by E (CLK high), cleared
            set ev {}
            foreach {t p v} {2 CLR_B 1 4 E 1 6 CLK 1 9 CLK 0 11 E 0 13 CLR_B 0 16 CLR_B 1 18 CLK 1 20 E 1 23 E 0 25 CLK 0 27 CLR_B 0} { lappend ev [list $t $p $v $s] }
            return [list [mkrun sets {E 0 CLK 0 CLR_B 0} $ev $L 31 1 $::OUTPUTS 1]]
        }
    }
    error "resim: no scenarios for kind $::KIND"
}

# the dynamic cells' input states: a comparator's four; the OR4's all-low and two of its
# one-high states (drawn with the seed); the states evaluated before each (its history)
proc dyn_states {} {
    if {$::KIND eq "comparator"} { return {00 01 10 11} }
    if {![info exists ::DYN_STATES]} { set ::DYN_STATES [concat 0000 [lrange [lsort -command {apply {{a b} {expr {rand() < 0.5 ? -1 : 1}}}} {1000 0100 0010 0001}] 0 1]] }
    return $::DYN_STATES
}
proc dyn_histories {st} {
    set n [string length $st]
    set flip [expr {(1 << $n) - 1}]
    set v [expr 0b$st]
    set h [list $st [format %0${n}b [expr {$v ^ $flip}]]]
    if {$n == 2} { lappend h [format %02b [expr {$v ^ 1}]] [format %02b [expr {$v ^ 2}]] }
    return $h
}
# ---- energy runs of the dynamic cells: each state held, at slew s and the load at which the
# Liberty states their CLK energy (c); and the inputs toggled in the precharge (their
# capacitance; their own energy is not in the library)
proc kind_energy_runs {s c} {
    if {$::KIND ni {comparator or4}} { return {} }
    set L [all_loads $c]
    set in [dyn_inputs]
    set runs {}
    foreach st [dyn_states] {
        set ev {}
        foreach t {2 10} { lappend ev [list $t CLK 1 $s] [list [expr {$t+4}] CLK 0 $s] }
        lappend runs [mkrun e$st [dict merge [levels $in $st] {CLK 0}] $ev $L 18 5 {} 1]
    }
    set ev {}; set t 2
    foreach v {1 0} { foreach p $in { lappend ev [list $t $p $v $s]; set t [expr {$t+2}] } }
    lappend runs [mkrun inputs [dict merge [levels $in [string repeat 0 [llength $in]]] {CLK 0}] $ev $L $t 0 {} 0]
    return $runs
}

# ---- a leakage state (a `when`): the stimulus that sets it, held 20 ms
proc kind_state_run {when} {
    set st {}
    # the pins the `when` names, at 1 or (negated) 0
    foreach {- neg p} [regexp -all -inline {(!?)(\w+)} $when] { dict set st $p [expr {$neg eq ""}] }
    set L [all_loads 0.001]
    set T 20e6
    switch -- $::KIND {
        flop {
            lassign [flop_pins] ck d
            set q [dict get $st Q]
            set ev [list [list 1 $ck 1 $::EDGE]]
            if {![dict get $st $ck]} { lappend ev [list 3 $ck 0 $::EDGE]; set td 4 } else { set td 2 }
            if {[dict get $st $d] != $q} { lappend ev [list $td $d [dict get $st $d] $::EDGE] }
            set init [levels [list $ck $d] "0$q"]
        }
        comparator - or4 {
            set init {CLK 0}; set ev {}
            foreach p [dyn_inputs] { dict set init $p [dict get $st $p] }
            if {[dict get $st CLK]} { lappend ev [list 1 CLK 1 $::EDGE] }
        }
        delay { set init [list A [dict get $st A]]; set ev {} }
        seqlatch {
            if {[dict get $st Q]} {
                set init {E 1 CLK 0 CLR_B 1}
                set ev [list [list 1 CLK 1 $::EDGE]]
                if {![dict get $st CLK]} { lappend ev [list 3 CLK 0 $::EDGE] }
                if {![dict get $st E]} { lappend ev [list 4 E 0 $::EDGE] }
            } else {
                set init [list E [dict get $st E] CLK [dict get $st CLK] CLR_B 0]
                set ev [expr {[dict get $st CLR_B] ? [list [list 2 CLR_B 1 $::EDGE]] : {}}]
            }
        }
    }
    return [list [mkrun leak $init $ev $L $T 0 {} 0 0.2e6n] $st]
}

# ---- setup / recovery: the runs for a constraint (pin, related pin, its type, the
# data edge dir) with the data edge x ns before the related edge; each run's criterion:
# {run judge-script}: the script gets the waveforms in W and returns 1 when right
proc kind_constraint_runs {pin rel type dir x} {
    global EDGE VDD
    set v [expr {$dir eq "rise"}]
    set runs {}
    switch -- $::KIND {
        flop {
            lassign [flop_pins] ck d
            set L [all_loads 0.004]
            if {$type eq "setup_rising"} {
                # edges at 2 (captures !v) and 8 (captures v, D at 8 - x); reference: D 2 ns early
                set ev [list [list 2 $ck 1 $EDGE] [list 4 $ck 0 $EDGE] [list 8 $ck 1 $EDGE] [list [expr {8-$x}] $d $v $EDGE]]
                set ref [list [list 2 $ck 1 $EDGE] [list 4 $ck 0 $EDGE] [list 8 $ck 1 $EDGE] [list 6 $d $v $EDGE]]
                set init [levels [list $ck $d] "0[expr {!$v}]"]
                lappend runs [list [mkrun setup $init $ev $L 11 0 {} 0] [list flop_setup_ok $v]]
                lappend runs [list [mkrun setup_ref $init $ref $L 11 0 {} 0] ref]
            } else {
                # a latch closing at 6 (open from 2): D to v at 6 - x must be kept
                set ev [list [list 2 $ck 1 $EDGE] [list 6 $ck 0 $EDGE] [list [expr {6-$x}] $d $v $EDGE]]
                lappend runs [list [mkrun setup [levels [list $ck $d] "0[expr {!$v}]"] $ev $L 9 0 {} 0] [list latch_setup_ok $v]]
            }
        }
        comparator - or4 {
            # CLK rises at 4 (precharged before), high 4 ns; the pin reaches v at 4 - x; the
            # other inputs in each state that lets the pin decide; reference: 2 ns early
            set L [all_loads 0.004]
            set others [lsearch -all -inline -not [dyn_inputs] $pin]
            if {$::KIND eq "comparator"} { set states {0 1} } else { set states [list [string repeat 0 [llength $others]]] }
            foreach st $states {
                set init [dict merge [levels $others $st] [list CLK 0 $pin [expr {!$v}]]]
                set lv [dict merge [levels $others $st] [list $pin $v]]
                set ev [list [list 4 CLK 1 $EDGE] [list 8 CLK 0 $EDGE]]
                lappend runs [list [mkrun setup_$st $init [concat $ev [list [list [expr {4-$x}] $pin $v $EDGE]]] $L 9 0 {} 0] [list dyn_setup_ok [dyn_falls $lv] ref_$st]]
                lappend runs [list [mkrun ref_$st $init [concat $ev [list [list 2 $pin $v $EDGE]]] $L 9 0 {} 0] ref]
            }
        }
        seqlatch {
            # CLR_B released x before the end of the overlap (the related pin falling at 5): Q must be set
            set L [all_loads 0.004]
            if {$rel eq "CLK"} { set init {E 1 CLK 0 CLR_B 0}; set ev [list [list 2 CLK 1 $EDGE] [list 5 CLK 0 $EDGE]] } \
            else { set init {E 0 CLK 1 CLR_B 0}; set ev [list [list 2 E 1 $EDGE] [list 5 E 0 $EDGE]] }
            lappend ev [list [expr {5-$x}] CLR_B 1 $EDGE]
            lappend runs [list [mkrun recovery $init $ev $L 10 0 {} 0] {level Q 9.5 1}]
        }
    }
    return $runs
}
# ---- min_pulse_width of a pin (high|low) of width w: runs and criteria
proc kind_pulse_runs {pin hl w} {
    global EDGE
    set L [all_loads 0.003]
    set runs {}
    switch -- $::KIND {
        comparator - or4 {
            set in [dyn_inputs]
            if {$::KIND eq "comparator"} { set states {01 11} } else { set states {0000 1000} }
            foreach st $states {
                set init [dict merge [levels $in $st] {CLK 0}]
                set f [dyn_falls [levels $in $st]]
                set o [lindex [lsearch -all -inline -not {X X_N} $f] 0]
                if {$hl eq "high"} {
                    # one evaluation of width w: the evaluating output reaches 0.1 VDD, the other stays above VDD/2
                    set ev [list [list 2 CLK 1 $EDGE] [list [expr {2+$w}] CLK 0 $EDGE]]
                    lappend runs [list [mkrun pw_$st $init $ev $L 6 0 {} 0] [list dyn_eval_ok $f $o 2 5.9]]
                } else {
                    # evaluate 2 ns, precharge w: both outputs at 0.9 VDD when CLK is back at 50 %
                    set ev [list [list 1 CLK 1 $EDGE] [list 3 CLK 0 $EDGE] [list [expr {3+$w}] CLK 1 $EDGE]]
                    lappend runs [list [mkrun pw_$st $init $ev $L [expr {3+$w+0.5}] 0 {} 0] [list both_high [expr {3+$w}]]]
                }
            }
        }
        seqlatch {
            if {$pin eq "CLR_B"} {
                # set, then CLR_B low for w: Q cleared below 0.1 VDD 5 ns later
                set ev [list [list 1 CLK 1 $EDGE] [list 2 CLK 0 $EDGE] [list 4 CLR_B 0 $EDGE] [list [expr {4+$w}] CLR_B 1 $EDGE]]
                lappend runs [list [mkrun pw {E 1 CLK 0 CLR_B 1} $ev $L [expr {9+$w}] 0 {} 0] [list level Q [expr {9+$w}] 0]]
            } else {
                # the other of E, CLK held high; the pin high for w: Q set above 0.9 VDD 5 ns later
                set other [expr {$pin eq "E" ? "CLK" : "E"}]
                set init [list $pin 0 $other 1 CLR_B 1]
                set ev [list [list 2 $pin 1 $EDGE] [list [expr {2+$w}] $pin 0 $EDGE]]
                lappend runs [list [mkrun pw $init $ev $L [expr {7+$w}] 0 {} 0] [list level Q [expr {7+$w}] 1]]
            }
        }
    }
    return $runs
}

# ---- criteria (waveforms in W; refs: the reference runs' CLK->output delays)
proc judge {crit arr refs} {
    upvar $arr W
    global VDD
    set vh [expr {$VDD/2.0}]
    set args [lassign $crit what]
    switch -- $what {
        level {
            # Q at time t beyond 0.9 VDD (1) or below 0.1 VDD (0)
            lassign $args o t v
            set x [value_at W [string tolower "v($o)"] $t]
            return [expr {$v ? $x > 0.9*$VDD : $x < 0.1*$VDD}]
        }
        flop_setup_ok {
            # Q right 3 ns after the edge at 8, its 50 % crossing within 1.1x the reference's delay
            lassign $args v
            set q [value_at W v(q) 10.9]
            if {$v ? $q < 0.9*$VDD : $q > 0.1*$VDD} { return 0 }
            set t [crossing W v(q) $vh [expr {$v ? "rise" : "fall"}] 8 11]
            return [expr {$t ne "" && $t - 8 <= 1.1 * [dict get $refs setup_ref]}]
        }
        latch_setup_ok {
            lassign $args v
            set q [value_at W v(q) 8.9]
            return [expr {$v ? $q > 0.9*$VDD : $q < 0.1*$VDD}]
        }
        dyn_setup_ok {
            # the output the new levels evaluate falls (CLK at 4) within 1.1x the reference, the other stays above VDD/2
            lassign $args f ref
            set o [lindex [lsearch -all -inline -not {X X_N} $f] 0]
            set t [crossing W [string tolower "v($f)"] $vh fall 4 8]
            if {$t eq "" || $t - 4 > 1.1 * [dict get $refs $ref]} { return 0 }
            return [expr {[crossing W [string tolower "v($o)"] $vh fall 0 8] eq ""}]
        }
        dyn_eval_ok {
            lassign $args f o t0 t1
            set mn $VDD
            foreach x [lrange $W([string tolower "v($f)"]) 0 end] t $W(t) { if {$t >= $t0 && $t <= $t1} { set mn [expr {min($mn,$x)}] } }
            return [expr {$mn <= 0.1*$VDD && [crossing W [string tolower "v($o)"] $vh fall $t0 $t1] eq ""}]
        }
        both_high {
            lassign $args t
            return [expr {[value_at W v(x) $t] >= 0.9*$VDD && [value_at W v(x_n) $t] >= 0.9*$VDD}]
        }
    }
    error "resim: no criterion $what"
}
# a reference run's delay: CLK (or the related edge) to the first output crossing
proc ref_delay {run arr} {
    upvar $arr W
    global VDD
    set vh [expr {$VDD/2.0}]
    switch -- $::KIND {
        flop { foreach d {rise fall} { set t [crossing W v(q) $vh $d 8 11]; if {$t ne ""} { return [expr {$t-8}] } } }
        default {
            set best ""
            foreach o {x x_n} { set t [crossing W v($o) $vh fall 4 8]; if {$t ne ""} { set best [expr {$t-4}] } }
            if {$best ne ""} { return $best }
        }
    }
    error "resim: the reference run [lindex $run 0] shows no output edge"
}
