# Magic: stream a cell's saved .mag out to GDS in a process of its own, as a user
# opens it: the signed-off GDS is the one the .mag gives, not the drawing run's.
# Prints "property <name> <value>" for each cell property as loaded; with RESAVE
# (a folder) saves the loaded cell there too, as a user's save would write it.
# magic -dnull -noconsole -rcfile $MAGICRC flow/stream_gds.tcl   (env CELL; MAG, OUT, RESAVE)
source [file join [file dirname [info script]] env.tcl]
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
need_cell $cell gds
set outdir [expr {[info exists ::env(OUT)] ? $::env(OUT) : [build_dir $cell]}]
set mag [expr {[info exists ::env(MAG)] ? $::env(MAG) : "[build_dir $cell]/$cell.mag"}]
if {![file exists $mag]} { die $cell gds "no $mag" }
file mkdir $outdir
cd $outdir
if {[catch {
    load [file rootname [file normalize $mag]]
    foreach p [property] { puts "property [lindex $p 0] [lrange $p 1 end]" }
    gds write $outdir/$cell.gds
    if {[info exists ::env(RESAVE)]} {
        file mkdir $::env(RESAVE)
        save [file normalize $::env(RESAVE)]/$cell
    }
} err]} { die $cell gds $err }
quit -noprompt
