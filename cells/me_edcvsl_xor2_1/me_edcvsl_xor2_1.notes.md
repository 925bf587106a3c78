# me_edcvsl_xor2_1 design note

Topology (study 3.5, EDCVSL type II, Fig. 18/19; the figures are not in the
text, so the circuit is rebuilt from the description: precharge M1/M2,
feedback M3/M4, M5 between an output and the tree with the "intermediate node"
at its source, clocked M7/M8, single transistor M9 gated by that node):

- X_N rail: X_N -MSW(gate X)- N -XOR tree- f1 -MFOOT(CLK)- VGND.  The tree is
  N -A- q1 -B_N- f1 and N -A_N- q2 -B- f1; it conducts when A != B.
- X rail (the "single transistor" rail): X -MR_XN(gate X_N)- m1 -MR_CLK(CLK)- m2
  -MR_N(gate N)- VGND.  MR_N replaces the whole complementary (XNOR) tree: N
  stays high when the tree is off (A = B), so X falls; N is pulled down by the
  tree when A != B, so MR_N turns off and X stays high.
- MPRE_X / MPRE_XN: clocked precharge pfets; MFB_X / MFB_XN: cross-coupled
  feedback pfets (gate on the other output).  A_N and B_N come from two
  inverters inside the cell.
- Study-to-cell names: M1/M2 = MPRE_X/MPRE_XN, M3/M4 = MFB_X/MFB_XN, M5 = MSW,
  M6 = MR_XN, M7 = MFOOT, M8 = MR_CLK, M9 = MR_N.  Assumptions where the text
  is silent: M5's gate is X (cross-coupled, as in DCSL) and the 11th nfet (M6)
  is an X_N-gated nfet at the top of the X rail; M9 is placed at the bottom of
  its rail (source on VGND) rather than in the middle: N is precharged only to
  VDD - Vt through MSW (about 1.0 V at ss), and with its source on ground MR_N
  gets all of it (schematic-level sweep: X fall at ss 330 ps at the bottom
  against 580 ps in the middle, same widths).

Both outputs high while CLK is low: MPRE_X and MPRE_XN are on, both feet
(MFOOT, MR_CLK) are off, so nothing pulls X or X_N down; MSW (gate X = 1)
recharges N, and through the input devices that are on, the tree's internal
node, to VDD - Vt, so every case starts from the same charged state.

The race the type II has, and how it is handled: when A != B, N starts high, so
MR_N conducts for the first tens of ps of evaluate and X dips before the tree
has pulled N below MR_N's threshold.  The X rail is kept at 0.42 um (three in
series) and the tree at the row maximum, so the dip stays small; MR_XN turns
off as X_N falls, and MFB_X (gate X_N) restores X.  Measured on the R+C
extraction with the bench load: X dips to 1.53 V at tt (1.8 V) and 1.42 V at ss
(1.6 V), recovered long before the sample; the load inverter's output moves by
less than 1 mV.  After evaluate the cell is static: the low output is held by
its rail, the high one by its feedback pfet; when X has fallen (A = B), MSW is
off, so X_N is cut from N and a glitch on A or B later in evaluate cannot
discharge X_N (noise margin below).

Sizes (L = 0.15 um everywhere, 1.8 V):
- MT_A, MT_A_N, MT_B, MT_B_N, MFOOT: nfet_01v8_lvt, W = 0.635 um (the row
  maximum for one device).  X_N discharges through four in series (MSW, two
  tree devices, foot), and the tree must win the race against MR_N above; lvt
  for the 1.6 V corner.  Wider would need a second finger per device (a
  schematic-level check with doubled tree width cut the X dip only from 0.18 to
  0.15 V, not worth 5 more devices and ~5 sites).
- MINB_N: nfet_01v8_lvt, W = 0.635 um: it sits in the tree's diffusion (one
  width per chain); it drives B_N into two gates, so the extra width only
  shortens the setup time.
- MSW: nfet_01v8_lvt, W = 0.42 um: it precharges N and isolates X_N from N once
  X is low; narrow so that it feeds less of X_N's charge into N while the tree
  pulls N down.  0.42 um is the smallest width the lvt model has a bin for
  (0.36 um makes ngspice fail: no model); the same holds for every lvt device.
- MR_XN, MR_CLK, MR_N: nfet_01v8_lvt, W = 0.42 um: the single-transistor rail.
  Widening it speeds up the X fall but deepens the X dip in the A != B cases
  (schematic level, all three at 0.635 um: dip 0.27 V instead of 0.18 V at tt,
  X fall 158 instead of 234 ps); 0.42 um keeps the dip near 10 % of VDD.
- MINA_N: nfet_01v8_lvt, W = 0.42 um, in the X rail's diffusion (shares VGND
  with MR_N).
- MPRE_X, MPRE_XN: pfet_01v8, W = 0.52 um: one diffusion with the feedback
  pfets; 0.52 um gives a precharge width of 0.48 / 0.61 ns (tt / ss), half the
  1 ns bound, for little extra CLK load.
- MFB_X, MFB_XN: pfet_01v8, W = 0.52 um: they are off at the start of evaluate
  (both outputs high) and turn on only when the other output has fallen, so
  they never fight the falling side; wider restores the X dip sooner.
- MINA_P, MINB_P: pfet_01v8, W = 0.52 um (as the example cell): they settle A_N
  and B_N during precharge; their delay is part of the setup time.

Device count: 11 nfet + 6 pfet = 17, equal to the study's count for EDCVSL in
Table 20 (11 NMOS, 6 PMOS, 17).  Cell: 20 sites (9.20 x 2.72 um).  Layout:
three n diffusions (tree + foot + B inverter as one Euler path with f1 at both
ends; A inverter + X rail; the switch MSW) and three p diffusions; the feedback
pfets share their poly with MR_XN and MSW; B, CLK and X gate pairs are joined
with li1 bars, the router wires the rest.
Pin access (for OpenROAD): the B bar between gates 5 and 7 lies under met1 and
met2 that are taken (CLK and the OBS straps), so OpenROAD's detailed router
found no access point on it (DRT-0073 in the demonstration block).  B therefore
also has a met1 column at the right end (column 18), joined to the bar by its
own met2 strap, where met2 is free from its via to the cell edge; two sites
were added at the right (18 -> 20), nothing else moved.  The block acc8 routes
B of u_c7 to it.  The figures below were measured on the 18-site cell; the
Liberty and datasheet are from the 20-site cell (B gains the strap's
capacitance).

Measured (make CELL=me_edcvsl_xor2_1 check, R+C extraction, bench load 4 fF +
kit inv_1):
- CLK-to-output (study bench), tt 27 C 1.8 V: X_N fall 216 / 218 ps (AB=01/10),
  X fall 258 / 252 ps (AB=00/11); ss 100 C 1.6 V: X_N 393 / 395 ps, X 546 /
  496 ps.  The X rail is the slow side (its gate N is only VDD - Vt).
- Energy per cycle 66.7 fJ (tt) / 49.3 fJ (ss); leakage with CLK high 0.07 to
  0.17 nA (tt), 0.63 to 1.48 nA (ss).
- Margins: held-high node after 1 us 1.795 V (tt) / 1.592 V (ss); charge
  sharing worst droop 200 mV (tt, 01->10) / 101 mV (ss), 0.8 V above the next
  stage's trip point; the largest harmless 0.2 ns input pulse is the full
  swing (1.79 / 1.59 V); precharge width 0.48 / 0.61 ns.
