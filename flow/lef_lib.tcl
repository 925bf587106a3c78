# lib/meterflop.lef: the double-height SITE, declared once, and every cell's
# MACRO from build/<cell>/<cell>.lef (Magic `lef write`).  unithd comes from the
# kit's tech LEF, which users read first.
# tclsh flow/lef_lib.tcl ?out?
source [file join [file dirname [info script]] env.tcl]
source $ROOT/tech/template.tcl
lassign $argv outfile
if {$outfile eq ""} { set outfile $ROOT/lib/meterflop.lef }
set L "# meterflop.lef: abstracts of the meterflop cells, written by Magic 8.3 `lef write`\n"
append L "# (tclsh flow/lef_lib.tcl); read after the sky130_fd_sc_hd tech LEF.\n"
append L "VERSION 5.7 ;\nNOWIREEXTENSIONATPIN ON ;\nDIVIDERCHAR \"/\" ;\nBUSBITCHARS \"\[\]\" ;\n\n"
append L "SITE $tpl(dh_site)\n  SYMMETRY X Y ;\n  CLASS CORE ;\n  SIZE [format %.3f $tpl(site_w)] BY [format %.3f $tpl(dh_h)] ;\nEND $tpl(dh_site)\n\n"
# Signal pins keep their li1 and met1 shapes; the met2 straps that join a pin's
# parts inside the cell become OBS: a router landing on a strap puts its via pad
# within 0.14 of the cell's other met2 (straps 0.20 apart), a real met2.2 error
# (seen in the acc8 block).  Every shape stays in the abstract, as pin or OBS.
proc met2_straps_to_obs {macro} {
    set res {}; set moved {}; set pin ""; set layer ""
    foreach l [split $macro \n] {
        set t [string trim $l]
        if {[regexp {^PIN (\S+)} $t -> p]} { set pin $p; set layer "" }
        if {$pin ne "" && $t eq "END $pin"} { set pin ""; set layer "" }
        if {$pin ne "" && [regexp {^LAYER (\S+)} $t -> ly]} { set layer $ly }
        if {$pin ni {"" VPWR VGND VPB VNB} && $layer eq "met2" && [regexp {^(LAYER|RECT)} $t]} {
            if {[string match RECT* $t]} { lappend moved "        $t" }
            continue
        }
        if {$t eq "OBS" && [llength $moved]} {
            lappend res $l "      LAYER met2 ;" {*}$moved
            set moved {}
            continue
        }
        if {[string match "END *" $t] && $pin eq "" && [llength $moved] && [regexp {^END (\S+)$} $t -> n] && [string match "MACRO $n*" [lindex [split $macro \n] 0]]} {
            lappend res "  OBS" "      LAYER met2 ;" {*}$moved "  END"
            set moved {}
        }
        lappend res $l
    }
    return [join $res \n]
}
foreach cell [lib_cells] {
    set d $ROOT/cells/$cell
    set f $ROOT/build/$cell/$cell.lef
    if {![file exists $f]} { die $cell lef "no $f (make CELL=$cell)" }
    if {![regexp {(MACRO .*?\nEND [^\n]+)\n} [read_file $f] -> macro]} { die $cell lef "no MACRO in $f" }
    append L "[met2_straps_to_obs $macro]\n\n"
}
append L "END LIBRARY\n"
file mkdir [file dirname $outfile]
update_file $outfile $L
