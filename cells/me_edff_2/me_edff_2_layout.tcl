# Layout of me_edff_2: me_edff_1 with twice the Q drive (output inverter in two
# fingers sharing Q: CLKB {CLK} VGND {S} Q {S} VGND), double height, 28 sites.
# Every latch is a C2MOS latch (clocked input inverter, clocked feedback
# inverter, static inverter), drawn as one n and one p diffusion in which the
# two clock columns line up (n input clock = p feedback clock) and the data
# gates of the two rows sit in separate columns over gate-free stretches:
#   n: Z {Y} VGND - VGND {X} b {CI} Y {CF} f {Z} VGND
#   p: Z {Y} VPWR {Z} e - e {CI} Y {CF} a - a {X} VPWR
# (X input, Y = !X the storage node, Z = !Y; CI the n clock of the input
# stage, CF that of the feedback).  The storage node and the inverter output
# each take one column in both rows.
# Lower half: CLKBB = !CLKB; master (X=D, Y=MB, Z=M, CI=CLKB) and slave
# (X=M, Y=S, Z=SB, CI=CLKBB) in one diffusion per row; Q = !S and CLKB = !CLK.
# Upper half: shadow latch (X=D, Y=SHN, Z=SH, CI=CLKBB, CF=CLKB2: transparent
# while CLK is high), its p input doubled (p: ... a {X} VPWR {X} a2 {CF} Y), after
# the ERR and CLKB2 = !CLKBB inverters; the DCVSL comparator (lvt tree
# n1 SH X SHN n2 SH XN SHN n1 SB f1 - f1 CLKB2 VGND CLKB2 f2 - f2 S n2, and the
# precharge and cross-coupled pfets over the foot).
mf::begin me_edff_2 28 2

# one access option of a gate contact: L = the column left of the gate, R = right
# (the router's search stays small when each contact has the column planned for it)
proc padL {g level} { return [list [lindex [mf::at_pad $g $level] 0]] }
proc padR {g level} { return [list [lindex [mf::at_pad $g $level] 1]] }

# ---------------- lower half: main flop ----------------
mf::half lower
mf::chain n 1 0.63 {CLKBB {CLKB logic_n} VGND}
mf::chain p 1 0.54 {CLKBB {CLKB logic_p} VPWR}
mf::chain n 4 0.55 {M {MB logic_n} VGND - VGND {D logic_n} bm {CLKB logic_n} MB {CLKBB logic_n} fm {M logic_n} VGND - VGND - VGND {M logic_n} bs {CLKBB logic_n} S {CLKB logic_n} fs {SB logic_n} VGND - VGND {S logic_n} SB}
mf::chain p 4 0.54 {M {MB logic_p} VPWR {M logic_p} em - em {CLKB logic_p} MB {CLKBB logic_p} am - am {D logic_p} VPWR {SB logic_p} es - es {CLKBB logic_p} S {CLKB logic_p} as - as {M logic_p} VPWR {S logic_p} SB}
mf::chain n 20 0.63 {CLKB {CLK logic_n} VGND {S logic_n} Q {S logic_n} VGND}
mf::chain p 20 0.54 {CLKB {CLK logic_p} VPWR {S logic_p} Q {S logic_p} VPWR}
foreach {t row} {2 n 2 p 5 n 5 p 10 n 11 p 16 n 17 p 21 n 21 p 23 n 23 p} { mf::tie $t $row }
# the output fingers' gates 22 (hi) and 23 (lo) joined on li1; S reaches them at column 23
mf::pad 22 hi; mf::pad 23 lo R
mf::wire locali 0.17 [list [mf::gx 23] 1.19 [mf::gx 23] 1.62 [mf::gx 22] 1.62]

set L_CLKBB [list [mf::at_term 1 n] [mf::at_term 1 p] [padR 9 hi] [padL 14 lo]]
set L_CLKB  [list [mf::at_term 20 n] [mf::at_term 20 p] [padR 2 lo] [padL 8 lo] [padR 15 hi]]
set L_CLK   [list [padR 21 lo]]
set L_D     [list [padR 7 hi] [padR 11 hi]]
set L_M     [list [mf::at_term 4 n] [mf::at_term 4 p] [padR 6 lo] [padR 10 lo] [padL 13 hi] [padR 17 hi]]
set L_MB    [list [mf::at_term 8 n] [mf::at_term 8 p] [padR 5 hi]]
set L_S     [list [mf::at_term 14 n] [mf::at_term 14 p] [padL 18 lo] [mf::at_li 23 1.19]]
set L_SB    [list [mf::at_term 18 n] [mf::at_term 18 p] [padL 12 lo] [padR 16 lo]]
set L_Q     [list [mf::at_term 22 n] [mf::at_term 22 p]]

# ---------------- upper half: shadow latch, comparator, ERR ----------------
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

mf::half lower
mf::pin_pad CLK input signal 21
mf::pin_pad D input signal 7
mf::pin_term Q output signal 22 n
mf::half upper
mf::pin_term ERR output signal 1 n
mf::half lower
mf::finish $outdir
