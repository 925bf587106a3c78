# Magic: run a cell's layout generator, save build/<cell>/<cell>.mag and stream out
# the drawing as <cell>.drawn.gds (flow/stream_gds.tcl streams the signed-off GDS from the .mag).
# magic -dnull -noconsole -rcfile $MAGICRC flow/gen_layout.tcl   (env CELL)
source [file join [file dirname [info script]] env.tcl]
set cell [expr {[info exists ::env(CELL)] ? $::env(CELL) : ""}]
need_cell $cell layout
# OUT and GENERATOR override the folder and the script (used by the bad-input tests)
set outdir [expr {[info exists ::env(OUT)] ? $::env(OUT) : [build_dir $cell]}]
file mkdir $outdir
set script [expr {[info exists ::env(GENERATOR)] ? $::env(GENERATOR) : "[cell_dir $cell]/${cell}_layout.tcl"}]
if {![file exists $script]} { die $cell layout "no generator $script" }
cd $outdir
if {[catch {
    source $ROOT/flow/layout.tcl
    source $script
    load $cell
    gds write $outdir/$cell.drawn.gds
} err]} { die $cell layout $err }
quit -noprompt
