# Layout of me_dlymon_1: canary delay element X = A delayed, 6 sites, single height.
# Two inverting stages (even count, X = A): stage 1 a stack of two series nfets
# and two series pfets on A (the slow stage), stage 2 a plain inverter that
# drives the output.  One diffusion per row, the rail terminal shared:
# n row: O1 {A} n1 {A} VGND {O1} X ;  p row: O1 {A} p1 {A} VPWR {O1} X
# A's two gate contacts (columns 2 lo, 3 hi) are joined by the router.
mf::begin me_dlymon_1 6

mf::chain n 1 0.42 {O1 {A latch_n} n1 {A latch_n} VGND {O1 latch_n} X}
mf::chain p 1 0.42 {O1 {A pullup} p1 {A pullup} VPWR {O1 pullup} X}
foreach {t row} {3 n 3 p} { mf::tie $t $row }

mf::net A  [mf::at_pad 2 lo] [mf::at_pad 3 hi]
mf::net X  [mf::at_term 4 n] [mf::at_term 4 p]
mf::net O1 [mf::at_term 1 n] [mf::at_term 1 p] [mf::at_pad 4 lo]
mf::route

mf::pin_pad A input signal 2
mf::pin_term X output signal 4 n
mf::finish $outdir
