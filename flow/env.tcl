# Paths shared by the flow scripts (tclsh and Magic alike).
set ROOT  [file normalize [file join [file dirname [info script]] ..]]
set PDK_ROOT [expr {[info exists ::env(PDK_ROOT)] ? $::env(PDK_ROOT) : "/opt/pdk"}]
set PDK   $PDK_ROOT/sky130A
set KIT_GDS  $PDK/libs.ref/sky130_fd_sc_hd/gds/sky130_fd_sc_hd.gds
set KIT_SPICE $PDK/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice
set MAGICRC $PDK/libs.tech/magic/sky130A.magicrc
set TAP sky130_fd_sc_hd__tapvpwrvgnd_1
proc cell_dir {cell} { return $::ROOT/cells/$cell }
proc build_dir {cell} {
    set d $::ROOT/build/$cell
    file mkdir $d
    return $d
}
# One-line failure naming the cell and the step; exits non-zero.
proc die {cell step msg} {
    puts stderr "meterflop: $cell: $step: $msg"
    exit 1
}
proc need_cell {cell step} {
    if {$cell eq ""} { die "(none)" $step "no CELL given" }
    if {![file isdirectory [cell_dir $cell]]} { die $cell $step "no such cell (cells/$cell missing)" }
}
# A work folder no other process writes into: <parent>/<name>.<pid>.  Two runs of one
# script on different inputs (make -j, the damage suite beside the check it damages)
# never share a deck or a script; the caller deletes the folder when it is done.
proc private_dir {parent name} {
    set d $parent/$name.[pid]
    file delete -force $d
    file mkdir $d
    return $d
}
proc read_file {f} { set h [open $f]; set t [read $h]; close $h; return $t }
proc write_file {f txt} { set h [open $f w]; puts -nonewline $h $txt; close $h }
# the report of flow/drc_magic.tcl or flow/drc_klayout.tcl: context -> {errors {"rule: n" ...}}
proc drc_report {report} {
    set ctx ""; set count {}; set rules {}
    foreach l [split [read_file $report] \n] {
        if {[regexp {^(\w+) (\d+)$} $l -> ctx n]} { dict set count $ctx $n; dict set rules $ctx {} }
        if {[regexp {^  (\d+) (.*)$} $l -> n r]} { dict lappend rules $ctx "$r: $n" }
    }
    return [dict map {c n} $count {list $n [dict get $rules $c]}]
}
# a .mag's box {w h} in um, from its FIXED_BBOX (magscale 1 2: 200 units an um)
proc mag_box {f} {
    if {![file exists $f] || ![regexp {string FIXED_BBOX (\S+) (\S+) (\S+) (\S+)} [read_file $f] -> x1 y1 x2 y2]} { return "" }
    return [list [expr {($x2 - $x1) / 200.0}] [expr {($y2 - $y1) / 200.0}]]
}
# a .mag's text without Magic's timestamp line, which changes on every save
proc mag_canon {f} { regsub -all -line {^timestamp [0-9]+$} [read_file $f] {} t; return $t }
# write only when the content changes (keeps make's time stamps honest)
proc update_file {f txt} {
    if {[file exists $f] && [read_file $f] eq $txt} { return 0 }
    # a temporary name of this process's own: parallel jobs write the same shared files
    write_file $f.tmp[pid] $txt
    file rename -force $f.tmp[pid] $f
    return 1
}
# cells of the library: env LIB_CELLS (space separated) or every folder in cells/
proc lib_cells {} {
    if {[info exists ::env(LIB_CELLS)] && [string trim $::env(LIB_CELLS)] ne ""} { return [lsort $::env(LIB_CELLS)] }
    return [lsort [glob -tails -directory $::ROOT/cells -type d *]]
}
