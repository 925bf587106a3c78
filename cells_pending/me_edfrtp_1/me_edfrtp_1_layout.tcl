# Layout of me_edfrtp_1: positive-edge error flop (Razor style) with an
# asynchronous active-low reset, double height, 31 sites.  Derived from
# me_edff_1 (C2MOS master, slave and shadow latches, DCVSL comparator): the
# static inverter of each latch (storage node Y -> Z) is a NOR of Y and
# RST = !RESET_B, so a reset forces Z = 0 (M, SB, SH) with no fight (Z has no
# other driver); the loops then set Y = 1 (MB, S, SHN), Q = !S = 0.
# Each NOR lies in the C2MOS diffusion it ends: parallel nfet on RST sharing a
# VGND terminal, series pfet pair ending on the latch's VPWR terminal or on Z.
# Lower half (columns): 1-3 CLKBB = !CLKB and CLKB = !CLK; 5-6 RST = !RESET_B;
# 7 free (li1 bar of the master NOR's RST gate); 8-16 master (X=D, Y=MB,
# Z=M), a diffusion spacer (17), the slave NOR (SB = NOR(S,
# RST), 18-20) next to it so that RST stays short, the slave's C2MOS stages
# drawn mirrored (21-26) and Q = !S (28; its gate bar runs to column 29).
# Upper half: 1-4 ERR = !XN and CLKBB2 = !CLKB (spacer column 3 so the XN and
# CLKB gate contacts get separate columns); 5 free (li1 bar of the shadow
# NOR's RST gate); 6-14 shadow latch (X=D, Y=SHN, Z=SH, CI=CLKBB2); 16-26 the
# DCVSL comparator as in me_edff_1, with SU = !SB (28-29) in place of S.
# Only CLKB, D, SB and RST cross the middle rail.
mf::begin me_edfrtp_1 31 2

proc padL {g level} { return [list [lindex [mf::at_pad $g $level] 0]] }
proc padR {g level} { return [list [lindex [mf::at_pad $g $level] 1]] }

# ---------------- lower half: main flop ----------------
mf::half lower
mf::chain n 1 0.63 {CLKBB {CLKB logic_n} VGND {CLK logic_n} CLKB}
mf::chain p 1 0.54 {CLKBB {CLKB logic_p} VPWR {CLK logic_p} CLKB}
mf::chain n 5 0.63 {RST {RESET_B logic_n} VGND}
mf::chain p 5 0.54 {RST {RESET_B logic_p} VPWR}
mf::chain n 8 0.55 {VGND {RST logic_n} M {MB logic_n} VGND - VGND {D logic_n} bm {CLKB logic_n} MB {CLKBB logic_n} fm {M logic_n} VGND - VGND - VGND {RST logic_n} SB {S logic_n} VGND - VGND - VGND - VGND {SB logic_n} fs {CLKB logic_n} S {CLKBB logic_n} bs {M logic_n} VGND - VGND {S logic_n} Q}
mf::chain p 8 0.54 {M {RST logic_p} pm {MB logic_p} VPWR {M logic_p} em - em {CLKB logic_p} MB {CLKBB logic_p} am - am {D logic_p} VPWR - VPWR {RST logic_p} ps {S logic_p} SB}
mf::chain p 21 0.54 {VPWR {M logic_p} as - as {CLKB logic_p} S {CLKBB logic_p} es - es {SB logic_p} VPWR {S logic_p} Q}
foreach {t row} {2 n 2 p 6 n 6 p 8 n 10 n 10 p 15 n 16 p 19 n 21 p 26 n 27 p} { mf::tie $t $row }
# RST gate of the master NOR: li1 bar from gate 9 (lo) left to the free column 7
mf::pad 9 lo L; mf::wire locali 0.17 [list [mf::x 7] 1.19 [mf::x 8] 1.19]
# S gate of the Q inverter (28, lo): li1 bar right across the Q column to the free column 29
mf::pad 28 lo R; mf::wire locali 0.17 [list [mf::x 28] 1.19 [mf::x 29] 1.19]

set L_CLKBB [list [mf::at_term 1 n] [mf::at_term 1 p] [padR 14 hi] [padR 25 hi]]
set L_CLKB  [list [mf::at_term 3 n] [mf::at_term 3 p] [padR 2 lo] [padL 13 lo] [padL 24 lo]]
set L_CLK   [list [padR 3 hi]]
set L_RB    [list [padR 6 hi]]
set L_RST   [list [mf::at_term 5 n] [mf::at_term 5 p] [mf::at_li 7 1.19] [padL 18 lo]]
set L_D     [list [padL 12 hi] [padR 16 hi]]
set L_M     [list [mf::at_term 9 n] [mf::at_term 8 p] [padR 11 lo] [padR 15 lo] [padL 22 lo] [padR 26 lo]]
set L_MB    [list [mf::at_term 13 n] [mf::at_term 13 p] [padR 10 hi]]
set L_S     [list [mf::at_term 24 n] [mf::at_term 24 p] [padL 19 hi] [mf::at_li 29 1.19]]
set L_SB    [list [mf::at_term 18 n] [mf::at_term 19 p] [padL 23 hi] [padR 27 hi]]
set L_Q     [list [mf::at_term 28 n] [mf::at_term 28 p]]

# ---------------- upper half: shadow latch, comparator, ERR ----------------
mf::half upper
mf::chain n 1 0.42 {ERR {XN logic_n} VGND - VGND {CLKB logic_n} CLKBB2}
mf::chain p 1 0.42 {ERR {XN logic_p} VPWR - VPWR {CLKB logic_p} CLKBB2}
mf::chain n 6 0.42 {VGND {RST latch_n} SH {SHN latch_n} VGND - VGND {D latch_n} bh {CLKBB2 latch_n} SHN {CLKB latch_n} fh {SH latch_n} VGND}
mf::chain p 6 0.42 {SH {RST latch_p} ph {SHN latch_p} VPWR {SH latch_p} eh - eh {CLKBB2 latch_p} SHN {CLKB latch_p} ah - ah {D latch_p} VPWR}
mf::chain n 16 0.50 {n1 {SH eval} X {SHN eval} n2 {SH eval} XN {SHN eval} n1 {SB eval} f1 - f1 {CLKB eval} VGND {CLKB eval} f2 - f2 {S eval} n2}
mf::chain p 21 0.42 {VPWR {XN pullup} X {CLKB precharge} VPWR {CLKB precharge} XN {X pullup} VPWR}
mf::chain n 28 0.42 {SU {SB logic_n} VGND}
mf::chain p 28 0.42 {SU {SB logic_p} VPWR}
foreach {t row} {3 n 3 p 6 n 8 n 8 p 13 n 14 p 23 n 21 p 23 p 25 p 29 n 29 p} { mf::tie $t $row }
# RST gate of the shadow NOR: li1 bar from gate 7 (lo) left to the free column 5
mf::pad 7 lo L; mf::wire locali 0.17 [list [mf::x 5] 1.19 [mf::x 6] 1.19]
# SH on gates 17 and 19 (lo), SHN on 18 and 20 (hi): li1 bars across the gate
# between, extended left to the free columns 14 (SH) and 15 (SHN)
mf::pad 17 lo; mf::pad 19 lo; mf::wire locali 0.17 [list [mf::x 14] 1.19 [mf::gx 19] 1.19]
mf::pad 18 hi; mf::pad 20 hi; mf::wire locali 0.17 [list [mf::x 15] 1.62 [mf::gx 20] 1.62]
mf::probe SH 7 n

set U_CLKB   [list [padL 4 lo] [padR 12 hi] [padR 23 lo] [padL 24 hi]]
set U_CLKBB2 [list [mf::at_term 4 n] [mf::at_term 4 p] [padL 11 lo]]
set U_RST    [list [mf::at_li 5 1.19]]
set U_D      [list [padR 10 hi] [padR 14 hi]]
set U_SH     [list [mf::at_term 7 n] [mf::at_term 6 p] [padR 9 lo] [padR 13 lo] [mf::at_li 14 1.19]]
set U_SHN    [list [padR 8 hi] [mf::at_term 11 n] [mf::at_term 11 p] [mf::at_li 15 1.62]]
set U_XN     [list [padR 2 hi] [mf::at_term 19 n] [padL 22 hi] [mf::at_term 24 p]]
set U_ERR    [list [mf::at_term 1 n] [mf::at_term 1 p]]
set U_n1     [list [mf::at_term 16 n] [mf::at_term 20 n]]
set U_n2     [list [mf::at_term 18 n] [mf::at_term 26 n]]
set U_X      [list [mf::at_term 17 n] [mf::at_term 22 p] [padR 25 lo]]
set U_SB     [list [padL 21 lo] [padR 29 lo]]
set U_SU     [list [mf::at_term 28 n] [mf::at_term 28 p] [padR 26 hi]]

set NETS {
    CLKB    {{*}$L_CLKB {*}$U_CLKB}
    D       {{*}$L_D {*}$U_D}
    SB      {{*}$L_SB {*}$U_SB}
    S       {{*}$L_S}
    SU      {{*}$U_SU}
    RST     {{*}$L_RST {*}$U_RST}
    M       {{*}$L_M}
    CLKBB   {{*}$L_CLKBB}
    MB      {{*}$L_MB}
    Q       {{*}$L_Q}
    CLK     {{*}$L_CLK}
    RESET_B {{*}$L_RB}
    SH      {{*}$U_SH}
    CLKBB2  {{*}$U_CLKBB2}
    SHN     {{*}$U_SHN}
    XN      {{*}$U_XN}
    X       {{*}$U_X}
    n1      {{*}$U_n1}
    n2      {{*}$U_n2}
    ERR     {{*}$U_ERR}
}
# net order: the DH router is depth first; the nets that take the low tracks
# go first, the four crossing nets last (verticals: RST 0, D 1, CLKB 17, SB 30)
foreach n {n1 SH CLKBB2 n2 XN SU X SHN MB M CLKBB S SB CLKB D RST Q CLK RESET_B ERR} { eval mf::net $n [dict get $NETS $n] }
mf::route

mf::half lower
mf::pin_pad CLK input signal 3
mf::pin_pad D input signal 12
mf::pin_pad RESET_B input signal 6
mf::pin_term Q output signal 28 n
mf::half upper
mf::pin_term ERR output signal 1 n
mf::half lower
mf::finish $outdir
