# Shared case c-05 (tests/fixtures/c-05): the committed .mag is the signed-off layout.
#   load: the .mag, opened by Magic in a process of its own (flow/stream_gds.tcl),
#         loads with no message but Magic's own, keeps every implant hint the
#         file holds, MASKHINTS_NSDM and MASKHINTS_PSDM at least, not empty, and
#         saved again by Magic is the same file (its timestamp line aside);
#   xor:  the GDS it streams out equals the drawing run's (<cell>.drawn.gds) on
#         every layer (strmxor);
#   rows: that GDS in each context of tests/fixtures/c-05/rows.txt (plain instances
#         beside kit cells), the kit's KLayout deck (feol, beol, offgrid): 0 items.
# tclsh tests/mag_gds.tcl <cell> ?mag? ?work? ?steps?   (cells/<cell>/<cell>.mag, build/<cell>/mag_gds,
#   "load xor rows"; the damage suite runs the steps a damage is for)
source [file join [file dirname [info script]] .. flow env.tcl]
lassign $argv cell mag work steps
if {$steps eq ""} { set steps {load xor rows} }
need_cell $cell mag_gds
if {$mag eq ""} { set mag [cell_dir $cell]/$cell.mag }
if {$work eq ""} { set work [build_dir $cell]/mag_gds }
set mag [file normalize $mag]; set work [file normalize $work]
set drawn [build_dir $cell]/$cell.drawn.gds
foreach f [list $mag $drawn] { if {![file exists $f]} { die $cell mag_gds "no $f" } }
file delete -force $work
file mkdir $work
file copy $mag $work/$cell.mag
set ::env(CELL) $cell; set ::env(MAG) $work/$cell.mag; set ::env(OUT) $work; set ::env(RESAVE) $work/resaved
catch {exec magic -dnull -noconsole -rcfile $MAGICRC $ROOT/flow/stream_gds.tcl 2>@1} log
write_file $work/stream.log $log

# load: what Magic says after the script starts.  Magic 8.3.629 prints "Mask-hint
# property number of values is not divisible by four.  Truncated." once for every
# group of four values it reads (the kit's own .mag files give it too): that line
# is its own once a group; every hint must load as the file's rectangles.
proc rects {v} {
    set r {}
    foreach {a b c d} $v { lappend r [list $a $b $c $d] }
    return [lsort $r]
}
set said {}; set props {}; set started 0; set groups_said 0
foreach l [split $log \n] {
    if {!$started} { set started [string match {Loading "*stream_gds.tcl" from command line.} $l]; continue }
    if {[regexp {^property (\S+) ?(.*)$} $l -> name value]} { dict set props $name $value; continue }
    if {$l eq "Mask-hint property number of values is not divisible by four.  Truncated."} { incr groups_said; continue }
    if {[regexp "^Cell $cell read from |^ *Generating output for cell $cell\$|^\\s*\$" $l]} continue
    lappend said $l
}
set hints {}
foreach {- name value} [regexp -all -inline -line {^string (MASKHINTS_\w+) ?(.*)$} [read_file $mag]] { dict set hints $name $value }
set wrong {}; set groups 0
foreach h [lsort -unique [concat MASKHINTS_NSDM MASKHINTS_PSDM [dict keys $hints]]] {
    set v [expr {[dict exists $hints $h] ? [dict get $hints $h] : ""}]
    incr groups [expr {[llength $v] / 4}]
    if {![llength $v]} {
        lappend wrong "$h empty in the file"
    } elseif {[llength $v] % 4} {
        lappend wrong "$h has [llength $v] values"
    } elseif {[set got [expr {[dict exists $props $h] ? [dict get $props $h] : ""}]] eq "" || [rects $got] ne [rects $v]} {
        lappend wrong "$h loads as {$got}, the file has {$v}"
    }
}
if {$groups_said != $groups} { lappend said "$groups_said Mask-hint lines for $groups groups of four" }
set resaved $work/resaved/$cell.mag
if {![file exists $resaved]} {
    lappend wrong "Magic saved no copy"
} elseif {[set a [split [mag_canon $mag] \n]] ne [set b [split [mag_canon $resaved] \n]]} {
    for {set i 0} {$i < [llength $a] && [lindex $a $i] eq [lindex $b $i]} {incr i} {}
    lappend wrong "saved again, line [expr {$i + 1}] reads {[lindex $b $i]}, the file has {[lindex $a $i]}"
}
if {"load" ni $steps} {
} elseif {!$started} {
    puts "FAIL $cell mag_gds load: Magic did not run flow/stream_gds.tcl ([lindex [split [string trim $log] \n] end])"
} elseif {[llength $said] || [llength $wrong]} {
    puts "FAIL $cell mag_gds load: [file tail $mag]: [join [concat [lrange $said 0 3] $wrong] {; }]"
} else {
    puts "PASS $cell mag_gds load: [file tail $mag] loads without a message of its own, [join [dict keys $hints] {, }] as written, and saves again unchanged"
}

# xor: every layer of the two GDS
set gds $work/$cell.gds
if {"xor" ni $steps} {
} elseif {![file exists $gds]} {
    puts "FAIL $cell mag_gds xor: no GDS streamed from [file tail $mag]"
} elseif {![catch {exec strmxor $drawn $gds} x]} {
    puts "PASS $cell mag_gds xor: the GDS of [file tail $mag] equals the drawing's on every layer"
} else {
    set layers [regexp -all -inline -line {^\s+\d+/\d+} $x]
    puts "FAIL $cell mag_gds xor: the GDS of [file tail $mag] differs from the drawing's on layers [join [lmap l $layers {string trim $l}] { }]"
}

# rows: the checker's contexts through the kit deck
if {"rows" ni $steps} {
} elseif {![file exists $gds]} {
    puts "FAIL $cell mag_gds rows: no GDS streamed from [file tail $mag]"
} else {
    source $ROOT/flow/contexts.tcl
    if {[set box [mag_box $mag]] eq ""} { die $cell mag_gds "no FIXED_BBOX in $mag" }
    set places [ctx_places_rows [read_file $ROOT/tests/fixtures/c-05/rows.txt] $cell {*}$box $PDK]
    write_file $work/rows.txt "[join $places \n]\n"
    if {[catch {exec tclsh $ROOT/flow/drc_klayout.tcl $cell $gds $work/drc_rows.txt $work/rows.txt 2>@1} msg]} {
        puts "FAIL $cell mag_gds rows: [lindex [split [string trim $msg] \n] end]"
    } else {
        set found [drc_report $work/drc_rows.txt]
        foreach ctx [lsort -unique [lmap p $places {lindex $p 0}]] {
            if {![dict exists $found $ctx]} {
                puts "FAIL $cell mag_gds $ctx: context missing from the deck's report"
                continue
            }
            lassign [dict get $found $ctx] n rules
            if {$n == 0} {
                puts "PASS $cell mag_gds $ctx: kit deck 0 items"
            } else {
                puts "FAIL $cell mag_gds $ctx: kit deck $n items ([join [lrange $rules 0 4] {; }])"
            }
        }
    }
}
