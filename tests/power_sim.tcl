# report_power against ngspice, one cell per row of tests/cases/power_sim.txt: the
# cell alone, outputs unloaded, tt (25 C, 1.80 V), inputs with 0.1 ns edges.
#  - ngspice, on the extraction with R and C: CLK pulse(0 VDD 1n 0.1n 0.1n 4.9n 10n)
#    for 12 cycles; toggling input number k (0, 1, ..) rises 6 + 0.3k ns into cycle 4
#    and falls as far into cycle 9 (CLK low: two transitions in the 10 cycles measured,
#    activity 0.2, high half of them); held inputs at their level; VPWR's charge over
#    cycles 2..11 x VDD / 10 / 10 ns;
#  - OpenSTA: the same cell, clock period 10 ns (a virtual clock for a cell
#    without one), activity 0.2 on the toggling inputs, held inputs by
#    set_case_analysis and activity 0 at their level; report_power's total.
# Pass: within 25 % of ngspice (the margin of shared case c-02).  The bound is fed
# ratios just inside and just past it on each side.
# tclsh tests/power_sim.tcl <libfile> <rows-file>
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
lassign $argv libfile rowsfile
set libfile [file normalize $libfile]
set TOL 0.25
set corner tt_025C_1v80
lassign $CORNER($corner) lib temp vdd
set work [private_dir $ROOT/build power_sim]
spiceinit $work

proc agree {ratio} { return [expr {abs($ratio - 1.0) <= $::TOL}] }

foreach line [split [read_file $rowsfile] \n] {
    set line [string trim [regsub {#.*$} $line ""]]
    if {$line eq ""} continue
    lassign $line cell clk tog held
    set pex $ROOT/build/$cell/$cell.pex.spice
    if {![file exists $pex]} { puts "FAIL power_sim $cell: no extracted netlist"; continue }
    regsub -all {\n\+} [read_file $pex] " " p
    regexp -line "^\\.subckt $cell (.*)\$" $p -> ports
    set ins [concat [expr {$clk eq "-" ? {} : $clk}] $tog]
    foreach h $held { lappend ins [lindex [split $h =] 0] }
    set outs {}
    foreach q $ports { if {$q ni $ins && $q ni {VPWR VPB VGND VNB}} { lappend outs $q } }
    # --- ngspice
    set d "* $cell power\n.include [model_file $lib]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append d "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    if {$clk ne "-"} { append d "VCLK [string tolower $clk] 0 pulse(0 $vdd 1n 0.1n 0.1n 4.9n 10n)\n" }
    set k 0
    foreach t $tog {
        set t1 [expr {1 + 10*4 + 6 + 0.3*$k}]; set t2 [expr {$t1 + 50}]
        append d "V$t [string tolower $t] 0 pwl(0 0 ${t1}n 0 [expr {$t1 + 0.1}]n $vdd ${t2}n $vdd [expr {$t2 + 0.1}]n 0)\n"
        incr k
    }
    foreach h $held { lassign [split $h =] n v; append d "V$n [string tolower $n] 0 [expr {$v*$vdd}]\n" }
    append d "XDUT [string tolower $ports] $cell\n"
    append d ".control\ntran 10p 121n 0 $TMAX\n[ctl_meas q integ i(vpwr) from=21n to=121n]quit\n.endc\n.end\n"
    write_file $work/$cell.cir $d
    set here [pwd]; cd $work
    catch {exec ngspice -b $cell.cir 2>@1} log
    cd $here
    if {![regexp -line {^RES q (\S+)} $log -> q] || $q == -1} { puts "FAIL power_sim $cell: no supply charge from ngspice"; continue }
    set sim [expr {-$q * $vdd / 10 / 10e-9 * 1e6}]
    # --- OpenSTA
    set pins {}
    foreach q $ports { if {$q ni {VPWR VPB VGND VNB}} { lappend pins ".${q}([string tolower $q])" } }
    set v "module t ([join [lmap q $ins {string tolower $q}] {, }], [join [lmap q $outs {string tolower $q}] {, }]);\n"
    append v "  input [join [lmap q $ins {string tolower $q}] {, }];\n  output [join [lmap q $outs {string tolower $q}] {, }];\n"
    append v "  $cell u0 ([join $pins {, }]);\nendmodule\n"
    write_file $work/$cell.v $v
    set s "read_liberty $libfile\nread_verilog $work/$cell.v\nlink_design t\n"
    if {$clk eq "-"} {
        append s "create_clock -name vclk -period 10\n"
    } else {
        append s "create_clock -name clk -period 10 -waveform {0 4.9} \[get_ports [string tolower $clk]\]\nset_clock_transition 0.1 \[all_clocks\]\n"
    }
    foreach t $tog {
        append s "set_input_delay 1 -clock [expr {$clk eq "-" ? "vclk" : "clk"}] \[get_ports [string tolower $t]\]\n"
        append s "set_input_transition 0.1 \[get_ports [string tolower $t]\]\nset_power_activity -input_port [string tolower $t] -activity 0.2 -duty 0.5\n"
    }
    # (case analysis alone leaves a port the default input activity in report_power)
    foreach h $held {
        lassign [split $h =] n lv
        append s "set_case_analysis $lv \[get_ports [string tolower $n]\]\nset_power_activity -input_port [string tolower $n] -activity 0 -duty $lv\n"
    }
    append s "report_power\nexit\n"
    catch {exec sta -no_splash << $s 2>@1} slog
    if {![regexp -line {^Total\s+\S+\s+\S+\s+\S+\s+(\S+)} $slog -> w]} { puts "FAIL power_sim $cell: no total from report_power: [string range $slog 0 200]"; continue }
    set sta [expr {$w * 1e6}]
    set r [expr {$sta / $sim}]
    puts "[expr {[agree $r] ? "PASS" : "FAIL"}] power_sim $cell: report_power [format %.4g $sta] uW, ngspice [format %.4g $sim] uW (ratio [format %.3f $r], allowed 1 +- $TOL)"
}
foreach {r want} [list [expr {1 + 0.99*$TOL}] 1 [expr {1 + 1.01*$TOL}] 0 [expr {1 - 0.99*$TOL}] 1 [expr {1 - 1.01*$TOL}] 0] {
    set ok [expr {[agree $r] == $want}]
    puts "[expr {$ok ? "PASS" : "FAIL"}] power_sim bound: ratio [format %.4f $r] [expr {$want ? "accepted" : "refused"}][expr {$ok ? "" : " (it was not)"}]"
}
file delete -force $work
