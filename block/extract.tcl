# magic -dnull -noconsole -rcfile <sky130A.magicrc> block/extract.tcl
# env: GDS (merged acc8 GDS), OUT (folder).  Extraction for LVS of the stream-out:
# writes OUT/acc8.ext.spice.
set gds $::env(GDS); set out $::env(OUT)
file mkdir $out/ext
cd $out/ext
drc off
gds readonly true
gds read $gds
load acc8
select top cell
extract no all
extract do local
# port labels kept as they are: the two outer VGND rails of a double-height cell
# are one port (joined by the block's rails, which pin_on_rail and check_power_grid prove)
extract unique noports
extract all
ext2spice lvs
ext2spice -o $out/acc8.ext.spice
quit -noprompt
