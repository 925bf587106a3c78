# me_canary_2: positive-edge canary flop (WARN), twice the Q drive, double height, 27 sites

Same function, pins and timing rule as me_canary_1; the Q output inverter is drawn as two
parallel fingers (n 2 x 0.63, p 2 x 0.54), as me_edff_2 is to me_edff_1.

## Function and pins
Pins: CLK D Q WARN VPWR VPB VGND VNB.
- Q = D sampled at the rising CLK edge (static C2MOS master-slave flop).
- A canary latch samples DDN, D inverted and delayed by a built-in delay line, on the
  same edge (transparent while CLK is low, like the master). Its node CQ equals the
  delayed D.
- WARN is 0 while CLK is low (comparator precharged). While CLK is high, WARN =
  M xor CQ: it rises in the high phase after an edge at which D arrived so late that
  the master still took it but the delayed copy did not (Q is right; the margin is
  less than the built-in delay). WARN is valid at the end of the high phase
  (flag_valid high) and is cleared by the falling edge. Rule: canary; probe: CQ.

## Circuit (58 devices; LVS merges the two Q fingers: 56 after merging)
- Lower half: CLKB = !CLK (n 0.63 / p 0.54), CLKBB = !CLKB (0.63/0.54); master X=D,
  Y=MB, Z=M, CI=CLKB; slave X=M, Y=S, Z=SB, CI=CLKBB (logic n 0.55 / p 0.54);
  Q = !S in two fingers (MN_Q1/MN_Q2 0.63, MP_Q1/MP_Q2 0.54: twice me_canary_1's drive).
  WARN = !XN (n 0.63 / p 0.54): it shares the output diffusion
  (CLKB {CLK} VGND {S} Q {S} VGND {XN} WARN), so it takes that diffusion's widths
  (me_canary_1 had a separate minimum 0.42/0.42 inverter); it drives WARN a little harder.
- Delay line (upper half): DDN = !D, one minimum inverter (n 0.42, p 0.42) stacked three
  high; the canary latch undoes the polarity (X = DDN gives Y = CQ = D).
- Canary latch: C2MOS, X=DDN, Y=CQ, Z=CQN, CI=CLKB, CF=CLKBB; latch_n nfet_01v8 0.42,
  latch_p pfet_01v8_hvt 0.42 (minimum; hvt for leakage; it only drives the comparator).
- Comparator: dynamic DCVSL XOR (as me_dcvsl_xor2_1): lvt tree 0.50,
  XN-CQN-n1, X-CQ-n1, XN-CQ-n2, X-CQN-n2, n1-M-f1, n2-MB-f2, two feet on CLKBB;
  precharge pfets (pfet_01v8 0.42) on CLKBB and cross-coupled pull-ups (0.42).
  XN falls when CQ != M. Clocked by CLKBB so evaluation starts after the master has
  closed. DCVSL chosen for both polarities, a monotonic self-latching rail during the
  high phase, and static inputs while CLK is high.

## Layout
Lower half columns 1-19 as me_canary_1; the right end is one diffusion, terminals 20-24:
CLKB(20) {CLK} VGND(21) {S} Q(22) {S} VGND(23) {XN} WARN(24).
- CLK: pad of gate 21 in column 21 (a tie column: met1 free rail to rail in the lower
  half, for the block router, as me_edff_2).
- S: gates 22 (hi) and 23 (lo) joined on li1, reached at column 23 (tie column).
- XN: gate 24 pad (hi), li1 bar over the WARN terminal to the empty edge column 25,
  where XN's met2 vertical crosses the middle rail.
- Upper half as me_canary_1, except MB: gate 25 pad with a li1 bar to the edge column 26
  (column 25 is left to XN).
Net order unchanged from me_canary_1. 27 sites = 12.42 x 5.44 um (67.6 um2), last
diffusion terminal column 25 (upper), so within the LU.2/LU.3 tap distance in the array.

## Measured (project flop bench, extracted R+C, 0.1 ns edges, bench load)
| corner | CLK->Q fall | CLK->Q rise | latest D Q takes | WARN window |
|---|---|---|---|---|
| tt_025C_1v80 | 361 ps | 505 ps | -86 ps | -329..-86 ps (244 ps) |
| ss_100C_1v60 | 523 ps | 724 ps | -145 ps | -648..-145 ps (503 ps) |
(me_canary_1 on the same bench: tt 348/527, ss 504/751.) At the bench's light load the
second finger's own drain capacitance costs ~13-19 ps on the fall and gains ~22-27 ps on
the rise; its benefit is a higher load (twice the drive current). Heavier-load figures and
leakage were not measured for lack of time.
