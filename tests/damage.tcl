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
    # Liberty: the tt table entry next to the arc check's point halved
    set d $ROOT/build/damage/views/liberty_delay_halved
    set ::env(ARC_CHOICE) 1
    lassign [exec tclsh $ROOT/tests/check_arc.tcl $first tt_025C_1v80 $d/meterflop__tt_025C_1v80.lib] out kind i j
    unset ::env(ARC_CHOICE)
    set f $d/meterflop__tt_025C_1v80.lib
    set t [read_file $f]
    set rc [string first "\n  cell ($first) \{" $t]
    set rp [string first "pin ($out) \{" $t $rc]
    set rt [string first "$kind (delay_5x5)" $t $rp]
    set rv [string first "values (" $t $rt]
    set nums [regexp -all -inline -indices {[-\d.]+} [string range $t $rv [string first ");" $t $rv]]]
    lassign [lindex $nums [expr {$i*5 + $j}]] a b
    incr a $rv; incr b $rv
    set old [string range $t $a $b]
    write_file $f [string replace $t $a $b [format %.5f [expr {$old / 2.0}]]]
    caught_views liberty_delay_halved views [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]]
    # the same entry moved by 0.1 % (at least 5e-5): the views check's numeric tolerance must still see it
    write_file $f [string replace $t $a $b [format %.5f [expr {$old + max($old * 0.001, 5e-5)}]]]
    caught_views liberty_delay_nudged views [verdicts [list tclsh $ROOT/tests/check_views.tcl $d]]
    # the four entries around the arc check's point halved: the re-simulation must disagree
    foreach k [list [expr {($i+1)*5+$j+1}] [expr {($i+1)*5+$j}] [expr {$i*5+$j+1}] [expr {$i*5+$j}]] {
        lassign [lindex $nums $k] a b
        incr a $rv; incr b $rv
        set t [string replace $t $a $b [format %.5f [expr {[string range $t $a $b] / 2.0}]]]
    }
    write_file $f $t
    set arc_halved [list tclsh $ROOT/tests/check_arc.tcl $first tt_025C_1v80 $f]
    set arc_halved_alone [verdicts $arc_halved]
    caught_views liberty_table_halved arc $arc_halved_alone
    # every CI-corner Liberty cut off halfway, as an interrupted write leaves it: OpenSTA must not read it
    set d $ROOT/build/damage/views/liberty_truncated
    foreach c $CI_CORNERS_LIB {
        set t [read_file $d/meterflop__$c.lib]
        write_file $d/meterflop__$c.lib [string range $t 0 [expr {[string length $t] / 2}]]
    }
    set views_truncated [list tclsh $ROOT/tests/check_views.tcl $d]
    set views_truncated_alone [verdicts $views_truncated]
    caught_views liberty_truncated views $views_truncated_alone
    # isolation: the views and arc checks on lib/ and on the damaged copies, started together
    # in three rounds, must each give the verdicts they give alone (no run may read a script,
    # deck or table of another)
    set views_lib [list tclsh $ROOT/tests/check_views.tcl]
    set arc_lib [list tclsh $ROOT/tests/check_arc.tcl $first tt_025C_1v80]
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
        puts "PASS views isolation: check_views (lib/, truncated copy) and check_arc ($first tt: lib/, halved table) run side by side in 3 rounds gave each run its verdicts alone ([llength [join $alone]] lines)"
    } else {
        puts "FAIL views isolation: $bad"
    }
    # originality: a kit cell's layers renamed into a fake meterflop cell
    set d $ROOT/build/damage/views/planted_copy
    file mkdir $d
    exec klayout -b -r $ROOT/flow/kit_cell.py -rd kit_gds=$KIT_GDS -rd cell=sky130_fd_sc_hd__xor2_1 -rd out=$d/me_fake_xor2_1.gds -rd rename=me_fake_xor2_1
    caught_views planted_copy originality [verdicts [list klayout -b -r $ROOT/tests/originality.py -rd kit_gds=$KIT_GDS -rd gds=$d/me_fake_xor2_1.gds]]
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
