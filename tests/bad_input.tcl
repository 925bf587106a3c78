# Bad input gives a one-line error naming the cell and the step, a non-zero
# exit, and leaves the committed files untouched.
source [file join [file dirname [info script]] .. flow env.tcl]
set MAGIC [list magic -dnull -noconsole -rcfile $MAGICRC]
set work $ROOT/build/bad_input
file delete -force $work
file mkdir $work
set cell [lindex [lsort [glob -tails -directory $ROOT/cells *]] 0]
proc snapshot {} {
    set s {}
    foreach f [lsort [glob -nocomplain $::ROOT/cells/*/* $::ROOT/lib/* $::ROOT/tech/*]] { lappend s $f [file mtime $f] [file size $f] }
    return $s
}
set before [snapshot]
# each case: label, command, pattern the single error line must match
set cases [list \
    "misspelled CELL" [list make -C $ROOT --no-print-directory CELL=${cell}x] "meterflop: ${cell}x: make: no such cell*" \
    "missing CELL" [list tclsh $ROOT/flow/lvs.tcl] "meterflop: (none): lvs: no CELL given" \
]
# schematic with a missing symbol
set sch [read_file [cell_dir $cell]/$cell.sch]
regsub {sky130_fd_pr/nfet_01v8_lvt.sym} $sch {sky130_fd_pr/nfet_01v8_missing.sym} sch
write_file $work/$cell.sch $sch
lappend cases "schematic with a missing symbol" [list tclsh $ROOT/flow/netlist.tcl $cell $work/$cell.sch $work/$cell.sch.spice] \
    "meterflop: $cell: netlist: schematic has a missing symbol*"
# Magic script error in a generator
write_file $work/broken_layout.tcl "mf::begin $cell 4\nmf::chain n 1 0.42 {A {B eval} C}\nmf::no_such_procedure\n"
lappend cases "Magic script error" [list env CELL=$cell OUT=$work/gen GENERATOR=$work/broken_layout.tcl {*}$MAGIC $ROOT/flow/gen_layout.tcl] \
    "meterflop: $cell: layout: *no_such_procedure*"
# an implant hint off the .mag's 5 nm grid: the saved .mag could not hold it
set gen [read_file [cell_dir $cell]/${cell}_layout.tcl]
if {![regsub -line {^mf::finish } $gen "mf::mask_hint HVI {{0 0 0.4612 0.5}}\nmf::finish " gen]} { die $cell bad_input "no mf::finish in the generator" }
write_file $work/offgrid_layout.tcl $gen
lappend cases "implant hint off the grid" [list env CELL=$cell OUT=$work/offgrid GENERATOR=$work/offgrid_layout.tcl {*}$MAGIC $ROOT/flow/gen_layout.tcl] \
    "meterflop: $cell: layout: save_hints: MASKHINTS_HVI 0.4612 um is off the 0.005 um grid*"
foreach {label cmd pat} $cases {
    set rc [catch {exec {*}$cmd 2>@1} log]
    set errs [regexp -all -inline -line {meterflop: .*$} $log]
    set code [expr {$rc ? [lindex $::errorCode end] : 0}]
    if {$rc && [llength $errs] == 1 && [string match $pat [lindex $errs 0]]} {
        puts "PASS bad_input $label: exit $code, one line: [lindex $errs 0]"
    } else {
        puts "FAIL bad_input $label: exit $code, error lines [llength $errs]: [string range $log end-200 end]"
    }
}
if {[snapshot] eq $before} {
    puts "PASS bad_input: committed cells/, lib/ and tech/ files untouched by the bad runs"
} else {
    puts "FAIL bad_input: a bad run changed committed files"
}
