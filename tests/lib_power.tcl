# Liberty power against the checkers' cases of issue 31 (tests/fixtures/c-02, c-04):
#  - c-02: OpenSTA report_power of one me_edff_1 (the fixture's netlist and script,
#    its read_liberty pointed at the library under test): internal power within
#    9.4 .. 15.6 uW (25 % around the 12.46 uW ngspice gave);
#  - c-04: leakage_power of me_edff_1 when "!CLK&!D&!Q" within 0.38 .. 0.65 nW.
# Each bound is fed a value just inside and just past it; damaged copies of the
# library (every energy x1000, as fJ written for pJ; CLK's internal_power removed;
# that leakage x41, a settling current) must each fail.
# tclsh tests/lib_power.tcl ?libfile?
source [file join [file dirname [info script]] .. flow env.tcl]
lassign $argv libfile
if {$libfile eq ""} { set libfile $ROOT/lib/meterflop__tt_025C_1v80.lib }
set libfile [file normalize $libfile]
set FIX $ROOT/tests/fixtures
set BOUNDS {c-02 {9.4 15.6 uW} c-04 {0.38 0.65 nW}}
set work [private_dir $ROOT/build lib_power]

proc within {case v} {
    lassign [dict get $::BOUNDS $case] lo hi
    return [expr {$v ne "" && $v >= $lo && $v <= $hi}]
}
# c-02: internal power (uW) report_power gives for the fixture with library lib
proc c02_power {lib} {
    global FIX work
    set script [read_file $FIX/c-02/power.tcl]
    if {![regsub -line {^read_liberty .*$} $script "read_liberty $lib" script]} { error "no read_liberty line in power.tcl" }
    # the fixture's netlist is read from its folder
    set here [pwd]; cd $FIX/c-02
    catch {exec sta -no_splash << $script 2>@1} log
    cd $here
    if {![regexp -line {^Total\s+(\S+)\s} $log -> w]} { error "no Total line from report_power: [string range $log 0 300]" }
    return [expr {$w * 1e6}]
}
# c-04: the leakage value of me_edff_1 when "!CLK&!D&!Q" (nW)
proc c04_leak {lib} {
    set txt [read_file $lib]
    if {![regexp {\n  cell \(me_edff_1\) \{\n(.*?)\n  \}\n} $txt -> body]} { return "" }
    if {![regexp {leakage_power \(\) \{\s*when : "!CLK&!D&!Q";\s*value : ([-\d.eE]+);} $body -> v]} { return "" }
    return $v
}
proc verdict {label case v} {
    lassign [dict get $::BOUNDS $case] lo hi u
    if {[within $case $v]} {
        puts "PASS lib_power $label: $case [format %.4g $v] $u within $lo .. $hi $u"
    } else {
        puts "FAIL lib_power $label: $case [expr {$v eq "" ? "no value" : [format %.4g $v]}] $u outside $lo .. $hi $u"
    }
}

# the library under test
verdict [file tail $libfile] c-02 [c02_power $libfile]
verdict [file tail $libfile] c-04 [c04_leak $libfile]

# the bounds, just inside and just past on each side (0.1 %)
foreach case {c-02 c-04} {
    lassign [dict get $BOUNDS $case] lo hi
    foreach {v want} [list [expr {$lo*1.001}] 1 [expr {$lo*0.999}] 0 [expr {$hi*0.999}] 1 [expr {$hi*1.001}] 0] {
        set ok [expr {[within $case $v] == $want}]
        puts "[expr {$ok ? "PASS" : "FAIL"}] lib_power bound: $case [format %.5g $v] [expr {$want ? "accepted" : "refused"}][expr {$ok ? "" : " (it was not)"}]"
    }
}

# damaged libraries: each must fail its case
set txt [read_file $libfile]
proc scale_tables {txt k} {
    set o ""
    set rest $txt
    while {[regexp -indices {(?:rise|fall)_power \([^)]*\) \{\s*values \(([^;]*)\);} $rest m v]} {
        lassign $v a b
        append o [string range $rest 0 [expr {$a - 1}]]
        set vals [string range $rest $a $b]
        append o [regsub -all {(-?\d+\.\d+)} $vals "\[expr {\\1 * $k}\]"]
        set rest [string range $rest [expr {$b + 1}] end]
    }
    return [subst -nobackslashes -novariables "$o$rest"]
}
# the text of me_edff_1's cell group: {start end} in txt
proc edff_span {txt} {
    set a [string first "\n  cell (me_edff_1) \{\n" $txt]
    return [list $a [string first "\n  \}\n" $txt $a]]
}
set cases [list energy_x1000 c-02 [scale_tables $txt 1000]]
lassign [edff_span $txt] a b
set body [string range $txt $a $b]
set p [string first "    pin (CLK) \{\n" $body]
set p2 [string first "\n    \}\n" $body $p]
set clk [string range $body $p $p2]
if {$p < 0 || ![regsub {      internal_power \(\) \{\n.*\n      \}\n} $clk "" clk2]} {
    puts "FAIL lib_power: no CLK internal_power in me_edff_1 to remove"
} else {
    lappend cases no_clk_energy c-02 [string replace $txt [expr {$a + $p}] [expr {$a + $p2}] $clk2]
}
if {[regexp -indices {when : "!CLK&!D&!Q";\s*value : ([-\d.]+);} $body -> vi]} {
    lassign $vi va vb
    set v0 [string range $body $va $vb]
    lappend cases leakage_x41 c-04 [string replace $txt [expr {$a + $va}] [expr {$a + $vb}] [format %.5f [expr {41*$v0}]]]
} else {
    puts "FAIL lib_power: no leakage when \"!CLK&!D&!Q\" in me_edff_1 to damage"
}
foreach {name case dtxt} $cases {
    set f $work/$name.lib
    write_file $f $dtxt
    set v [expr {$case eq "c-02" ? [c02_power $f] : [c04_leak $f]}]
    lassign [dict get $BOUNDS $case] lo hi u
    if {[within $case $v]} {
        puts "FAIL lib_power damage $name: $case [format %.4g $v] $u still within $lo .. $hi $u"
    } else {
        puts "PASS lib_power damage $name: $case [expr {$v eq "" ? "no value" : [format %.4g $v]}] $u outside $lo .. $hi $u"
    }
}
file delete -force $work
