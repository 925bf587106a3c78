# Damage suite: each damage is made by script on a copy in build/damage/, never
# on the sources, and must be caught by a named check.  Per-cell damage boxes
# come from cells/<cell>/<cell>.bench (bench(damage,<kind>)).
# tclsh tests/damage.tcl <cell>        damages of one cell
# tclsh tests/damage.tcl --pending     named damages whose cell or view is not there yet
source [file join [file dirname [info script]] .. flow env.tcl]
set cell [lindex $argv 0]
set MAGIC [list magic -dnull -noconsole -rcfile $MAGICRC]

if {$cell eq "--pending"} {
    foreach {what needs} {
        "a LEF pin moved off its shape (LEF check)" lib/meterflop.lef
        "a Liberty delay halved (Liberty check)" lib/meterflop__tt_025C_1v80.lib
        "D and CLK swapped on me_edff_1" cells/me_edff_1
        "one cross-coupled gate opened in me_saff_1" cells/me_saff_1
        "a double-height copy with VPWR on an outer rail (abutment check)" cells/me_errlatch_1
    } {
        if {![file exists $ROOT/$needs]} { puts "PENDING damage: $what: $needs does not exist yet"; incr pending }
    }
    if {![info exists pending]} { puts "PASS damage_pending: every named damage has its cell or view (none pending)" }
    exit 0
}
proc damaged {kind edits} {
    global MAGIC ROOT cell src base
    set out $base/$kind
    set env(MAG) $src
    set ::env(MAG) $src; set ::env(OUT) $out; set ::env(EDITS) $edits
    if {[catch {exec {*}$MAGIC $ROOT/tests/damage_edit.tcl 2>@1} msg] || ![file exists $out/$cell.mag]} {
        die $cell damage "could not make the $kind copy: [string range $msg end-200 end]"
    }
    return $out
}
proc caught_views {kind check lines} {
    if {[string match "*FAIL*" $lines]} {
        puts "PASS damage $kind: caught by $check ([string range [lsearch -inline $lines FAIL*] 0 160])"
    } else {
        puts "FAIL damage $kind: $check did not catch it"
    }
}
proc verdict_lines {log} { return [regexp -all -inline -line {^(?:PASS|FAIL) .*$} $log] }
proc verdicts {cmd} {
    catch {exec {*}$cmd 2>@1} log
    return [verdict_lines $log]
}
proc lvs_of {out} {
    global MAGIC ROOT cell
    set ::env(MAG) $out/$cell.mag; set ::env(OUT) $out; set ::env(CELL) $cell
    catch {exec {*}$MAGIC $ROOT/flow/extract.tcl 2>@1}
    return [verdicts [list tclsh $ROOT/flow/lvs.tcl $cell $out/$cell.lvs.spice $out/lvs.txt]]
}
proc caught {kind check lines} {
    global cell
    if {[string match "*FAIL*" $lines]} {
        puts "PASS $cell damage $kind: caught by $check ([string range [lsearch -inline $lines FAIL*] 0 160])"
    } else {
        puts "FAIL $cell damage $kind: $check did not catch it ([lindex $lines 0])"
    }
}

if {$cell eq "--views"} {
    # copies of the committed lib/ views with one damage each, in build/damage/views
    source $ROOT/flow/corners.tcl
    set first [lindex [lib_cells] 0]
    foreach kind {lef_pin_moved liberty_delay_halved liberty_truncated} {
        set d $ROOT/build/damage/views/$kind
        file delete -force $d; file mkdir $d
        foreach f [glob $ROOT/lib/*] { file copy $f $d/ }
    }
    # LEF: the first signal pin's first li1 rectangle of the first cell moved 1 um right
    set d $ROOT/build/damage/views/lef_pin_moved
    set t [read_file $d/meterflop.lef]
    set re [format {(MACRO %s\n.*?USE SIGNAL ;.*?LAYER li1 ;\s*RECT )([-\d.]+) ([-\d.]+) ([-\d.]+) ([-\d.]+)} $first]
    if {![regexp -indices $re $t all pre x1 y1 x2 y2]} { die $first damage "no li1 pin rectangle in the LEF" }
    set nx1 [format %.3f [expr {[string range $t {*}$x1] + 1.0}]]
    set nx2 [format %.3f [expr {[string range $t {*}$x2] + 1.0}]]
    set t [string replace $t [lindex $x1 0] [lindex $x2 1] "$nx1 [string range $t {*}$y1] $nx2"]
    write_file $d/meterflop.lef $t
    caught_views lef_pin_moved views [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]]
    caught_views lef_pin_moved lef_geometry [verdicts [list klayout -b -r $ROOT/tests/lef_geometry.py -rd lef=$d/meterflop.lef -rd gdsdir=$ROOT/build -rd cells=$first]]
    # Liberty: one tt delay entry of a comparator halved (the views check), then nudged 0.1 %;
    # then every comparator's cell_fall tables halved (issue 34's break): the re-simulation
    # (tests/resim.tcl) must disagree
    set dcell [expr {"me_npmix_xor2_1" in [lib_cells] ? "me_npmix_xor2_1" : $first}]
    set d $ROOT/build/damage/views/liberty_delay_halved
    set f $d/meterflop__tt_025C_1v80.lib
    set t [read_file $f]
    set rc [string first "\n  cell ($dcell) \{" $t]
    set rt [string first "cell_fall (" $t $rc]
    set rv [string first "values (" $t $rt]
    set nums [regexp -all -inline -indices {[-\d.]+} [string range $t $rv [string first ");" $t $rv]]]
    lassign [lindex $nums 6] a b
    incr a $rv; incr b $rv
    set old [string range $t $a $b]
    write_file $f [string replace $t $a $b [format %.5f [expr {$old / 2.0}]]]
    caught_views liberty_delay_halved views [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]]
    # the same entry moved by 0.1 % (at least 5e-5): the views check's numeric tolerance must still see it
    write_file $f [string replace $t $a $b [format %.5f [expr {$old + max($old * 0.001, 5e-5)}]]]
    caught_views liberty_delay_nudged views [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]]
    set out ""
    foreach sec [split [string map [list "\n  cell (" "\x01"] $t] "\x01"] {
        if {[regexp {^me_\w+_xor2_\d+\)} $sec]} {
            set new ""; set pos 0
            foreach {m v} [regexp -all -inline -indices {cell_fall \(\w+\) \{\s*values \(([^;]*)\);} $sec] {
                foreach x [regexp -all -inline -indices {\d+\.\d+} [string range $sec {*}$v]] {
                    lassign $x xa xb; incr xa [lindex $v 0]; incr xb [lindex $v 0]
                    append new [string range $sec $pos [expr {$xa-1}]] [format %.5f [expr {[string range $sec $xa $xb] / 2.0}]]
                    set pos [expr {$xb+1}]
                }
            }
            set sec "$new[string range $sec $pos end]"
        }
        append out [expr {$out eq "" ? "" : "\n  cell ("}]$sec
    }
    write_file $f $out
    set arc_halved [list tclsh $ROOT/tests/resim.tcl $dcell $f]
    set arc_halved_alone [verdicts $arc_halved]
    caught_views liberty_cell_fall_halved resim $arc_halved_alone
    # every CI-corner Liberty cut off halfway, as an interrupted write leaves it: OpenSTA must not read it
    set d $ROOT/build/damage/views/liberty_truncated
    foreach c $CI_CORNERS_LIB {
        set t [read_file $d/meterflop__$c.lib]
        write_file $d/meterflop__$c.lib [string range $t 0 [expr {[string length $t] / 2}]]
    }
    set views_truncated [list tclsh $ROOT/tests/check_views.tcl $d]
    set views_truncated_alone [verdicts $views_truncated]
    caught_views liberty_truncated views $views_truncated_alone
    # pins: each copy below changes a pin's direction or use in one view; the views check
    # must name that cell, view and pin (a FAIL elsewhere, such as the byte comparison with
    # build/lib, does not count)
    proc caught_pins {kind lines want} {
        set miss {}; set hit ""
        foreach w $want {
            lassign $w c text
            set l [lsearch -inline -glob $lines "FAIL $c pins: *"]
            if {[string first $text $l] < 0} { lappend miss "$c '$text'" } elseif {$hit eq ""} { set hit "$c pins: [string trim [lsearch -inline -glob [split [string range $l [string length "FAIL $c pins: "] end] {;}] "*$text*"]]" }
        }
        if {$want ne "" && $miss eq ""} {
            puts "PASS damage $kind: caught by views, [llength $want] of [llength $want] damages named (FAIL [string range $hit 0 160])"
        } else {
            puts "FAIL damage $kind: views did not name [join $miss {, }]"
        }
    }
    # LEF: <attr> set to <value> on the pins (pinre) of the macros (cellre) where it is <old>,
    # at most <max> pins; returns the {cell pin} pairs changed
    proc lef_pin_attr {f cellre pinre attr old value {max 1000000}} {
        set o {}; set m ""; set p ""; set lines {}
        foreach line [split [read_file $f] \n] {
            regexp {^MACRO (\S+)} $line -> m
            regexp {^\s*PIN (\S+)$} $line -> p
            if {[llength $o] < $max && [regexp $cellre $m] && [regexp $pinre $p] && [regexp "^(\\s*$attr )$old ;\$" $line -> pre]} {
                set line "$pre$value ;"
                lappend o [list $m $p]
            }
            lappend lines $line
        }
        write_file $f [join $lines \n]
        return $o
    }
    set pin_kinds {lef_outputs_input lef_output_input liberty_output_input verilog_output_input lef_power_signal lef_signal_clock liberty_pg_type liberty_clock_dropped lef_pin_split}
    foreach kind $pin_kinds {
        set d $ROOT/build/damage/views/$kind
        file delete -force $d; file mkdir $d
        foreach f [glob $ROOT/lib/*] { file copy $f $d/ }
    }
    set last [lindex $CI_CORNERS_LIB end]
    # (issue 34) every ERR, WARN and X_N pin DIRECTION INPUT in the LEF
    set d $ROOT/build/damage/views/lef_outputs_input
    set want {}
    foreach cp [lef_pin_attr $d/meterflop.lef .* {^(ERR|WARN|X_N)$} DIRECTION OUTPUT INPUT] {
        lappend want [list [lindex $cp 0] "LEF [lindex $cp 1] direction input, want output"]
    }
    caught_pins lef_outputs_input [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] $want
    # just past the limit: one output of the first cell DIRECTION INPUT in the LEF
    set d $ROOT/build/damage/views/lef_output_input
    set cp [lindex [lef_pin_attr $d/meterflop.lef "^$first\$" .* DIRECTION OUTPUT INPUT 1] 0]
    if {$cp eq ""} { die $first damage "no DIRECTION OUTPUT pin in the LEF" }
    caught_pins lef_output_input [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "LEF [lindex $cp 1] direction input, want output"]]
    # one output of the first cell direction input in the last CI-corner Liberty
    set d $ROOT/build/damage/views/liberty_output_input
    set f $d/meterflop__$last.lib
    set t [read_file $f]
    set rc [string first "\n  cell ($first) \{" $t]
    set re {\n    pin \((\w+)\) \{\n      direction : (output);}
    set rn [string first "\n  cell (" $t [expr {$rc + 1}]]
    if {$rc < 0 || ![regexp -indices -start $rc $re $t -> pi di] || ($rn >= 0 && [lindex $pi 0] > $rn)} { die $first damage "no output pin in meterflop__$last.lib" }
    write_file $f [string replace $t {*}$di input]
    caught_pins liberty_output_input [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "Liberty $last [string range $t {*}$pi] direction input, want output"]]
    # one output of the first cell declared input in the Verilog
    set d $ROOT/build/damage/views/verilog_output_input
    set t [read_file $d/meterflop.v]
    set rm [string first "\nmodule $first (" $t]
    if {$rm < 0 || ![regexp -indices -start $rm {\moutput(?: reg| wire)? (\w+)} $t all pi] || [lindex $pi 0] > [string first "\n);" $t $rm]} { die $first damage "no output in the port list of $first in meterflop.v" }
    write_file $d/meterflop.v [string replace $t {*}$all "input [string range $t {*}$pi]"]
    caught_pins verilog_output_input [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "Verilog [string range $t {*}$pi] direction input, want output"]]
    # the first cell's VPWR USE SIGNAL in the LEF
    set d $ROOT/build/damage/views/lef_power_signal
    if {[lef_pin_attr $d/meterflop.lef "^$first\$" {^VPWR$} USE POWER SIGNAL] eq ""} { die $first damage "no VPWR USE POWER in the LEF" }
    caught_pins lef_power_signal [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "LEF VPWR USE SIGNAL, want POWER"]]
    # a data input of the first cell USE CLOCK in the LEF (no clock : true in the Liberty)
    set d $ROOT/build/damage/views/lef_signal_clock
    if {[lef_pin_attr $d/meterflop.lef "^$first\$" {^D$} USE SIGNAL CLOCK] eq ""} { die $first damage "no pin D USE SIGNAL in the LEF" }
    caught_pins lef_signal_clock [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "LEF D USE CLOCK, want SIGNAL"]]
    # the first cell's VGND pg_type primary_power in the tt Liberty
    set d $ROOT/build/damage/views/liberty_pg_type
    set f $d/meterflop__tt_025C_1v80.lib
    set t [read_file $f]
    set rc [string first "\n  cell ($first) \{" $t]
    if {$rc < 0 || ![regexp -indices -start $rc {\n    pg_pin \(VGND\) \{\n      pg_type : (primary_ground);} $t -> gi]} { die $first damage "no VGND pg_pin in the tt Liberty" }
    write_file $f [string replace $t {*}$gi primary_power]
    caught_pins liberty_pg_type [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "Liberty tt_025C_1v80 VGND pg_type primary_power, want primary_ground"]]
    # the first clock pin's clock : true dropped from the last CI-corner Liberty
    set d $ROOT/build/damage/views/liberty_clock_dropped
    set f $d/meterflop__$last.lib
    set t [read_file $f]
    if {![regexp -indices {\n      clock : true;} $t ci]} { die $first damage "no clock : true in meterflop__$last.lib" }
    regexp {.*\n  cell \((\S+)\) \{} [string range $t 0 [lindex $ci 0]] -> cc
    regexp {.*\n    pin \((\S+)\) \{} [string range $t 0 [lindex $ci 0]] -> cp
    write_file $f [string replace $t {*}$ci ""]
    caught_pins liberty_clock_dropped [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $cc "Liberty $last $cp clock false, want true"]]
    # the first cell's first pin split in two PIN blocks of the same name in the LEF
    set d $ROOT/build/damage/views/lef_pin_split
    set t [read_file $d/meterflop.lef]
    if {![regexp -indices [format {\nMACRO %s\n.*?(\n  PIN (\S+)\n.*?\n  END \2)\n} $first] $t -> bi ni]} { die $first damage "no PIN block in the LEF" }
    set e [lindex $bi 1]
    write_file $d/meterflop.lef "[string range $t 0 $e][string range $t {*}$bi][string range $t $e+1 end]"
    caught_pins lef_pin_split [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]] [list [list $first "LEF [string range $t {*}$ni] declared twice"]]
    # schematic: copies of every cell's .sch and .sym (cells/ untouched), checked against lib/;
    # the first output of the first cell made an input in both, then in the .sym alone
    foreach kind {schematic_pin_kind symbol_pin_kind} {
        set d $ROOT/build/damage/views/$kind
        file delete -force $d
        foreach c [lib_cells] {
            file mkdir $d/cells/$c
            foreach ext {sch sym} { file copy $ROOT/cells/$c/$c.$ext $d/cells/$c/ }
        }
    }
    set t [read_file $ROOT/cells/$first/$first.sch]
    if {![regexp -indices -line {^C \{(opin)\.sym\} .*\mlab=(\w+)} $t -> oi pi]} { die $first damage "no opin in $first.sch" }
    set pin [string range $t {*}$pi]
    set sym [read_file $ROOT/cells/$first/$first.sym]
    if {![regexp -indices [format {\{name=%s dir=(out)\}} $pin] $sym -> si]} { die $first damage "no pin $pin dir=out in $first.sym" }
    set d $ROOT/build/damage/views/schematic_pin_kind
    write_file $d/cells/$first/$first.sch [string replace $t {*}$oi ipin]
    write_file $d/cells/$first/$first.sym [string replace $sym {*}$si in]
    set want {}
    foreach v [list spice LEF {*}[lmap c $CI_CORNERS_LIB { string cat "Liberty " $c }] Verilog] { lappend want [list $first "$v $pin direction output, want input"] }
    caught_pins schematic_pin_kind [verdicts [list tclsh $ROOT/tests/check_views.tcl $ROOT/lib $ROOT/build/lib $d/cells]] $want
    set d $ROOT/build/damage/views/symbol_pin_kind
    write_file $d/cells/$first/$first.sym [string replace $sym {*}$si in]
    caught_pins symbol_pin_kind [verdicts [list tclsh $ROOT/tests/check_views.tcl $ROOT/lib $ROOT/build/lib $d/cells]] [list [list $first ".sym $pin direction input, want output"]]
    # isolation: the views and re-simulation checks on lib/ and on the damaged copies, started together
    # in three rounds, must each give the verdicts they give alone (no run may read a script,
    # deck or table of another)
    set views_lib [list tclsh $ROOT/tests/check_views.tcl]
    set arc_lib [list tclsh $ROOT/tests/resim.tcl $dcell $ROOT/lib/meterflop__tt_025C_1v80.lib]
    set cmds [list $views_lib $views_truncated $arc_lib $arc_halved]
    set alone [list [verdicts $views_lib] $views_truncated_alone [verdicts $arc_lib] $arc_halved_alone]
    set bad ""
    for {set round 1} {$round <= 3 && $bad eq ""} {incr round} {
        set chans {}
        foreach cmd $cmds { lappend chans [open |[concat $cmd [list 2>@1]] r] }
        foreach ch $chans cmd $cmds want $alone {
            set log [read $ch]
            catch {close $ch}
            set got [verdict_lines $log]
            if {$got ne $want && $bad eq ""} {
                foreach g $got w $want { if {$g ne $w} break }
                set bad "round $round, [lrange $cmd 1 end]: '[string range $g 0 120]' where alone '[string range $w 0 120]'"
            }
        }
    }
    if {$bad eq ""} {
        puts "PASS views isolation: check_views (lib/, truncated copy) and resim ($dcell tt: lib/, cell_fall halved) run side by side in 3 rounds gave each run its verdicts alone ([llength [join $alone]] lines)"
    } else {
        puts "FAIL views isolation: $bad"
    }
    # originality: a kit cell's layers renamed into a fake meterflop cell
    set d $ROOT/build/damage/views/planted_copy
    file mkdir $d
    exec klayout -b -r $ROOT/flow/kit_cell.py -rd kit_gds=$KIT_GDS -rd cell=sky130_fd_sc_hd__xor2_1 -rd out=$d/me_fake_xor2_1.gds -rd rename=me_fake_xor2_1
    caught_views planted_copy originality [verdicts [list klayout -b -r $ROOT/tests/originality.py -rd kit_gds=$KIT_GDS -rd gds=$d/me_fake_xor2_1.gds]]
    # issue 34: a kit cell inside a wider or double-height cell (tests/plant_kit.py), each
    # caught only by a FAIL naming that kit cell where it was put: xor2_1 with fill_1 on
    # each side; nand2_1 appended right of me_dlymon_1 (site 6); dlxtp_1 mirrored MY;
    # or4_1 MX in the upper row right of me_saff_1; the first with xor2_1's pfet diffusion
    # moved up 0.120 um (9.7 %, inside the 10 % tolerance).  Moved 0.125 um (10.1 %) it
    # must pass, its closest that xor2_1: the tolerance pinned from both sides.
    set xor "sky130_fd_sc_hd__fill_1 0 0 R0; sky130_fd_sc_hd__xor2_1 0.46 0 R0; sky130_fd_sc_hd__fill_1 3.68 0 R0"
    set at "sky130_fd_sc_hd__xor2_1 R0 at x=0.46 um in row 1: diff"
    set gdss {}; set wants {}
    foreach {kind rds want} [list \
        fills [list place=$xor] "FAIL * $at 0.0 %*" \
        appended [list host=$ROOT/build/me_dlymon_1/me_dlymon_1.gds "place=sky130_fd_sc_hd__nand2_1 2.76 0 R0"] \
            "FAIL * sky130_fd_sc_hd__nand2_1 R0 at x=2.76 um in row 1: diff 0.0 %*" \
        mirrored [list "place=sky130_fd_sc_hd__fill_1 0 0 R0; sky130_fd_sc_hd__dlxtp_1 0.46 0 MY; sky130_fd_sc_hd__fill_1 5.98 0 R0"] \
            "FAIL * sky130_fd_sc_hd__dlxtp_1 MY at x=0.46 um in row 1: diff 0.0 %*" \
        upper_row [list host=$ROOT/build/me_saff_1/me_saff_1.gds "place=sky130_fd_sc_hd__or4_1 5.52 2.72 MX"] \
            "FAIL * sky130_fd_sc_hd__or4_1 MX at x=5.52 um in row 2: diff 0.0 %*" \
        nudged_in [list place=$xor "nudge=65/20 1.0 2.0 0 0.120"] "FAIL * $at 9.7 %*" \
        nudged_out [list place=$xor "nudge=65/20 1.0 2.0 0 0.125"] "PASS * closest $at 10.1 %*"] {
        set cmd [list klayout -b -r $ROOT/tests/plant_kit.py -rd kit_gds=$KIT_GDS -rd out=$d/me_fake_${kind}_1.gds -rd name=me_fake_${kind}_1]
        foreach rd $rds { lappend cmd -rd $rd }
        exec {*}$cmd
        lappend gdss $d/me_fake_${kind}_1.gds
        lappend wants $kind $want
    }
    set lines [verdicts [list klayout -b -r $ROOT/tests/originality.py -rd kit_gds=$KIT_GDS -rd "gds=$gdss"]]
    foreach {kind want} $wants {
        set mine [lsearch -all -inline $lines "* me_fake_${kind}_1 originality:*"]
        if {$kind ne "nudged_out"} {
            caught_views planted_copy_$kind originality [lsearch -all -inline $mine $want]
        } elseif {[llength [lsearch -all -inline $mine $want]] == 1 && [llength $mine] == 1} {
            puts "PASS damage planted_copy_$kind: originality passes a copy just past its tolerance ([string range [lindex $mine 0] [string first closest [lindex $mine 0]] end])"
        } else {
            puts "FAIL damage planted_copy_$kind: originality must pass a copy just past its tolerance with that xor2_1 closest ([string range [lindex $mine 0] 0 200])"
        }
    }
    exit 0
}
need_cell $cell damage
source [cell_dir $cell]/$cell.bench
set src [build_dir $cell]/$cell.mag
set base $ROOT/build/damage/$cell
file delete -force $base

# double height: a copy whose VPWR port is on an outer rail (the top VGND rail's
# label moved to the middle rail and VPWR's to the top), as a cell drawn with its
# rails the wrong way round would be; the abutment extraction must flag it.
set t [read_file $src]
if {[regexp -line {^string LEFsite meterflop_dh$} $t]} {
    set re {^rlabel metal1 (\S+) (\S+) (\S+) (\S+) 0 (VPWR|VGND)$}
    set top -1e9
    foreach {l x1 y1 x2 y2 n} [regexp -all -inline -line $re $t] {
        if {$n eq "VPWR"} { set mid "$x1 $y1 $x2 $y2" }
        if {$n eq "VGND" && $y1 > $top} { set top $y1; set outer "$x1 $y1 $x2 $y2" }
    }
    if {![info exists mid] || ![info exists outer]} { die $cell damage "no VPWR/VGND rail labels in $src" }
    set t [string map [list "rlabel metal1 $mid 0 VPWR" "rlabel metal1 $outer 0 @@P@@" "rlabel metal1 $outer 0 VGND" "rlabel metal1 $mid 0 VGND"] $t]
    set t [string map [list @@P@@ VPWR] $t]
    set out $base/vpwr_outer
    file mkdir $out
    write_file $out/$cell.mag $t
    set ::env(MAG) $out/$cell.mag; set ::env(CELL) $cell
    caught vpwr_outer abut [verdicts [list {*}$MAGIC $ROOT/flow/abut.tcl]]
}

# shared case c-05 (tests/mag_gds.tcl), each damage on a copy of the committed .mag
# through the steps it is for.  The hints saved empty (as Magic 8.3.629 saves a hint
# set by the property command, issue 35): loading, the XOR with the drawing and the
# kit deck in the rows must each fail.
proc hint_damage {kind text steps} {
    global ROOT cell base
    set out $base/$kind
    file mkdir $out
    write_file $out/$cell.mag $text
    return [verdicts [list tclsh $ROOT/tests/mag_gds.tcl $cell $out/$cell.mag $out/check $steps]]
}
set com [cell_dir $cell]/$cell.mag
set t [read_file $com]
set v [hint_damage hints_lost [regsub -all -line {^(string MASKHINTS_\w+) .*$} $t {\1}] {load xor rows}]
foreach step {load xor rows} { caught hints_lost_$step "mag_gds $step" [lsearch -all -inline $v "* mag_gds $step*"] }
# one hint edge moved by one unit of the file (5 nm)
if {![regexp -line -indices {^string MASKHINTS_NSDM \S+ \S+ \S+ (\S+)} $t - y2]} { die $cell damage "no MASKHINTS_NSDM values in $com" }
set v [hint_damage hint_nudged [string replace $t {*}$y2 [expr {[string range $t {*}$y2] + 1}]] xor]
caught hint_nudged_xor "mag_gds xor" [lsearch -all -inline $v "* mag_gds xor*"]
# the same region written as two abutting rectangles: Magic saves it as one, so the
# file is not what a user's save writes
if {![regexp -line -indices {^string MASKHINTS_PSDM (-?\d+) (-?\d+) (-?\d+) (-?\d+)$} $t - x1 y1 x2 y2]} { die $cell damage "no single MASKHINTS_PSDM rectangle in $com" }
lassign [lmap i [list $x1 $y1 $x2 $y2] {string range $t {*}$i}] a b c d
set m [expr {($a + $c) / 2}]
set v [hint_damage hint_split [string replace $t [lindex $x1 0] [lindex $y2 1] "$a $b $m $d $m $b $c $d"] load]
caught hint_split_load "mag_gds load" [lsearch -all -inline $v "* mag_gds load*"]
# one value more in that hint: not a whole number of rectangles
set v [hint_damage hint_value_added [string replace $t [lindex $y2 1] [lindex $y2 1] "[string index $t [lindex $y2 1]] $d"] load]
caught hint_value_added_load "mag_gds load" [lsearch -all -inline $v "* mag_gds load*"]
# the first two properties in the other order: the same cell, but not the file Magic saves
if {![regexp -indices {<< properties >>\n([^\n]*)\n([^\n]*)\n} $t - p1 p2]} { die $cell damage "no two properties in $com" }
set v [hint_damage properties_reordered [string replace $t [lindex $p1 0] [lindex $p2 1] "[string range $t {*}$p2]\n[string range $t {*}$p1]"] load]
caught properties_reordered_load "mag_gds load (saved again)" [lsearch -all -inline $v "* mag_gds load*saved again*"]

foreach kind {drc_spacing contact_removed gate_cut inputs_swapped hold_path_removed} {
    if {![info exists bench(damage,$kind)]} { continue }
    set spec $bench(damage,$kind)
    switch $kind {
        drc_spacing {
            set out [damaged $kind [list [concat paint $spec]]]
            set ::env(MAG) $out/$cell.mag; set ::env(CELL) $cell; set ::env(REPORT) $out/drc_magic.txt
            catch {exec {*}$MAGIC $ROOT/flow/drc_magic.tcl 2>@1}
            unset ::env(REPORT)
            caught $kind drc_magic [verdicts [list tclsh $ROOT/tests/check_drc.tcl $cell magic $out/drc_magic.txt]]
            catch {exec tclsh $ROOT/flow/drc_klayout.tcl $cell $out/$cell.gds $out/drc_klayout.txt 2>@1}
            caught $kind drc_klayout [verdicts [list tclsh $ROOT/tests/check_drc.tcl $cell klayout $out/drc_klayout.txt]]
        }
        contact_removed - gate_cut - hold_path_removed {
            # spec: {layer box} erased, optionally followed by a layer painted back
            lassign $spec layer x1 y1 x2 y2
            set edits [list [list erase $layer $x1 $y1 $x2 $y2]]
            foreach fill [lrange $spec 5 end] { lappend edits [list paint $fill $x1 $y1 $x2 $y2] }
            set out [damaged $kind $edits]
            caught $kind lvs [lvs_of $out]
            if {$kind eq "hold_path_removed"} {
                # a device that keeps a value static taken out: the margins at tt must see the value lost
                set ::env(OUT) $out
                caught $kind margins [verdicts [list tclsh $ROOT/flow/margins.tcl $cell tt_025C_1v80]]
                unset ::env(OUT)
            }
        }
        inputs_swapped {
            # relabel: the two pins' labels exchanged in the copy's .mag text
            lassign $spec p1 p2
            set out $base/$kind
            file mkdir $out
            set t [read_file $src]
            set t [regsub -all -line "^(flabel|rlabel)(.*) $p1\$" $t "\\1\\2 @@SWAP@@"]
            set t [regsub -all -line "^(flabel|rlabel)(.*) $p2\$" $t "\\1\\2 $p1"]
            set t [string map [list "@@SWAP@@" $p2] $t]
            write_file $out/$cell.mag $t
            caught $kind lvs [lvs_of $out]
            if {$bench(kind) eq "flop"} {
                # the swapped copy's extraction through the bench: the function must fail too
                set ::env(SIM_CORNERS) tt_025C_1v80
                caught $kind sim [verdicts [list tclsh $ROOT/flow/simulate.tcl $cell $out/$cell.pex.spice damage_$kind]]
                unset ::env(SIM_CORNERS)
            }
        }
    }
}
