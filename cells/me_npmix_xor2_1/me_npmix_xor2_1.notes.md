# me_npmix_xor2_1 design note

Topology (study 3.6, NP-mixed DCVSL; Fig. 21 is not in the text, so the cell
is rebuilt from the description): the conventional DCVSL XOR2 tree with every
complemented-input nfet replaced by a pfet driven by the true input, so no
input inverters.  Shared tree, clocked foot MFOOT (f):
f -MN_A(A)- n1, f -MP_A(A, pfet)- n2; n1 -MN_X_B(B)- X, n1 -MP_XN_B(B, pfet)- X_N;
n2 -MN_XN_B(B)- X_N, n2 -MP_X_B(B, pfet)- X.  X_N falls when A != B, X when
A = B.  Precharge MPRE_X/MPRE_XN (CLK), cross-coupled keepers MKP_X/MKP_XN.

Full swing: every path of the tree holds one pfet (AB=00 two), and a pfet
passing a low level stops near |Vtp| (with its body on VPWR), so the tree alone
leaves the falling output around 0.6-1 V, not below the bench's 0.2 VDD.
Remedy chosen: a cross-coupled nfet pull-down on each output gated by the other
output (MKN_X: X -gate X_N- f, MKN_XN), sourced on the clocked foot node f, not
on VGND (on VGND both would fight the precharge while CLK is low).  At the
start of evaluate both are on; the tree's extra current decides which output
falls first, that output turns the other side's pull-down off and the other
side's keeper pfet on, and its own pull-down (gate still high) completes the
low level to 0 V.  The price is a dip on the output that stays high (the race);
measured below.  The reduced-swing alternative was not taken because the
comparator bench requires the low output below 0.2 VDD.

Device count: 13 (6 nfet + 7 pfet), against the study's 17 (8 NMOS, 9 PMOS) for
NP-mixed; no input inverters, one foot shared by tree and pull-downs.

Sizes (L = 0.15 um everywhere; schematic-level sweep, then extracted checks):
- MFOOT, MN_A, MN_X_B, MN_XN_B: nfet_01v8_lvt W = 0.635 um (the n row's maximum
  for one device): the tree must outpace the cross-coupled pull-downs; the
  width changed the delay only by ~10 % (0.42 -> 0.635 at schematic level), so
  no second finger.
- MP_A, MP_X_B, MP_XN_B: pfet_01v8 W = 0.545 um (the p row's maximum): the slow
  part of the tree (pfet passing a low level).
- MPRE_X, MPRE_XN: pfet_01v8 W = 0.545 um: same diffusion as the tree pfets
  (one width per chain); precharge width 0.52 / 0.65 ns (tt / ss), bound 1 ns.
- MKN_X, MKN_XN: nfet_01v8 (std Vt) W = 0.42 um: small and higher Vt than the
  tree so they follow, not lead, the decision (0.36 um has no model bin in this
  setup: ngspice failed).
- MKP_X, MKP_XN: pfet_01v8_hvt W = 0.42 um (minimum): off while both outputs
  are high, they only restore the high side after the dip and hold it.

Layout: 16 sites (7.36 x 2.72 um).  See the header of the layout script for
the columns; a gate-free stretch (n1 = n1 in the n row, n2 = n2 in the p row)
gives the B and A gate contacts room; the last column is left empty (a
diffusion there is too close to a neighbour's tap: diff/tap.3).

Measured (make CELL=me_npmix_xor2_1 check, R+C extraction, bench load 4 fF +
kit inv_1):
- CLK-to-output, tt 27 C 1.8 V: X_N fall 337 / 227 ps (AB=01/10), X fall
  206 / 201 ps (AB=00/11); ss 100 C 1.6 V: X_N 705 / 387 ps, X 366 / 345 ps.
  AB=01 (path X_N -nB- n2 -pA- f) is the slowest.
- Energy per cycle 68.6 fJ (tt) / 54.6 fJ (ss).
- Margins: charge sharing / race dip, worst AB 00->01: high node min 1.129 V
  (tt, trip 0.797 V) and 1.035 V (ss, trip 0.733 V); keeper after 1 us:
  1.795 V (tt), 1.367 V (ss, bound 1.28 V: thin; the hvt keeper against the lvt
  tree's leakage at 100 C); noise 1.385 / 1.419 V; precharge 0.517 / 0.653 ns.
- Leakage figure for AB=10 in the bench (30 uA tt) is an operating point that
  lands in the wrong latch state (X 0.05 V, X_N 1.32 V): the DC sweep has no
  precharge between cases; the other cases read 0.07-0.13 nA (tt).
