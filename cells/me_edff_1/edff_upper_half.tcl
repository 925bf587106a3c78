# Upper half of the error flops me_edff_1 and me_edff_2 (the two differ only in
# the lower half's output stage), the nets of both halves and their route.
# Sourced by both generators after their lower half, which sets L_<net> (the
# access options of each lower-half net) and the procs padL/padR.
# Shadow latch (X=D, Y=SHN, Z=SH, CI=CLKBB, CF=CLKB2: transparent while CLK is
# high), its p input doubled (p: ... a {X} VPWR {X} a2 {CF} Y), after the ERR and
# CLKB2 = !CLKBB inverters; the DCVSL comparator (lvt tree
# n1 SH X SHN n2 SH XN SHN n1 SB f1 - f1 CLKB2 VGND CLKB2 f2 - f2 S n2, and the
# precharge and cross-coupled pfets over the foot).
mf::half upper
mf::chain n 1 0.42 {ERR {XN logic_n} VGND {CLKBB logic_n} CLKB2}
mf::chain p 1 0.42 {ERR {XN logic_p} VPWR {CLKBB logic_p} CLKB2}
mf::chain n 5 0.63 {SH {SHN latch_n} VGND - VGND {D latch_n} bh {CLKBB latch_n} SHN {CLKB2 latch_n} fh {SH latch_n} VGND}
mf::chain p 5 0.54 {SH {SHN latch_p} VPWR {SH latch_p} eh - eh {CLKBB latch_p} SHN {CLKB2 latch_p} ah - ah {D latch_p} VPWR {D latch_p} ah2 {CLKB2 latch_p} SHN}
mf::chain n 16 0.50 {n1 {SH eval} X {SHN eval} n2 {SH eval} XN {SHN eval} n1 {SB eval} f1 - f1 {CLKB2 eval} VGND {CLKB2 eval} f2 - f2 {S eval} n2}
mf::chain p 21 0.42 {VPWR {XN pullup} X {CLKB2 precharge} VPWR {CLKB2 precharge} XN {X pullup} VPWR}
foreach {t row} {2 n 2 p 6 n 6 p 11 n 12 p 23 n 21 p 23 p 25 p} { mf::tie $t $row }
# SH on gates 17 and 19 (lo), SHN on 18 and 20 (hi): li1 bars across the gate between,
# extended left to the free columns 12 (SH, under the p-only gates 13 and 14, whose
# poly stops at the hi level) and 15 (SHN)
mf::pad 17 lo; mf::pad 19 lo; mf::wire locali 0.17 [list [mf::x 12] 1.19 [mf::gx 19] 1.19]
mf::pad 18 hi; mf::pad 20 hi; mf::wire locali 0.17 [list [mf::x 15] 1.62 [mf::gx 20] 1.62]
# the second p input stack's SHN terminal (14) joins that bar on li1 over the empty
# p row (right to column 15, down to the bar): no met1 in column 14, which stays free
# for the block router's way to D's contact at column 12
mf::wire locali 0.17 [list [mf::x 14] 2.21 [mf::x 15] 2.21 [mf::x 15] 1.62]
# the second D gate of the p input stack (13) has no contact of its own: a poly strip
# at the hi level joins it to the contact of the first (12), leaving room for the
# contact of gate 14 (CLKB2, hi)
mf::pad 12 hi R
mf::rect poly [expr {[mf::gx 12]}] 1.545 [expr {[mf::gx 13] + 0.075}] 1.695
mf::rect poly [expr {[mf::gx 13] - 0.075}] 1.545 [expr {[mf::gx 13] + 0.075}] [expr {$mf::tpl(pdiff_top) - 0.54}]
mf::probe SH 5 n

set U_CLKBB  [list [padL 3 lo] [padL 9 lo]]
set U_CLKB2  [list [mf::at_term 3 n] [mf::at_term 3 p] [padR 10 hi] [padL 14 hi] [padR 23 lo] [padL 24 hi]]
set U_D      [list [padR 8 hi] [padR 12 hi]]
set U_SH     [list [mf::at_term 5 n] [mf::at_term 5 p] [padR 7 lo] [padR 11 lo] [mf::at_li 12 1.19]]
set U_SHN    [list [mf::at_pad 6 hi] [mf::at_term 9 n] [mf::at_term 9 p] [mf::at_li 15 1.62]]
set U_XN     [list [padR 2 hi] [mf::at_term 19 n] [padL 22 hi] [mf::at_term 24 p]]
set U_ERR    [list [mf::at_term 1 n] [mf::at_term 1 p]]
set U_n1     [list [mf::at_term 16 n] [mf::at_term 20 n]]
set U_n2     [list [mf::at_term 18 n] [mf::at_term 26 n]]
set U_X      [list [mf::at_term 17 n] [mf::at_term 22 p] [padR 25 lo]]
set U_SB     [list [padL 21 lo]]
set U_S      [list [padL 26 hi]]

set NETS {
    CLKB   {{*}$L_CLKB}
    D      {{*}$L_D {*}$U_D}
    SB     {{*}$L_SB {*}$U_SB}
    S      {{*}$L_S {*}$U_S}
    M      {{*}$L_M}
    CLKBB  {{*}$L_CLKBB {*}$U_CLKBB}
    MB     {{*}$L_MB}
    Q      {{*}$L_Q}
    CLK    {{*}$L_CLK}
    SH     {{*}$U_SH}
    CLKB2  {{*}$U_CLKB2}
    SHN    {{*}$U_SHN}
    XN     {{*}$U_XN}
    X      {{*}$U_X}
    n1     {{*}$U_n1}
    n2     {{*}$U_n2}
    ERR    {{*}$U_ERR}
}
# net order and tracks (lower, upper): the DH router is depth first, and this plan routes at once
foreach {n lower upper} {
    SH 0.51 0.51  n1 0.51 0.51  CLKB 0.51 0.51  X 0.51 0.85  CLKB2 0.51 1.19  CLKBB 1.19 0.85  D 1.87 1.87
    XN 0.51 2.21  SB 0.85 1.87  S 1.19 2.21  SHN 0.51 1.53  n2 0.51 1.53  M 2.21 0.51  MB 0.85 0.51
    Q 0.51 0.51  CLK 0.51 0.51  ERR 0.51 0.51
} {
    eval mf::net $n [dict get $NETS $n]
    mf::prefer $n $lower $upper
}
mf::route
