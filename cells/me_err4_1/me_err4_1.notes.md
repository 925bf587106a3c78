# me_err4_1 design note

Topology: dynamic DCVSL, as me_dcvsl_xor2_1, with an OR4/NOR4 pair of trees.
X and X_N are the precharged nodes (MPRE_X, MPRE_XN, CLK), held by the
cross-coupled pull-ups MPU_X (gate X_N) and MPU_XN (gate X); both are high
while CLK is low.  When CLK rises, X_N falls through the parallel tree
MN_XN_A..D (true inputs) and its foot MFOOT2 if any input is high; X falls
through the series stack MN_X_AN..DN of the complements and its foot MFOOT1
if all inputs are low.  The complements come from four input inverters
(MINA..MIND).

Why input inverters and a series stack: a DCVSL gate needs a pull-down for
each output, and the NOR side (X low when all inputs are low) can only be built
from nfets on the complemented inputs; the ERR signals arrive single-rail, so
the complements are made in the cell.  They settle during precharge, so their
delay is part of the setup time, not of CLK-to-output (measured: setup up to
66 ps at tt, 78 ps at ss, the falling-input cases, which go through the
inverter).  The alternatives considered: no complement tree at all (a domino
NOR with X = NOT X_N) would leave X low during precharge, against the "both
outputs high in precharge" contract of the comparators; pfet trees on the true
inputs (as me_npmix_xor2_1) need extra pull-downs to reach full swing.

Split foot: one clocked foot per tree (MFOOT1 under the stack, MFOOT2 under
the parallel nfets), sharing their VGND terminal, so that the whole tree is one
diffusion X -AN- s1 -BN- s2 -CN- s3 -DN- f1 = f1 -CLK- VGND -CLK- f2 = f2 -A- X_N
-B- f2 -C- X_N -D- f2 with the two CLK gates adjacent, and the precharge /
cross-coupled pfets sit above the two feet and the two gate-free stretches.  No
keeper beyond the cross-coupled pull-ups: the keeper margin (datasheet) is met.

Layout (27 sites): inverter pairs A,B at the left end and C,D at the right end,
so each input net crosses the pfet block once on met2 (A, B to the parallel
nfets on the right, C_N, D_N to the stack on the left); X and f2 are joined by
li1 bars at y 0.85 over the n row (only gate-free stubs lie under them), and
the two CLK gate contacts by a li1 riser, which keeps the router's met2 tracks
at five nets at most.
Pin access (for OpenROAD): the five met2 tracks are full across the middle of
the cell, and the met2 straps are OBS in the LEF, so a pin's met1 inside the
cell leaves a block router no way out.  Each input therefore also has a met1
column at an end of the cell, joined by its own strap, where met2 is free from
the pin's via to the cell edge: A (column 1, 0.38-1.32) and B (column 1,
1.74-2.34) at the left, CLK (column 23, 0.38-2.34; its strap on the sixth
track, 2.21, from the li1 riser at column 12), C (column 24, 0.38-1.32) and D
(column 25, 0.38-2.00) at the right; A, C, D and CLK leave downwards from
y 0.51, B upwards from y 2.21.  The li1 pin shapes (the gate bars) are
unchanged and hold their grid points; 4 sites were added for the columns (one
at the left, three at the right).

Sizes (L = 0.15 um):
- tree and feet, nfet_01v8_lvt W = 0.635 um (the n row's maximum with one
  contact per terminal): the X side is five nfets in series; lvt and full row
  width keep CLK->X at 134 ps (tt) / 230 ps (ss) at 3 fF.
- precharge and cross-coupled pfets, pfet_01v8 W = 0.42 um (minimum), as in
  me_dcvsl_xor2_1: the measured precharge width is 0.55 / 0.74 ns (tt / ss),
  inside the 1.0 ns bound.
- input inverters: nfet_01v8_lvt W = 0.42 um (lvt has no bin below), pfet_01v8
  W = 0.52 um.
