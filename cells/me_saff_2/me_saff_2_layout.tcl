# Layout of me_saff_2: sense-amplifier flop, double Q/Q_N drive, double height, 12 sites.
# Lower half: the sense amplifier (me_saff_1's saff_lower_half.tcl).
# Upper half: NAND SR latch with every device doubled (twice the drive of me_saff_1),
# the D_N inverter at the end of the same diffusions (it shares their last VGND/VPWR).
mf::begin me_saff_2 12 2
source [cell_dir me_saff_1]/saff_lower_half.tcl

mf::half upper
# NAND SR latch, every device doubled (two fingers), then the inverter; one diffusion per row:
# n VGND -Q_N- m1 -SN- Q -SN- m1b -Q_N- VGND -Q- m2 -RN- Q_N -RN- m2b -Q- VGND -D- DN
# p VPWR -Q_N- Q -SN- VPWR -SN- Q -Q_N- VPWR -Q- Q_N -RN- VPWR -RN- Q_N -Q- VPWR -D- DN
mf::chain n 1 0.55 {VGND {Q_N logic_n} m1 {SN logic_n} Q {SN logic_n} m1b {Q_N logic_n} VGND {Q logic_n} m2 {RN logic_n} Q_N {RN logic_n} m2b {Q logic_n} VGND {D logic_n} DN}
mf::chain p 1 0.54 {VPWR {Q_N logic_p} Q {SN logic_p} VPWR {SN logic_p} Q {Q_N logic_p} VPWR {Q logic_p} Q_N {RN logic_p} VPWR {RN logic_p} Q_N {Q logic_p} VPWR {D logic_p} DN}
foreach {t row} {1 n 5 n 9 n 1 p 3 p 5 p 7 p 9 p} { mf::tie $t $row }
mf::probe DN 10 n
# the two SN gates (3 hi, 4 lo) and the two RN gates (7 hi, 8 lo) joined on li1
mf::pad 3 hi L; mf::pad 4 lo
mf::wire locali 0.17 [list [mf::gx 3] 1.62 [mf::gx 3] 1.19 [mf::gx 4] 1.19]
mf::pad 7 hi L; mf::pad 8 lo
mf::wire locali 0.17 [list [mf::gx 7] 1.62 [mf::gx 7] 1.19 [mf::gx 8] 1.19]
set SN_up [list [concat [mf::at_li 3 1.19] [mf::at_li 2 1.62]]]
set RN_up [list [concat [mf::at_li 7 1.19] [mf::at_li 6 1.62]]]
set Q_up  [list [mf::at_term 3 n] [mf::at_term 2 p] [mf::at_term 4 p] [lrange [mf::at_pad 6 lo] 0 0] [mf::at_pad 9 hi]]
set Q_N_up [list [mf::at_term 7 n] [mf::at_term 6 p] [mf::at_term 8 p] [lrange [mf::at_pad 2 lo] 0 0] [mf::at_pad 5 hi]]
set D_up  [list [mf::at_pad 10 lo]]
set DN_up [list [mf::at_term 10 n] [mf::at_term 10 p]]

# the tracks of the plan that fits
foreach {n lower upper} {X2 0.51 {} X1 0.85 {} F 0.85 {} CLK 1.19 {} Q {} 0.51 Q_N {} 2.21
                         SN 2.21 1.19 RN 1.53 0.85 D 1.87 1.19 DN 1.19 0.51} { mf::prefer $n $lower $upper }
saff_route

mf::half upper
mf::pin_term Q output signal 3 n
mf::pin_term Q_N output signal 7 n
mf::half lower
mf::finish $outdir
