# tclsh block/lvs.tcl <ext.spice> <powered verilog> <out folder>
# netgen: Magic's extraction of the merged GDS against the flat powered netlist
# written by OpenROAD, with the kit's spice and lib/meterflop.spice as the cells'
# transistor netlists.  netgen exits 0 on failure: the report is parsed.
# PASS only if the last "Final result" says the circuits match uniquely, no
# property errors, no "do not match", and the top's pins match.
lassign $argv ext ver out
set root [file normalize [file join [file dirname [info script]] ..]]
set PDK [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/sky130A
set kit $PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set setup $PDK/libs.tech/netgen/sky130A_setup.tcl
set rpt $out/lvs.rpt
set script $out/lvs_netgen.tcl
set h [open $script w]
puts $h "set l \[readnet spice [list $ext]\]"
puts $h "set s \[readnet spice [list $kit]\]"
puts $h "readnet spice [list $root/lib/meterflop.spice] \$s"
puts $h "readnet verilog [list $ver] \$s"
puts $h "lvs \"\$l acc8\" \"\$s acc8\" [list $setup] [list $rpt] -json"
close $h
file delete -force $rpt
catch {exec netgen -batch source $script > $out/lvs.log 2>@1}
if {![file exists $rpt]} { puts "FAIL acc8 lvs: netgen wrote no report"; exit 0 }
set txt [read [set f [open $rpt]]]; close $f
set finals [regexp -all -inline {Final result:[^\n]*\n?[^\n]*} $txt]
set last [lindex $finals end]
set bad {}
if {![string match "*Circuits match uniquely.*" $last]} { lappend bad "final result: [string trim $last]" }
if {[regexp {Property errors were found} $txt]} { lappend bad "property errors" }
if {[regexp {do not match} $txt]} { lappend bad "do not match" }
if {[regexp {Netlists do not match} $txt]} { lappend bad "netlists differ" }
if {[regexp {Top level cell failed pin matching} $txt]} { lappend bad "top pins" }
# instances of the top (cells matched one class at a time below it): LVS on
# nothing proves nothing; the expected count is passed by the caller
set ndev 0
set all [regexp -all -inline {Number of devices: (\d+)} $txt]
if {[llength $all]} { set ndev [lindex $all end] }
set want [expr {[info exists ::env(LVS_INSTANCES)] ? $::env(LVS_INSTANCES) : 1}]
if {$ndev < $want} { lappend bad "top compared $ndev instances, expected $want" }
if {[llength $bad]} {
    puts "FAIL acc8 lvs: [join $bad {; }] (see $rpt)"
} else {
    puts "PASS acc8 lvs: extraction of the merged GDS matches the routed powered netlist uniquely ($ndev cell instances, each cell class matched at transistor level)"
}
