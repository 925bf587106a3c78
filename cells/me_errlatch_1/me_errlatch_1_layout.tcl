# Layout of me_errlatch_1: sticky error latch, double height, 8 sites.
# Lower half (set stage and keeper): n row lvt S-E-a-CLK-b and the hold nfet
# b-Q-S; p row the hvt keeper VPWR-Q-S on the hold nfet's gate column.
# Upper half (clear and output): n row b-CLR_B-VGND-S-Q (clear foot and output
# nfet share VGND); p row the clear pfet S-CLR_B-VPWR on the foot's column and
# the output pfet as two fingers Q-S-VPWR-S-Q.
mf::begin me_errlatch_1 8 2

mf::half lower
mf::chain n 1 0.42 {S {E eval} a {CLK eval} b}
mf::chain n 5 0.42 {b {Q latch_n} S}
mf::chain p 5 0.42 {VPWR {Q keeper} S}
mf::tie 5 p
set S_lo [list [mf::at_term 1 n] [mf::at_term 6 n] [mf::at_term 6 p]]
set b_lo [list [mf::at_term 3 n] [mf::at_term 5 n]]
set Q_lo [list [mf::at_pad 6 hi]]
set E [mf::at_pad 2 lo]
set CLK [mf::at_pad 3 hi]

mf::half upper
mf::chain n 1 0.63 {b {CLR_B latch_n} VGND {S latch_n} Q}
mf::chain p 1 0.42 {S {CLR_B pullup} VPWR}
mf::chain p 4 0.50 {Q {S pullup} VPWR {S pullup} Q}
foreach {t row} {2 n 2 p 5 p} { mf::tie $t $row }
# the output pfet's two gates: lo and hi contacts joined on li1
mf::pad 5 lo; mf::pad 6 hi
mf::wire locali 0.17 [list [mf::gx 5] 1.19 [mf::gx 5] 1.62 [mf::gx 6] 1.62]
set S_up [list [mf::at_term 1 p] [mf::at_pad 3 hi] [mf::at_li 5 1.62]]
set b_up [list [mf::at_term 1 n]]
set Q_up [list [mf::at_term 3 n] [mf::at_term 4 p] [mf::at_term 6 p]]
set CLR [mf::at_pad 2 lo]

mf::net b {*}$b_lo {*}$b_up
mf::net S {*}$S_lo {*}$S_up
mf::net Q {*}$Q_lo {*}$Q_up
mf::net E $E
mf::net CLK $CLK
mf::net CLR_B $CLR
mf::route

mf::half lower
mf::pin_pad E input signal 2
mf::pin_pad CLK input signal 3
mf::half upper
# CLR_B: the met1 of S and Q covers columns 1 and 2, so the pin's bar runs on li1
# to column 0, whose met1 is free: the placer's router lands there (grid point 4.25)
mf::wire locali 0.17 [list [mf::x 0] 1.19 [mf::gx 2] 1.19]
mf::pin CLR_B input signal [expr {[mf::x 0] - 0.085}] 1.105 [expr {[mf::gx 2] + 0.165}] 1.275
mf::pin_term Q output signal 3 n
mf::half lower
mf::finish $outdir
