# Corners: name -> model section, temperature (C), supply (V).  Written into
# build/models/<lib>.spice as a small include of the kit's continuous FET models
# (the cells are FET-only), loaded in 0.1-0.2 s instead of the full library.
array set CORNER {
    tt_025C_1v80 {tt 25 1.80}
    tt_027C_1v80 {tt 27 1.80}
    ss_100C_1v60 {ss 100 1.60}
    ff_n40C_1v95 {ff -40 1.95}
    ss_125C_1v60 {ss 125 1.60}
    ff_125C_1v95 {ff 125 1.95}
    sf_025C_1v80 {sf 25 1.80}
    fs_025C_1v80 {fs 25 1.80}
}
set CI_CORNERS {tt_025C_1v80 ss_100C_1v60}

# special 1: also the kit's special_nfet_01v8 (used by kit flops, measured beside ours)
proc model_file {lib {special 0}} {
    set d $::ROOT/build/models
    file mkdir $d
    set f $d/$lib[expr {$special ? "_kit" : ""}].spice
    set C $::PDK/libs.tech/combined
    set txt "* $lib FET models of sky130A (from $C/sky130.lib.spice section $lib, FETs only)\n"
    append txt ".param MC_MM_SWITCH=0 MC_PR_SWITCH=0 corner_factor=1 process_mc_factor=1 mismatch_factor=1\n"
    foreach inc [list parameters_fet_$lib parameters_res_nom parameters_cap_nom models_global models_fet] {
        append txt ".include $C/continuous/$inc.spice\n"
    }
    if {$special} {
        set S $::PDK/libs.ref/sky130_fd_pr/spice/sky130_fd_pr__special_nfet_01v8
        append txt ".include ${S}__$lib.pm3.spice\n.include ${S}__mismatch.corner.spice\n"
    }
    update_file $f $txt
    return $f
}

# One kit cell's subcircuit, cut out of the kit's netlist at run time into
# build/models/ (loading the whole 0.9 MB library per deck costs seconds).
proc kit_subckt {name} {
    set f $::ROOT/build/models/$name.spice
    file mkdir [file dirname $f]
    if {![regexp "\n(\.subckt $name .*?\n\.ends)" [read_file $::KIT_SPICE] -> body]} {
        die $name simulate "no .subckt $name in $::KIT_SPICE"
    }
    update_file $f "* $name cut from $::KIT_SPICE\n$body\n"
    return $f
}
# Liberty corners built in make test; the others in make corners
set CI_CORNERS_LIB {tt_025C_1v80 ss_100C_1v60}
set EXTRA_CORNERS_LIB {ff_n40C_1v95 ss_125C_1v60 ff_125C_1v95 sf_025C_1v80 fs_025C_1v80}
# largest transient time step (ngspice otherwise caps it at the print step):
# the timestep control still shortens steps on every edge
set TMAX 20p

# ---- ngspice control-language helpers shared by the benches, characterizers and margins
proc ramp {slew} { return [expr {$slew / 0.6}] }  ;# 20-80 % slew -> 0-100 % linear ramp
# one measurement, printed as "RES name value" (-1 when the measurement fails) and
# by `print` as "name = value": echo keeps 6 digits, 0.1 ps of a time near 10 ns,
# print keeps numdgt (15, set by spiceinit); ctl_results takes the longer one
proc ctl_meas {name args} { return "let $name = -1\nmeas tran $name [join $args]\necho RES $name \$&$name\nprint $name\n" }
# the results of a session's log: dict name -> value
# (print writes names in lower case)
proc ctl_results {log} {
    set res [dict create]
    foreach line [split $log \n] {
        if {[regexp {^RES (\S+) (\S+)} $line -> k v]} { dict set res $k $v; set key([string tolower $k]) $k }
    }
    foreach line [split $log \n] {
        if {[regexp {^(\S+) = (\S+)$} $line -> k v] && [info exists key($k)] && [string is double -strict $v]} { dict set res $key($k) $v }
    }
    return $res
}
# Leakage of a held state: the sources set the state in the first ns and then
# hold it for LEAK(hold); nodes between off devices drift for ms, so the mean
# VPWR current over two windows late in the hold must agree within LEAK(settle)
# (a current still drifting is not the leakage).  Steps up to a hundredth of the
# hold (the run costs about the same for any hold; the timestep control still
# resolves the edges), with Gear integration: the trapezoidal rule rings on
# such steps (a dynamic node swung -0.07 .. 0.79 V, the current +-1.9 uA).
# (or within LEAK(floor), the last digit the Liberty writes: at -40 C a state draws 0.3 pW)
array set LEAK {hold 20 w1 {8 10} w2 {18 20} settle 0.01 floor 1e-5}   ;# ms, ms, ms, relative, nW
# control text: one transient, RES <name>_w1, <name>_w2 (A) and RES <name>_<node> (V at the
# end); the session's integration method is trapezoidal again afterwards
proc ctl_leak {name nodes} {
    global LEAK
    set c "option method=gear\ntran 1n $LEAK(hold)m 0 [expr {$LEAK(hold)/100.0}]m\n"
    foreach w {w1 w2} { append c [ctl_meas ${name}_$w avg i(vpwr) from=[lindex $LEAK($w) 0]m to=[lindex $LEAK($w) 1]m] }
    foreach n $nodes { append c [ctl_meas ${name}_$n find v($n) at=$LEAK(hold)m] }
    return "${c}option method=trap\n"
}
# leakage (nW) of state `name` from the two windows; an error when it has not settled
proc leak_value {res name vdd} {
    global LEAK
    set a [expr {-[dict get $res ${name}_w1] * $vdd * 1e9}]
    set b [expr {-[dict get $res ${name}_w2] * $vdd * 1e9}]
    if {$b <= 0} { error [format "%s: no current drawn from VPWR (%.4g nW over %s ms)" $name $b [join $LEAK(w2) -]] }
    if {abs($a - $b) > max($LEAK(settle) * $b, $LEAK(floor))} {
        error [format "%s: supply current not settled (%.4g nW over %s ms, %.4g nW over %s ms; allowed %g %% or %g nW)" \
            $name $a [join $LEAK(w1) -] $b [join $LEAK(w2) -] [expr {100*$LEAK(settle)}] $LEAK(floor)]
    }
    return $b
}
# Bisection inside the session (state in control-language variables, which outlive
# the plots).  `run` simulates at the value "mid" (a vector), `cond` is the pass test.
# The passing end is simulated first: if it fails, RES <name>_nopass is printed;
# probe_fail 1 also simulates the failing end (RES <name>_failpass if it passes: no
# boundary in the range).  RES <name> is the last passing value, <name>_res the
# first failing one; the variable <name>_v keeps <name> for later runs.  Depth:
# char(bisect) in a characterizer, else bench(bisect).
proc ctl_bisect {name pass fail run cond {probe_fail 0}} {
    set depth [expr {[info exists ::char(bisect)] ? $::char(bisect) : $::bench(bisect)}]
    set c "let mid = $pass\n$run if ($cond)\n  echo RES ${name}_endok 1\n else\n  echo RES ${name}_nopass 1\n end\n"
    if {$probe_fail} { append c "let mid = $fail\n$run if ($cond)\n  echo RES ${name}_failpass 1\n end\n" }
    append c "set lo = $pass\nset hi = $fail\nrepeat $depth\n let mid = (\$lo + \$hi) / 2\n set midv = \"\$&mid\"\n$run"
    append c " if ($cond)\n  set lo = \"\$midv\"\n else\n  set hi = \"\$midv\"\n end\nend\necho RES $name \$lo\necho RES ${name}_res \$hi\nset ${name}_v = \"\$lo\"\n"
    return $c
}
# an error naming the first search of a session's results (ctl_results) whose passing
# end failed, or whose failing end passed (no boundary in its range)
proc ctl_bisect_errors {res} {
    foreach k [dict keys $res *_nopass] { error "[string range $k 0 end-7]: the pass criterion fails even at the easy end of the search" }
    foreach k [dict keys $res *_failpass] { error "[string range $k 0 end-9]: the fail end of the search passes (no boundary in range)" }
}
# A dynamic cell's CLK energy run (comparator, or4) at slew index i, slew sl, input case
# `case` (inputs: control text holding the inputs at that case): the second cycle's
# evaluate (CLK rise start to fall start) and precharge (fall start to the next rise),
# char(loads) index 1 on each output.  Not the first: its evaluation starts from the
# operating point's internal nodes, and drew 2.5-3.5 fJ more than every later one (issue 34)
proc dyn_clock_energy_run {i sl case inputs vdd} {
    global char
    set P $char(period)
    set r [ramp $sl]
    set c "alter @vclk\[pulse\] = \[ 0 $vdd [expr {$P/2}]n ${r}n ${r}n [expr {$P/2 - $r}]n ${P}n \]\n$inputs"
    append c "alter cx = [lindex $char(loads) 1]p\nalter cxn = [lindex $char(loads) 1]p\ntran 10p [expr {2.5*$P}]n 0 $::TMAX\n"
    append c [ctl_meas eck_rise_${case}_$i integ i(vpwr) from=[expr {1.5*$P}]n to=[expr {2*$P}]n]
    append c [ctl_meas eck_fall_${case}_$i integ i(vpwr) from=[expr {2*$P}]n to=[expr {2.5*$P}]n]
    return $c
}
# A dynamic cell's CLK energies (fJ) for input case `case` (comparator, or4: RES
# eck_rise_<case>_<i>, eck_fall_<case>_<i>, the evaluate and precharge halves of
# char(period) with char(loads) index 1 on each output): {rise {per slew} fall {per
# slew}}, each the half cycle's supply energy less the static current of the state
# it ends in (leak: nW per state CLK<case>, booked by the tool as leakage; an SSDL
# draws ~0.1 mW all through precharge), the precharge also less C_load VDD^2 of the
# output it recharges (booked by the tool as the output's switching energy)
proc dyn_clock_energy {res case leak vdd} {
    global char
    set cv2 [expr {[lindex $char(loads) 1]*1e-12 * $vdd*$vdd * 1e15}]
    set half [expr {$char(period)/2.0}]
    set o {}
    for {set i 0} {$i < [llength $char(slews)]} {incr i} {
        dict lappend o rise [expr {-[dict get $res eck_rise_${case}_$i]*$vdd*1e15 - [dict get $leak 1$case]*$half*1e-3}]
        dict lappend o fall [expr {-[dict get $res eck_fall_${case}_$i]*$vdd*1e15 - [dict get $leak 0$case]*$half*1e-3 - $cv2}]
    }
    return $o
}
# ---- input constraints of a dynamic cell (comparator, or4), by bisection: one
# evaluate cycle, CLK rising at 2 ns (slew 0.06 ns, 50 % at tclk), the input's edges
# char(edge).  Hold is measured at two CLK high times DYN(high): a cell whose outputs
# stay once evaluated has a boundary that moves with the rising edge, one whose
# outputs follow the inputs while CLK is high (DCVSL) a boundary that moves with the
# falling edge (dyn_hold_form tells which); and at both ends of the load range: a
# heavier load evaluates later, a lighter one is pulled down sooner.  DYN(max_load):
# the outputs' max_capacitance (pF): at 50 fF (ss) an output that passes VDD/2 while
# the input changes can hover there, and the hold boundary of me_npmix_xor2_1 moved
# 1.109-1.178 ns with the CLK high time (at 20 fF 0.688-0.699).  DYN(pre): ns of
# precharge watched after CLK falls.  DYN(lead): ns from an input's edge to CLK's rising
# edge in the setup's reference run and in the late input changes of the histories
# (dyn_hold, flow/compare_comparators.tcl)
array set DYN {high {3.0 4.5} max_load 0.02 pre 1.5 lead 1.5}
proc dyn_tclk {} { return [expr {2 + [ramp 0.06]/2}] }
# CLK high for H ns (50 % to 50 %) from 2 ns
proc dyn_clk {H vdd} {
    set r [ramp 0.06]
    return "alter @vclk\[pulse\] = \[ 0 $vdd 2n ${r}n ${r}n [expr {$H - $r}]n 20n \]\n"
}
# setup of input source src changing from -> to (V) before CLK rises; fo: the output
# the new value evaluates low, ho: the other; char(loads) index 1 on both.  RES refd_<name>:
# CLK->fo with the input DYN(lead) early; pass = CLK->fo within 1.1x that and ho never
# below VDD/2 while CLK is high
proc dyn_setup {name src from to fo ho vdd} {
    global char
    set re [ramp $char(edge)]; set vh [expr {$vdd/2.0}]
    set tclk [dyn_tclk]; set tfall [expr {$tclk + [lindex $::DYN(high) 0]}]; set t0 [expr {$tclk - $::DYN(lead)}]
    set ld [lindex $char(loads) 1]
    set c "[dyn_clk [lindex $::DYN(high) 0] $vdd]alter cx = ${ld}p\nalter cxn = ${ld}p\n"
    append c "alter @$src\[pulse\] = \[ $from $to ${t0}n ${re}n ${re}n 20n 40n \]\ntran 5p 6n 0 $::TMAX\n"
    append c "let ref = -1\nmeas tran ref when v($fo)=$vh td=2n fall=1\nlet ref = ref - ${tclk}e-9\nset ref = \"\$&ref\"\necho RES refd_$name \$ref\n"
    append c [ctl_bisect setup_$name 1.0e-9 -0.3e-9 \
        " let td = ${tclk}e-9 - mid - ${re}e-9 / 2\n alter @$src\[pulse\] = \[ $from $to \$&td ${re}n ${re}n 20n 40n \]\n tran 5p [expr {$tfall + 0.5}]n 0 $::TMAX\n let dly = -1\n meas tran dly when v($fo)=$vh td=2n fall=1\n let mn = 0\n meas tran mn min v($ho) from=2n to=[expr {$tfall - 0.1}]n\n" \
        "(dly > 0) & (dly - ${tclk}e-9 <= 1.1 * \$ref) & (mn >= $vh)" 1]
    return $c
}
# hold of input source src, at `old` (V) while CLK rises and `new` from tclk + mid (50 %),
# CLK high H ns, load ld (pF) on both outputs; history toggled: src at `new` until DYN(lead)
# before CLK rises (in the precharge: the evaluation is slower after it, issue 36), held:
# at `old` from 0.  fo: the output the old value evaluates low, ho: the other.  Pass =
# fo falls below VDD/2 before CLK starts to fall and stays below until then, ho never
# below VDD/2 until DYN(pre) after CLK falls (50 %).  Searched from 1 ns after CLK
# falls to 1 ns before it rises (the new value is evaluated: must fail).  RES
# hold_<name> (s after tclk)
proc dyn_hold {name src old new fo ho H ld hist vdd} {
    global char DYN
    set re [ramp $char(edge)]; set vh [expr {$vdd/2.0}]
    set tclk [dyn_tclk]; set tfall [expr {$tclk + $H}]; set t0 [expr {$tclk - $DYN(lead)}]
    set tend [expr {$tfall + $DYN(pre)}]
    # the end of the evaluate phase: CLK starts to fall (the precharge may begin to pull fo up)
    set tev [expr {$tfall - [ramp 0.06]/2}]
    set c "[dyn_clk $H $vdd]alter cx = ${ld}p\nalter cxn = ${ld}p\n"
    if {$hist eq "toggled"} {
        set src_text " let pwv = ${tclk}e-9 + mid - [expr {$t0 + 1.5*$re}]e-9\n alter @$src\[pulse\] = \[ $new $old ${t0}n ${re}n ${re}n \$&pwv 40n \]\n"
    } else {
        set src_text " let tdv = ${tclk}e-9 + mid - [expr {0.5*$re}]e-9\n alter @$src\[pulse\] = \[ $old $new \$&tdv ${re}n ${re}n 20n 40n \]\n"
    }
    append c [ctl_bisect hold_$name [expr {$H + 1.0}]e-9 -1.0e-9 \
        "$src_text tran 5p ${tend}n 0 $::TMAX\n let mn = 0\n meas tran mn min v($ho) from=2n to=${tend}n\n let t1 = -1\n meas tran t1 when v($fo)=$vh td=2n fall=1\n let mx = 2\n if ((t1 > 0) & (t1 < ${tev}e-9))\n  let t2 = t1 + 20e-12\n  set t2v = \"\$&t2\"\n  meas tran mx max v($fo) from=\$t2v to=${tev}n\n end\n" \
        "(mn >= $vh) & (mx <= $vh)" 1]
    return $c
}
# the hold of one input edge in one input state from its boundaries (ns after CLK
# rises) in the runs of dyn_hold_runs: the first two at the high times DYN(high) (the
# lightest load), the others at the first.  {rising v} when the first two moved less
# than half as much as the falling edge did, else {falling v} (v from the falling
# edge); v is the latest of them all
proc dyn_hold_form {bs} {
    lassign $::DYN(high) h1 h2
    set rest [lrange $bs 2 end]
    lassign $bs b1 b2
    if {abs($b2 - $b1) < abs($h2 - $h1)/2.0} { return [list rising [tcl::mathfunc::max {*}$bs]] }
    return [list falling [tcl::mathfunc::max [expr {$b1 - $h1}] [expr {$b2 - $h2}] {*}[lmap b $rest { expr {$b - $h1} }]]]
}
# the runs of dyn_hold_form: {H load history} each; the first two tell the form.  The
# history counts where the evaluation is slow: at DYN(max_load) the held input made
# me_edcvsl_xor2_1's hold 0.03 ns later (tt); at the lightest load it moved it 4 ps at most
proc dyn_hold_runs {} {
    global DYN char
    lassign $DYN(high) h1 h2
    set lo [lindex $char(loads) 0]
    return [list [list $h1 $lo toggled] [list $h2 $lo toggled] [list $h1 $DYN(max_load) toggled] [list $h1 $DYN(max_load) held]]
}
# the hold of one input edge over its states (a list of dyn_hold_form's lists, one a
# state): dict clock edge -> the latest value of the states that have that form (a
# state held to the rising edge and another to the falling edge give both constraints)
proc dyn_hold_worst {states} {
    set o [dict create]
    foreach bs $states { dict_max o {*}[dyn_hold_form $bs] }
    return $o
}
# a dynamic cell's hold (pin -> data edge -> {clock edge value ...}): dict clock edge ->
# the latest value over its pins and data edges
proc dyn_hold_by_edge {hold} {
    set o [dict create]
    dict for {pin e} $hold { dict for {dir cv} $e { dict for {edge v} $cv { dict_max o $edge $v } } }
    return $o
}
# raise key k of the dict in variable dvar to at least v
proc dict_max {dvar k v} {
    upvar 1 $dvar d
    if {![dict exists $d $k] || $v > [dict get $d $k]} { dict set d $k $v }
}
# the cell's Verilog model run on a testbench (text) that prints "S <k> <values...>"
# lines: dict k -> list of values
proc model_samples_of {cell work tb} {
    set v [cell_dir $cell]/$cell.v
    if {![file exists $v]} { die $cell simulate "no Verilog model $v" }
    write_file $work/tb_vector.v $tb
    if {[catch {exec iverilog -g2012 -o $work/tb_vector.vvp $work/tb_vector.v $v 2>@1} msg]} { die $cell simulate "iverilog: $msg" }
    set out {}
    foreach line [split [exec vvp -n $work/tb_vector.vvp] \n] {
        if {[regexp {^S (\d+) (.*)$} $line -> k vals]} { dict set out $k $vals }
    }
    return $out
}
# A run folder's .spiceinit: the kit's spinit, and one OpenMP thread. ngspice
# starts 2 threads by default (OMP_NUM_THREADS is not read), whose spin-waits
# made two sessions on 2 cores run 10-40x slower (measured: 25 s alone, >90 s as a pair).
proc spiceinit {dir} {
    write_file $dir/.spiceinit "[read_file $::PDK/libs.tech/ngspice/spinit]\nset num_threads=1\nset numdgt=15\n"
}
