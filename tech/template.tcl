# meterflop template: the one place that knows rows, rails, grid, implants,
# routing levels and device choices.  Read by every layout generator.
source [file join [file dirname [info script]] template_edges.tcl]

# Rows and grid (um)
set tpl(row_h)      2.72   ;# unithd row
set tpl(dh_h)       5.44   ;# double-height row
# Double-height cells (site meterflop_dh): VGND rails at 0 and 5.44, VPWR shared
# at 2.72; the lower half is the single-height row, the upper half the same row
# mirrored about 2.72 (y' = 5.44 - y): wells and implants from the same edges,
# li1 grid y = 0.17 + 0.34 k continuing upwards.  No taps inside.
set tpl(site_w)     0.46   ;# placement and li1 x pitch
set tpl(grid_y)     0.34   ;# li1 y pitch
set tpl(grid_x0)    0.23   ;# first li1 x track
set tpl(grid_y0)    0.17   ;# first li1 y track
set tpl(site)       unithd
set tpl(dh_site)    meterflop_dh
set tpl(rail_w)     0.48   ;# met1 rails
set tpl(li_rail_w)  0.17   ;# li1 rails

# Device rows inside one 2.72 um row (y from the VGND rail)
set tpl(ndiff_bot)  0.235
set tpl(pdiff_top)  2.485
set tpl(ndiff_top_max) 0.870  ;# licon.9: 0.235 from the lo gate contact (nsdm edge 1.015 less 0.125 also met)
set tpl(pdiff_bot_min) 1.940  ;# licon.9: 0.235 from the hi gate contact

# Gate-contact levels in the channel between the rows; adjacent gates alternate.
set tpl(y_lo)  1.19
set tpl(y_hi)  1.62
# met1/met2 horizontal track heights (n-row, channel, p-row)
set tpl(tracks) {0.51 0.85 1.19 1.53 1.87 2.21}

# Device choices (role -> Magic layer, SPICE model)
array set dev {
    eval,layer      nfetlvt    eval,model      sky130_fd_pr__nfet_01v8_lvt
    sense,layer     nfetlvt    sense,model     sky130_fd_pr__nfet_01v8_lvt
    precharge,layer scpfet     precharge,model sky130_fd_pr__pfet_01v8
    pullup,layer    scpfet     pullup,model    sky130_fd_pr__pfet_01v8
    keeper,layer    scpfethvt  keeper,model    sky130_fd_pr__pfet_01v8_hvt
    latch_n,layer   scnfet     latch_n,model   sky130_fd_pr__nfet_01v8
    latch_p,layer   scpfethvt  latch_p,model   sky130_fd_pr__pfet_01v8_hvt
    logic_n,layer   scnfet     logic_n,model   sky130_fd_pr__nfet_01v8
    logic_p,layer   scpfet     logic_p,model   sky130_fd_pr__pfet_01v8
}
set tpl(l)      0.15
set tpl(wmin_n) 0.36   ;# nfet_01v8; nfet_01v8_lvt has no model bin below 0.42
set tpl(wmin_p) 0.42
