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
# one measurement, printed as "RES name value" (-1 when the measurement fails)
proc ctl_meas {name args} { return "let $name = -1\nmeas tran $name [join $args]\necho RES $name \$&$name\n" }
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
    write_file $dir/.spiceinit "[read_file $::PDK/libs.tech/ngspice/spinit]\nset num_threads=1\n"
}
