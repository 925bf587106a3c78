# Late data at an error flop: each row is one transient of the cell's extracted
# netlist (R and C): VPWR = VPB = VDD, 4 fF on Q and ERR, CLK pulse(0 VDD 1n 0.1n
# 0.1n 1.9n 4n) (50 % rising at 1.05 and 5.05 ns, falling at 3.05 and 7.05 ns),
# D held at D_before until it moves to D_after (0.1 ns linear ramp, 50 % at t ns
# after the rising edge at 5.05 ns); Q and ERR read at 8.95 ns, the end of the
# following low phase, against the row's expected levels (1: above 0.8 VDD,
# 0: below 0.2 VDD).
# tclsh tests/late_data.tcl <rows-file>...
#   row: cell corner D_before D_after t_ns expect_Q expect_ERR   (# comments)
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
set rows {}
foreach f $argv {
    foreach line [split [read_file $f] \n] {
        set line [string trim [regsub {#.*$} $line ""]]
        if {$line eq ""} continue
        if {[llength $line] != 7} { puts "FAIL late_data: [file tail $f]: not a row of 7 fields: $line"; continue }
        lappend rows [concat [file tail [file dirname $f]]/[file tail $f] $line]
    }
}
if {$rows eq ""} { puts "FAIL late_data: no rows in $argv"; exit 1 }
set work [private_dir $ROOT/build late_data]
spiceinit $work
set clk_rise 5.05
foreach row $rows {
    lassign $row src cell corner d0 d1 t eq ee
    set pex $ROOT/build/$cell/$cell.pex.spice
    if {![file exists $pex]} { puts "FAIL late_data $cell: no extracted netlist $pex"; continue }
    lassign $CORNER($corner) lib temp vdd
    set t50 [expr {$clk_rise + $t}]
    set a [expr {$d0*$vdd}]; set b [expr {$d1*$vdd}]
    set deck "* $cell $corner D $d0->$d1 at +$t ns\n.include [model_file $lib]\n.include $pex\n.temp $temp\n.option gmin=1e-15\n"
    append deck "VPWR vpwr 0 $vdd\nVPB vpb 0 $vdd\nVGND vgnd 0 0\nVNB vnb 0 0\n"
    append deck "VCK clk 0 pulse(0 $vdd 1n 0.1n 0.1n 1.9n 4n)\n"
    append deck "VD d 0 pwl(0 $a [expr {$t50 - 0.05}]n $a [expr {$t50 + 0.05}]n $b 20n $b)\n"
    append deck "XDUT clk d q err vpwr vpb vgnd vnb $cell\nCQ q 0 4f\nCERR err 0 4f\n"
    append deck ".control\ntran 2p 9n 0 $TMAX\n"
    append deck [ctl_meas q_end find v(q) at=8.95n][ctl_meas err_end find v(err) at=8.95n]
    append deck "quit\n.endc\n.end\n"
    write_file $work/deck.cir $deck
    cd $work
    catch {exec ngspice -b deck.cir 2>@1} log
    set v [dict create]
    foreach {- k x} [regexp -all -inline -line {^RES (\S+) (\S+)$} $log] { dict set v $k $x }
    set lvl {}
    foreach k {q_end err_end} {
        if {![dict exists $v $k] || [dict get $v $k] == -1} { lappend lvl ?; continue }
        set x [dict get $v $k]
        lappend lvl [expr {$x > 0.8*$vdd ? 1 : ($x < 0.2*$vdd ? 0 : "x")}]
    }
    set what [format "%s %s D %d->%d at %+.2f ns after the rising edge: Q %s ERR %s at 8.95 ns (%s)" $cell $corner $d0 $d1 $t {*}[lmap k {q_end err_end} {expr {[dict exists $v $k] ? [format %.3fV [dict get $v $k]] : "none"}}] $src]
    if {$lvl eq [list $eq $ee]} {
        puts "PASS late_data $what"
    } else {
        puts "FAIL late_data $what, want Q $eq ERR $ee"
    }
}
cd $ROOT
if {![info exists ::env(KEEP)]} { file delete -force $work }
