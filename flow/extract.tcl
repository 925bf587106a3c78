# Magic extraction of a cell: build/<cell>/<cell>.lvs.spice (devices and
# connectivity) and build/<cell>/<cell>.pex.spice (R and C parasitics).
# magic -dnull -noconsole -rcfile $MAGICRC flow/extract.tcl  (env CELL, optional MAG, OUT)
# With env GDS=<file> (a kit cell cut out by flow/kit_cell.py) the same steps
# extract that cell from its GDS, for comparisons.
source [file join [file dirname [info script]] env.tcl]
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
if {![info exists ::env(GDS)]} { need_cell $cell extract }
set out [expr {[info exists ::env(OUT)] ? $::env(OUT) : [build_dir $cell]}]
set mag [expr {[info exists ::env(MAG)] ? $::env(MAG) : "[build_dir $cell]/$cell.mag"}]
if {[info exists ::env(GDS)]} { set mag $::env(GDS) }
if {![file exists $mag]} { die $cell extract "no layout $mag" }
set name [file rootname [file tail $mag]]
if {[info exists ::env(GDS)]} { set name $cell }
# work folders of this run's own: kit cells extracted for the reports share OUT (build/kit)
foreach mode {lvs pex} {
    set work [private_dir $out ext_${name}_$mode]
    cd $work
    if {[info exists ::env(GDS)]} {
        gds read $mag
    } else {
        file copy $mag $work/
    }
    load $name -silent
    select top cell
    if {$mode eq "lvs"} {
        extract do local
        extract all
        ext2spice lvs
        ext2spice -o $out/$cell.lvs.spice
    } else {
        extract do local
        extract do capacitance
        extract do coupling
        extract do resistance
        extract do adjust
        extract all
        ext2sim labels on
        ext2sim
        extresist tolerance 10
        extresist all
        ext2spice lvs
        ext2spice cthresh 0
        ext2spice extresist on
        ext2spice -o $out/$cell.pex.spice
    }
    cd $out
    file delete -force $work
}
quit -noprompt
