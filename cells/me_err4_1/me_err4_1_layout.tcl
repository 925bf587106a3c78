# Layout of me_err4_1: dynamic DCVSL OR4/NOR4 collecting ERR signals, 23 sites.
# n row, one tree diffusion between the two input-inverter pairs (t1..3, t19..21):
#   X -AN- s1 -BN- s2 -CN- s3 -DN- f1 = f1 -CLK- VGND -CLK- f2 = f2 -A- XN -B- f2 -C- XN -D- f2
#   (t5..17, "=" a gate-free stretch): the NOR stack of the complements with its
#   own clocked foot on the left, the four parallel true-input nfets with theirs on
#   the right, the two feet sharing VGND (t11).
# p row: the precharge / cross-coupled block over the feet and the two gate-free
#   stretches, VPWR -X- XN -CLK- VPWR -CLK- X -XN- VPWR (t9..13; the CLK gates share
#   their poly with the feet); inverter pfets over their nfets.
# Every input has a gate on each side of the block (its inverter outside, its tree
# gate inside), so four input nets cross it on met2; X and f2 are kept off met2:
#   li1 bar at y 0.85 over the n row from X's drain (t5) to t12, with a riser to
#   the X pull-up's gate (g10, lo) and an mcon where X's met1 column goes up to
#   the p drain (t12); li1 bar at y 0.85 joining f2 (t13, t15, t17).  Only the
#   gate-free stubs lie under the bars (they end at 0.595, 0.17 below).
#   CLK: the two adjacent CLK gates (g11 hi, g12 lo) joined by a li1 riser on t11.
mf::begin me_err4_1 23

mf::chain n 1 0.42 {AN {A eval} VGND {B eval} BN}
mf::chain n 5 0.635 {X {AN eval} s1 {BN eval} s2 {CN eval} s3 {DN eval} f1 - f1 {CLK eval} VGND {CLK eval} f2 - f2 {A eval} XN {B eval} f2 {C eval} XN {D eval} f2}
mf::chain n 19 0.42 {CN {C eval} VGND {D eval} DN}
mf::chain p 1 0.52 {AN {A pullup} VPWR {B pullup} BN}
mf::chain p 9 0.42 {VPWR {X pullup} XN {CLK precharge} VPWR {CLK precharge} X {XN pullup} VPWR}
mf::chain p 19 0.52 {CN {C pullup} VPWR {D pullup} DN}

foreach {t row} {2 n 11 n 20 n 2 p 9 p 11 p 13 p 20 p} { mf::tie $t $row }

# X: li1 bar at 0.85 from t5 to t12, riser to the X gate contact (g10, lo)
mf::access_li 5 n 0.85
mf::wire locali 0.17 [list [mf::x 5] 0.85 [mf::x 12] 0.85]
mf::pad 10 lo
mf::wire locali 0.17 [list [mf::gx 10] 0.85 [mf::gx 10] 1.19]
# f2: li1 bar at 0.85 over t13..t17
foreach t {13 15 17} { mf::access_li $t n 0.85 }
mf::wire locali 0.17 [list [mf::x 13] 0.85 [mf::x 17] 0.85]
# CLK: g11 (hi) and g12 (lo) contacts joined on column 11
mf::pad 11 hi R; mf::pad 12 lo L
mf::wire locali 0.17 [list [mf::x 11] 1.19 [mf::x 11] 1.62]

mf::net X   [mf::at_li 12 0.85] [mf::at_term 12 p]
mf::net XN  [mf::at_term 10 p] [mf::at_pad 13 hi] [list {14 0.51 term n}] [list {16 0.51 term n}]
mf::net AN  [mf::at_term 1 n] [mf::at_term 1 p] [mf::at_pad 6 lo]
mf::net BN  [mf::at_term 3 n] [mf::at_term 3 p] [mf::at_pad 7 hi]
mf::net CN  [mf::at_term 19 n] [mf::at_term 19 p] [mf::at_pad 8 lo]
mf::net DN  [mf::at_term 21 n] [mf::at_term 21 p] [mf::at_pad 9 hi]
mf::net A   [mf::at_pad 2 lo] [mf::at_pad 14 lo]
mf::net B   [mf::at_pad 3 hi] [mf::at_pad 15 hi]
mf::net C   [mf::at_pad 16 lo] [mf::at_pad 20 lo]
mf::net D   [mf::at_pad 17 hi] [mf::at_pad 21 hi]
mf::route

mf::pin_pad A input signal 2
mf::pin_pad B input signal 3
mf::pin_pad C input signal 20
mf::pin_pad D input signal 21
# CLK: the riser on column 11 (holds the 1.53 grid point)
mf::pin CLK input signal [expr {[mf::x 11] - 0.085}] 1.105 [expr {[mf::x 11] + 0.085}] 1.705
mf::pin_term X output signal 5 n
mf::pin_term X_N output signal 14 n
mf::finish $outdir
