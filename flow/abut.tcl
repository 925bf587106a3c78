# Abutment check by extraction: the cell in its array context (the mixed array of
# flow/contexts.tcl for a double-height cell, the DRC array for a single-height one), kept hierarchical, with a VPWR or
# VGND label on every rail line at the top level (on the kit tap of that row).
# Magic extracts it; the top-level netlist must show VPWR and VGND as two nets
# (not shorted) and every instance's VPWR and VGND ports on the nets of their names.
# magic -dnull -noconsole -rcfile $MAGICRC flow/abut.tcl  (env CELL, optional MAG, REPORT)
# Prints PASS/FAIL lines.
source [file join [file dirname [info script]] env.tcl]
source $ROOT/flow/contexts.tcl
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
need_cell $cell abut
set mag [expr {[info exists ::env(MAG)] ? $::env(MAG) : "[build_dir $cell]/$cell.mag"}]
if {![file exists $mag]} { die $cell abut "no layout $mag" }
set work [file dirname $mag]/abut_work
file delete -force $work
file mkdir $work
cd $work
addpath [file dirname $mag]
set top [file rootname [file tail $mag]]
load $top -silent
set bb [property FIXED_BBOX]
set w [expr {([lindex $bb 2] - [lindex $bb 0]) / 200.0}]
set h [expr {([lindex $bb 3] - [lindex $bb 1]) / 200.0}]
set places [expr {$h > 3 ? [ctx_places array $top $w $PDK] : [ctx_places_sh $top $w]}]
load ${top}_abut -silent
set rails {}
foreach p $places {
    lassign $p c x y o
    set ch [expr {$c eq $top ? $h : 2.72}]
    if {$o eq "MX"} {
        getcell $c v child 0 0 parent [format %.3fum $x] [format %.3fum [expr {$y + $ch}]]
    } else {
        getcell $c child 0 0 parent [format %.3fum $x] [format %.3fum $y]
    }
    # the kit tap of each row names its rails: VGND at the bottom of an R0 row
    if {$c eq $CTX_TAP} {
        set lo [expr {$o eq "R0" ? "VGND" : "VPWR"}]
        set hi [expr {$o eq "R0" ? "VPWR" : "VGND"}]
        dict set rails [format %.2f $y] [list $lo $x]
        dict set rails [format %.2f [expr {$y + 2.72}]] [list $hi $x]
    }
}
# top-level labels on a short met1 piece over the rail of a tap
dict for {y v} $rails {
    lassign $v name x
    box values [format %.3fum [expr {$x + 0.1}]] [format %.3fum [expr {$y - 0.1}]] [format %.3fum [expr {$x + 0.36}]] [format %.3fum [expr {$y + 0.1}]]
    paint metal1
    label $name c metal1
}
select top cell
save ${top}_abut
extract do local
extract no capacitance
extract all
ext2spice hierarchy on
ext2spice lvs
ext2spice -o $work/${top}_abut.spice
set txt [read_file $work/${top}_abut.spice]
# subcircuit ports, then the top-level instances (continuation lines joined)
set txt [regsub -all {\n\+} $txt { }]
set ports {}
foreach l [split $txt \n] {
    if {[regexp {^\.subckt (\S+) (.*)$} $l -> s pl]} { dict set ports $s $pl; set cur $s }
    if {[regexp {^\.ends} $l]} { set cur "" }
}
set inst {}
set in 0
foreach l [split $txt \n] {
    if {[regexp "^\\.subckt ${top}_abut" $l]} { set in 1; continue }
    if {$in && [regexp {^\.ends} $l]} { set in 0 }
    if {$in && [regexp {^X(\S+) (.*)$} $l -> n rest]} { lappend inst $n $rest }
}
set bad {}
set nets {}
set ninst 0
foreach {n rest} $inst {
    set f [regexp -all -inline {\S+} $rest]
    set sub [lindex $f end]
    if {![dict exists $ports $sub]} continue
    set pl [dict get $ports $sub]
    incr ninst
    foreach pn $pl net [lrange $f 0 end-1] {
        if {$pn ni {VPWR VGND}} continue
        dict set nets $net 1
        if {$net ne $pn} { lappend bad "$n ($sub) $pn on $net" }
    }
}
set pre "$cell abut"
if {$ninst == 0} {
    puts "FAIL $pre: no instances with VPWR/VGND ports in the extracted array"
} elseif {![dict exists $nets VPWR] || ![dict exists $nets VGND]} {
    puts "FAIL $pre: VPWR and VGND are not two nets in the extracted array (shorted or missing: [dict keys $nets])"
} elseif {[llength $bad]} {
    puts "FAIL $pre: [llength $bad] rail ports on the wrong net ([join [lrange $bad 0 3] {; }])"
} else {
    puts "PASS $pre: array of $ninst instances extracted; VPWR and VGND are separate nets and every VPWR/VGND port lies on its own net"
}
quit -noprompt
