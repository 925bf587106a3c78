# magic -dnull -noconsole -rcfile <sky130A.magicrc> block/drc_magic.tcl
# env: GDS (merged acc8 GDS), OUT (folder).  Magic drc(full) on the flattened
# block; writes OUT/drc_magic.txt: "boxes <n>" and one line per error box.
set gds $::env(GDS); set out $::env(OUT)
drc off
gds readonly true
gds read $gds
load acc8
select top cell
flatten acc8_flat
load acc8_flat
select top cell
drc style drc(full)
drc on
drc check
drc catchup
set n 0; set lines {}
foreach {why boxes} [drc listall why] {
    foreach b $boxes { incr n; lappend lines "$why | $b" }
}
set h [open $out/drc_magic.txt w]
puts $h "boxes $n"
foreach l $lines { puts $h $l }
close $h
quit -noprompt
