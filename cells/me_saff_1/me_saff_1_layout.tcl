# Layout of me_saff_1: sense-amplifier flop, double height, 12 sites.
# Lower half: the sense amplifier (saff_lower_half.tcl).
# Upper half: NAND SR latch (n row Q -SN- m1 -Q_N- VGND -Q- m2 -RN- Q_N, p row
# VPWR -SN- Q -Q_N- VPWR -Q- Q_N -RN- VPWR) and the D_N inverter (columns 9-10).
mf::begin me_saff_1 12 2
source [cell_dir me_saff_1]/saff_lower_half.tcl

mf::half upper
mf::chain n 1 0.55 {Q {SN logic_n} m1 {Q_N logic_n} VGND {Q logic_n} m2 {RN logic_n} Q_N}
mf::chain p 1 0.54 {VPWR {SN logic_p} Q {Q_N logic_p} VPWR {Q logic_p} Q_N {RN logic_p} VPWR}
mf::chain n 9 0.42 {VGND {D logic_n} DN}
mf::chain p 9 0.42 {VPWR {D logic_p} DN}
foreach {t row} {3 n 1 p 3 p 5 p 9 n 9 p} { mf::tie $t $row }
mf::probe DN 10 n
set SN_up [list [mf::at_pad 2 lo]]
set RN_up [list [mf::at_pad 5 hi]]
set Q_up  [list [mf::at_term 1 n] [mf::at_term 2 p] [mf::at_pad 4 lo]]
set Q_N_up [list [mf::at_term 5 n] [mf::at_term 4 p] [mf::at_pad 3 hi]]
set D_up  [list [mf::at_pad 10 lo]]
set DN_up [list [mf::at_term 10 n] [mf::at_term 10 p]]

# the tracks of the plan that fits
foreach {n lower upper} {X2 0.51 {} X1 0.85 {} F 0.85 {} CLK 1.19 {} Q {} 0.51 Q_N {} 2.21
                         SN 2.21 1.19 RN 1.53 0.51 D 1.87 0.85 DN 1.87 0.85} { mf::prefer $n $lower $upper }
saff_route

mf::half upper
mf::pin_term Q output signal 1 n
mf::pin_term Q_N output signal 5 n
mf::half lower
mf::finish $outdir
