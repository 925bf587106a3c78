# sta block/sta.tcl : worst slack of the routed acc8 at one corner.
# env: CORNER (tt_025C_1v80 | ss_100C_1v60), NETLIST (routed, unpowered), SPEF (optional)
# Prints "acc8 sta <corner> setup <ns> hold <ns> unconstrained <n> unannotated <n>" (-1: no SPEF) and the worst paths.
set PDK [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]/sky130A
set root [file normalize [file join [file dirname [info script]] ..]]
set k $::env(CORNER)
read_liberty $PDK/libs.ref/sky130_fd_sc_hd/lib/sky130_fd_sc_hd__$k.lib
read_liberty $root/lib/meterflop__$k.lib
read_verilog $::env(NETLIST)
link_design acc8
source $root/block/acc8.sdc
# wire parasitics: every driver of a connected signal net must be annotated
set unann -1
if {[info exists ::env(SPEF)] && $::env(SPEF) ne ""} {
    read_spef $::env(SPEF)
    with_output_to_variable ann { report_parasitic_annotation -report_unannotated }
    set unann 0
    foreach l [split $ann \n] {
        set p [string trim $l]
        if {$p eq "" || [string match Found* $p] || $p in {VPWR VGND}} continue
        # an output left open (Q_N of the duplicate register) has no net to annotate
        set nets [get_nets -quiet -of_objects [get_pins -quiet $p]]
        if {[llength $nets] == 0 || [lindex $nets 0] eq "NULL"} continue
        incr unann
    }
}
# every endpoint constrained: an unclocked or unconstrained point would hide a path
with_output_to_variable chk { check_setup -verbose -unconstrained_endpoints -unclocked -generated_clocks -loops }
set unc [llength [regexp -all -inline {\n\s+\S+} $chk]]
puts "check_setup: [string trim $chk]"
report_checks -path_delay max -format full_clock_expanded -digits 3
report_checks -path_delay min -format full_clock_expanded -digits 3
set ws [sta::worst_slack_cmd max]
set wh [sta::worst_slack_cmd min]
puts [format "acc8 sta %s setup %.3f hold %.3f unconstrained %d unannotated %d" $k [sta::time_sta_ui $ws] [sta::time_sta_ui $wh] $unc $unann]
