# Library views: committed lib/ files equal the regenerated ones in build/lib
# (byte for byte), OpenSTA reads each Liberty, and every cell has the same pins
# in LEF, Liberty, Verilog and spice.
# tclsh tests/check_views.tcl ?libdir? ?regendir?
source [file join [file dirname [info script]] .. flow env.tcl]
source $ROOT/flow/corners.tcl
lassign $argv libdir regen
if {$libdir eq ""} { set libdir $ROOT/lib }
if {$regen eq ""} { set regen $ROOT/build/lib }
set files [list meterflop.lef meterflop.v meterflop.spice]
foreach c $CI_CORNERS_LIB { lappend files meterflop__$c.lib }
# A Liberty file's numbers come from ngspice, whose last digits differ between
# hosts (libm and CPU differ: 0.60226 here, 0.60227 on the CI host). Its text must
# be identical and each number within 1e-4 relative (floor: 2 units of the written
# last decimal); every other view is compared byte for byte.
proc lib_numbers_differ {a b} {
    set re {-?\d+\.\d+(?:[eE][-+]?\d+)?}
    if {[regsub -all -- $re $a # ta] != [regsub -all -- $re $b # tb] || $ta ne $tb} { return [list text] }
    set worst 0.0; set where ""
    foreach x [regexp -all -inline -- $re $a] y [regexp -all -inline -- $re $b] {
        set ulp [expr {2.0 * 10.0 ** -[string length [lindex [split [lindex [split $x eE] 0] .] 1]]}]
        set d [expr {abs($x - $y)}]
        set tol [expr {max($ulp, 1e-4 * max(abs($x), abs($y)))}]
        if {$d > $tol} { return [list number $x $y] }
        if {$d > 0 && $d / $tol > $worst} { set worst [expr {$d / $tol}]; set where "$x vs $y" }
    }
    return [list same $worst $where]
}
foreach f $files {
    if {![file exists $libdir/$f]} { puts "FAIL views $f: not committed in lib/"; continue }
    if {![file exists $regen/$f]} { puts "FAIL views $f: not regenerated in $regen"; continue }
    set ta [read_file $libdir/$f]; set tb [read_file $regen/$f]
    if {$ta eq $tb} {
        puts "PASS views $f: committed file equals the regenerated one byte for byte"
        continue
    }
    set a [split $ta \n]; set b [split $tb \n]
    if {[string match *.lib $f] && [llength $a] == [llength $b]} {
        set worst 0.0; set where ""; set bad ""
        set n 0
        foreach la $a lb $b {
            incr n
            if {$la eq $lb} continue
            set r [lib_numbers_differ $la $lb]
            if {[lindex $r 0] ne "same"} { set bad "line $n: '[string trim [string range $la 0 80]]' vs '[string trim [string range $lb 0 80]]'"; break }
            if {[lindex $r 1] > $worst} { lassign $r - worst where; set where "line $n: $where" }
        }
        if {$bad eq ""} {
            puts "PASS views $f: committed file equals the regenerated one (text byte for byte, numbers within 1e-4 relative; largest difference [format %.1f [expr {100*$worst}]] % of the tolerance, at $where)"
        } else {
            puts "FAIL views $f: committed differs from regenerated at $bad"
        }
        continue
    }
    for {set i 0} {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} {incr i} {}
    puts "FAIL views $f: committed differs from regenerated at line [expr {$i+1}]: '[string range [lindex $a $i] 0 80]' vs '[string range [lindex $b $i] 0 80]'"
}
# pins per cell from each view
proc pins_lef {f} {
    set o {}; set m ""
    foreach line [split [read_file $f] \n] {
        if {[regexp {^MACRO (\S+)} $line -> m]} { dict set o $m {}; continue }
        if {$m ne "" && [regexp {^\s*PIN (\S+)$} $line -> p]} { dict lappend o $m $p }
        if {$m ne "" && $line eq "END $m"} { dict set o $m [lsort [dict get $o $m]]; set m "" }
    }
    return $o
}
proc pins_lib {f} {
    # line by line: a regular expression over whole cells is very slow in Tcl
    set o {}; set c ""
    foreach line [split [read_file $f] \n] {
        if {[regexp {^  cell \((\S+)\) \{} $line -> c]} { dict set o $c {}; continue }
        if {$c ne "" && [regexp {^    (?:pg_)?pin \((\S+)\)} $line -> p]} { dict lappend o $c $p }
    }
    dict for {k v} $o { dict set o $k [lsort $v] }
    return $o
}
proc pins_v {f} {
    # line by line: from "module <name> (" to the ");" that closes the port list
    set o {}; set m ""
    foreach line [split [read_file $f] \n] {
        if {$m eq "" && [regexp {^module (\S+)\s*\(} $line -> m]} { dict set o $m {}; continue }
        if {$m eq ""} continue
        if {[regexp {^\s*\);} $line]} { dict set o $m [lsort [dict get $o $m]]; set m ""; continue }
        if {[regexp {^\s*(?:,\s*)?(?:input|output|inout)(?:\s+reg|\s+wire)?\s+(\w+)} $line -> p]} { dict lappend o $m $p }
        foreach {- p} [regexp -all -inline {,\s*inout\s+(\w+)} $line] { if {[lsearch [dict get $o $m] $p] < 0} { dict lappend o $m $p } }
    }
    return $o
}
proc pins_spice {f} {
    set o {}
    foreach {- c ports} [regexp -all -inline -line {^\.subckt (\S+) (.*)$} [read_file $f]] { dict set o $c [lsort $ports] }
    return $o
}
set views [dict create lef [pins_lef $libdir/meterflop.lef] verilog [pins_v $libdir/meterflop.v] spice [pins_spice $libdir/meterflop.spice]]
foreach c $CI_CORNERS_LIB { dict set views lib_$c [pins_lib $libdir/meterflop__$c.lib] }
foreach cell [lib_cells] {
    set ref [dict get $views spice]
    if {![dict exists $ref $cell]} { puts "FAIL $cell pins: not in lib/meterflop.spice"; continue }
    set want [dict get $ref $cell]
    set bad {}
    dict for {v d} $views {
        if {![dict exists $d $cell]} { lappend bad "$v: cell missing"; continue }
        if {[dict get $d $cell] ne $want} { lappend bad "$v: [dict get $d $cell]" }
    }
    if {$bad eq ""} {
        puts "PASS $cell pins: LEF, Liberty ([join $CI_CORNERS_LIB {, }]), Verilog and spice list the same pins ($want)"
    } else {
        puts "FAIL $cell pins: spice has ($want) but [join $bad {; }]"
    }
}
# OpenSTA runs a script given on its standard input: no script file, so a parallel
# run of this check on other views (make -j, the damage suite) cannot swap it
proc sta_log {script} {
    catch {exec sta -no_splash << "$script\nexit\n" 2>@1} log
    return $log
}
# OpenSTA reads each Liberty
foreach c $CI_CORNERS_LIB {
    set f $libdir/meterflop__$c.lib
    set log [sta_log "read_liberty $f\nforeach c \[get_lib_cells meterflop__$c/*\] { puts \"CELL \[get_name \$c\]\" }"]
    set n [regexp -all -line {^CELL } $log]
    if {[regexp -nocase {error} $log] || $n != [llength [lib_cells]]} {
        puts "FAIL views sta $c: OpenSTA read [llength [lib_cells]] cells? found $n: [string range $log 0 300]"
    } else {
        puts "PASS views sta $c: OpenSTA reads meterflop__$c.lib ($n cells, no error)"
    }
}
# cells modelled as a Liberty latch with preset/clear arcs (bench kind seqlatch): OpenSTA must build
# every preset/clear arc the file names (an arc it cannot interpret is dropped without an error)
foreach c $CI_CORNERS_LIB {
    set f $libdir/meterflop__$c.lib
    set txt [read_file $f]
    foreach cell [lib_cells] {
        if {![regexp [format {\n  cell \(%s\) \{\n(.*?)\n  \}\n} $cell] $txt -> body]} continue
        if {![regexp {\n    latch \(} $body] || ![regexp {timing_type : preset;} $body]} continue
        # every timing group of Q must come out as a preset/clear arc
        set want {}
        regexp {\n    pin \(Q\) \{(.*?)\n    \}} $body -> qbody
        foreach {- rel} [regexp -all -inline {timing \(\) \{\s*related_pin : "(\w+)";} $qbody] { lappend want $rel }
        set want [lsort -unique $want]
        set log [sta_log "read_liberty $f\nreport_lib_cell meterflop__$c/$cell"]
        set got {}
        foreach {- rel} [regexp -all -inline -line {^ (\w+) -> Q\n  Reg Set/Clr} $log] { lappend got $rel }
        set got [lsort -unique $got]
        if {$want ne "" && $got eq $want} {
            puts "PASS $cell sta $c: OpenSTA builds the latch's preset/clear arcs ([join $want {, }] -> Q)"
        } else {
            puts "FAIL $cell sta $c: preset/clear arcs in the Liberty: ([join $want {, }]), built by OpenSTA: ([join $got {, }])"
        }
    }
}
# cells with combinational arcs (bench kind delay): OpenSTA must build each one, both edges
# for a positive-unate arc (an arc it cannot interpret is dropped without an error)
foreach c $CI_CORNERS_LIB {
    set f $libdir/meterflop__$c.lib
    set txt [read_file $f]
    foreach cell [lib_cells] {
        if {![regexp [format {\n  cell \(%s\) \{\n(.*?)\n  \}\n} $cell] $txt -> body]} continue
        # (a latch's D->Q is built as a latch arc: checked with the flops below)
        if {![regexp {timing_type : combinational;} $body] || [regexp {\n    (ff|latch) \(} $body]} continue
        set want {}
        foreach {- out pbody} [regexp -all -inline {\n    pin \((\w+?)\) \{(.*?)\n    \}} $body] {
            foreach {- rel} [regexp -all -inline {timing \(\) \{\s*related_pin : "(\w+)";\s*timing_type : combinational;\s*timing_sense : positive_unate;} $pbody] { lappend want "$rel -> $out" }
        }
        set log [sta_log "read_liberty $f\nreport_lib_cell meterflop__$c/$cell"]
        set bad {}
        foreach arc $want {
            if {![regexp [format {\n %s\n  combinational\n  \^ -> \^\n  v -> v} $arc] $log]} { lappend bad $arc }
        }
        if {$want ne "" && $bad eq ""} {
            puts "PASS $cell sta $c: OpenSTA builds the combinational arcs ([join $want {, }]; rise->rise, fall->fall)"
        } else {
            puts "FAIL $cell sta $c: combinational positive-unate arcs in the Liberty: ([join $want {, }]), not built by OpenSTA: ([join $bad {, }])"
        }
    }
}
# flops and latches (bench kind flop: an ff group, or a latch with data_in): OpenSTA must build
# every timing group the file names, with its role for the constraints (an arc it cannot
# interpret is dropped without an error), and the register arc from the clock to Q
foreach c $CI_CORNERS_LIB {
    set f $libdir/meterflop__$c.lib
    set txt [read_file $f]
    foreach cell [lib_cells] {
        if {![regexp [format {\n  cell \(%s\) \{\n(.*?)\n  \}\n} $cell] $txt -> body]} continue
        if {![regexp {\n    ff \(|\n    latch \(IQ,IQN\) \{\n      data_in} $body]} continue
        regexp {(?:clocked_on|enable) : "(\w+)";} $body -> ck
        set want {}
        foreach {- pin pbody} [regexp -all -inline {\n    pin \((\w+?)\) \{(.*?)\n    \}} $body] {
            foreach {- rel tt} [regexp -all -inline {timing \(\) \{\s*related_pin : "(\w+)";\s*timing_type : (\w+);} $pbody] {
                set role [lindex [split $tt _] 0]
                lappend want [list "$rel -> $pin" [expr {$role in {setup hold recovery removal} ? $role : ""}]]
            }
        }
        set log [sta_log "read_liberty $f\nreport_lib_cell meterflop__$c/$cell"]
        set bad {}
        foreach w [lsort -unique $want] {
            lassign $w pair role
            if {![regexp [format {\n %s\n  %s} $pair [expr {$role eq "" ? {\S} : $role}]] $log]} { lappend bad "$pair[expr {$role ne "" ? " ($role)" : ""}]" }
        }
        if {![regexp [format {\n %s -> Q\n  (Reg Clk to Q|Latch En to Q)} $ck] $log]} { lappend bad "$ck -> Q register arc" }
        if {$want ne "" && $bad eq ""} {
            puts "PASS $cell sta $c: OpenSTA builds the [llength [lsort -unique $want]] arcs and checks of the Liberty, $ck -> Q as a register arc"
        } else {
            puts "FAIL $cell sta $c: not built by OpenSTA: [join $bad {, }]"
        }
    }
}
