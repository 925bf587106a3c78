# xschem netlist of a cell's schematic for LVS: build/<cell>/<cell>.sch.spice.
# xschem exits 0 when a symbol is missing, so the netlist is searched for
# "IS MISSING" and the step fails with one line naming the cell.
# tclsh flow/netlist.tcl <cell> ?sch? ?out?
source [file join [file dirname [info script]] env.tcl]
lassign $argv cell sch outfile
need_cell $cell netlist
if {$sch eq ""} { set sch [cell_dir $cell]/$cell.sch }
if {$outfile eq ""} { set outfile [build_dir $cell]/$cell.sch.spice }
if {![file exists $sch]} { die $cell netlist "no schematic $sch" }
set dir [file dirname $outfile]
set tmp [file tail $outfile].tmp
file delete $dir/$tmp
# xschem runs started together (make -j) crash now and then while the first of them creates
# ~/.xschem, or cut a netlist short, unless that folder exists and undo stays in memory
if {[info exists ::env(HOME)]} { file mkdir $::env(HOME)/.xschem }
catch {exec xschem -n -s -q -x -r --rcfile $PDK/libs.tech/xschem/xschemrc \
    --tcl "set lvs_netlist 1; set bespice_listen_port {}; set undo_type memory" -o $dir -N $tmp $sch 2>@1} msg
if {![file exists $dir/$tmp]} { die $cell netlist "xschem wrote no netlist: [string range $msg end-200 end]" }
set txt [read_file $dir/$tmp]
file delete $dir/$tmp
if {[regexp {([^\n]*IS MISSING[^\n]*)} $txt -> line]} { die $cell netlist "schematic has a missing symbol: [string trim $line]" }
if {![regexp -indices -line "^\\.subckt $cell " $txt at]} { die $cell netlist "netlist has no .subckt $cell" }
if {![regexp -line {^\.ends\s*$} [string range $txt [lindex $at 0] end]]} { die $cell netlist "netlist cut short: no .ends after .subckt $cell" }
update_file $outfile $txt
