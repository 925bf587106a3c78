# Layout of me_saff_2: sense-amplifier flop, double Q/Q_N drive, double height, 12 sites.
# Lower half: the sense amplifier.  n row (lvt), one diffusion with the foot in
# two fingers around a shared VGND:  SN -RN- X1 -D- F -CLK- VGND -CLK- F -DN- X2 -SN- RN
# p row: cross-coupled and precharge pfets on the same gate columns,
#   VPWR -RN- SN . SN -CLK- VPWR -CLK- RN . RN -SN- VPWR   (. = gate-free diffusion)
# Upper half: NAND SR latch with every device doubled (twice the drive of me_saff_1).
mf::begin me_saff_2 12 2

mf::half lower
mf::chain n 1 0.52 {SN {RN sense} X1 {D sense} F {CLK eval} VGND {CLK eval} F {DN sense} X2 {SN sense} RN}
mf::chain p 1 0.42 {VPWR {RN pullup} SN - SN {CLK precharge} VPWR {CLK precharge} RN - RN {SN pullup} VPWR}
mf::chain n 9 0.42 {DN {D logic_n} VGND}
mf::chain p 9 0.42 {DN {D logic_p} VPWR}
foreach {t row} {4 n 1 p 4 p 7 p 10 n 10 p} { mf::tie $t $row }
# the two foot gates: lo and hi contacts joined on li1
mf::pad 4 lo; mf::pad 5 hi
mf::wire locali 0.17 [list [mf::gx 4] 1.19 [mf::gx 5] 1.19 [mf::gx 5] 1.62]
mf::probe SN 1 n
mf::probe RN 7 n
mf::probe DN 9 n
# options narrowed by hand to the plan that fits (the search is then short)
set SN_lo [list [mf::at_term 1 n] [mf::at_term 3 p] [lrange [mf::at_pad 7 hi] 0 0]]
set RN_lo [list [mf::at_term 7 n] [mf::at_term 5 p] [lrange [mf::at_pad 2 lo] 1 1]]
set F_lo  [list [mf::at_term 3 n] [mf::at_term 5 n]]
set D_lo  [list [lrange [mf::at_pad 3 hi] 1 1] [lrange [mf::at_pad 10 lo] 1 1]]
set DN_lo [list [lrange [mf::at_pad 6 lo] 1 1] [mf::at_term 9 n] [mf::at_term 9 p]]
set CLK   [list [lrange [mf::at_pad 4 lo] 0 0]]

mf::half upper
# NAND SR latch, every device doubled (two fingers), one diffusion per row:
# n VGND -Q_N- m1 -SN- Q -SN- m1b -Q_N- VGND -Q- m2 -RN- Q_N -RN- m2b -Q- VGND
# p VPWR -Q_N- Q -SN- VPWR -SN- Q -Q_N- VPWR -Q- Q_N -RN- VPWR -RN- Q_N -Q- VPWR
mf::chain n 1 0.55 {VGND {Q_N logic_n} m1 {SN logic_n} Q {SN logic_n} m1b {Q_N logic_n} VGND {Q logic_n} m2 {RN logic_n} Q_N {RN logic_n} m2b {Q logic_n} VGND}
mf::chain p 1 0.54 {VPWR {Q_N logic_p} Q {SN logic_p} VPWR {SN logic_p} Q {Q_N logic_p} VPWR {Q logic_p} Q_N {RN logic_p} VPWR {RN logic_p} Q_N {Q logic_p} VPWR}
foreach {t row} {1 n 5 n 9 n 1 p 3 p 5 p 7 p 9 p} { mf::tie $t $row }
# the two SN gates (3 hi, 4 lo) and the two RN gates (7 hi, 8 lo) joined on li1
mf::pad 3 hi L; mf::pad 4 lo
mf::wire locali 0.17 [list [mf::gx 3] 1.62 [mf::gx 3] 1.19 [mf::gx 4] 1.19]
mf::pad 7 hi L; mf::pad 8 lo
mf::wire locali 0.17 [list [mf::gx 7] 1.62 [mf::gx 7] 1.19 [mf::gx 8] 1.19]
set SN_up [list [concat [mf::at_li 3 1.19] [mf::at_li 2 1.62]]]
set RN_up [list [concat [mf::at_li 7 1.19] [mf::at_li 6 1.62]]]
set Q_up  [list [mf::at_term 3 n] [mf::at_term 2 p] [mf::at_term 4 p] [lrange [mf::at_pad 6 lo] 0 0] [mf::at_pad 9 hi]]
set QN_up [list [mf::at_term 7 n] [mf::at_term 6 p] [mf::at_term 8 p] [lrange [mf::at_pad 2 lo] 0 0] [mf::at_pad 5 hi]]

# net order matters to the depth-first router: local nets first
# net order matters to the depth-first router
mf::net F   {*}$F_lo
mf::net DN  {*}$DN_lo
mf::net D   {*}$D_lo
mf::net Q   {*}$Q_up
mf::net Q_N {*}$QN_up
mf::net RN  {*}$RN_lo {*}$RN_up
mf::net SN  {*}$SN_lo {*}$SN_up
mf::net CLK {*}$CLK
mf::route

mf::half lower
mf::pin_pad CLK input signal 4
mf::pin_pad D input signal 3
mf::half upper
mf::pin_term Q output signal 3 n
mf::pin_term Q_N output signal 7 n
mf::half lower
mf::finish $outdir
