# me_canary_1: positive-edge canary flop (WARN), double height, 27 sites

## Function and pins
Pins: CLK D Q WARN VPWR VPB VGND VNB.
- Q = D sampled at the rising CLK edge (static C2MOS master-slave flop, me_edff_1's lower half).
- A canary latch samples DDN, D inverted and delayed by a built-in delay line, on the
  same edge (transparent while CLK is low, like the master). Its node CQ equals the
  delayed D.
- WARN is 0 while CLK is low (comparator precharged). While CLK is high, WARN =
  M xor CQ: it rises in the high phase after an edge at which D arrived so late that
  the master still took it but the delayed copy did not (Q is right; the margin is
  less than the built-in delay). WARN is valid at the end of the high phase
  (flag_valid high) and is cleared by the falling edge. Rule: canary; probe: CQ.

## Circuit (56 devices)
- Lower half (as me_edff_1): CLKB = !CLK (n 0.63 / p 0.54), CLKBB = !CLKB (0.63/0.54);
  master X=D, Y=MB, Z=M, CI=CLKB; slave X=M, Y=S, Z=SB, CI=CLKBB (logic n 0.55 /
  p 0.54); Q = !S (0.63/0.54). WARN = !XN (0.42/0.42 minimum inverter) at the right end.
- Delay line (upper half): DDN = !D, one minimum inverter (n 0.42, p 0.42) stacked three
  high. One stage (odd polarity) instead of two inverters saves the columns that keep the
  cell within the latch-up tap distance of the DRC array; the polarity is undone in the
  canary latch (X = DDN gives Y = CQ = D).
- Canary latch: C2MOS, X=DDN, Y=CQ, Z=CQN, CI=CLKB, CF=CLKBB; latch_n nfet_01v8 0.42,
  latch_p pfet_01v8_hvt 0.42 (minimum; hvt for leakage; it only drives the comparator).
- Comparator: dynamic DCVSL XOR (as me_dcvsl_xor2_1 / me_edff_1): lvt tree 0.50
  (nfet_01v8_lvt, above the 0.42 bin minimum for speed and matching)
  XN-CQN-n1, X-CQ-n1, XN-CQ-n2, X-CQN-n2, n1-M-f1, n2-MB-f2, two feet on CLKBB;
  precharge pfets (pfet_01v8 0.42) on CLKBB and cross-coupled pull-ups (0.42).
  XN falls when CQ != M, X when they match. Clocked by CLKBB (CLK delayed by two
  inverters) so evaluation starts only after the master has closed on CLKB: a DCVSL
  rail that falls on a transient master value cannot recover.
  Topology choice: DCVSL gives both polarities and a monotonic, self-latching rail
  during the whole high phase; the inputs (master and canary latch) are static while
  CLK is high, which is exactly what a dynamic comparator needs.
- CLKB and CLKBB come from the lower half (no second clock buffer): the upper half adds
  ~5 gates to CLKBB, which slows CLK->Q rise by ~75 ps against me_edff_1.

## Layout
Lower half: me_edff_1's (columns 1-22) + WARN inverter (24-25). Upper: delay line
(1-4), canary latch (6-13), comparator (15-25). Cross-rail nets: CLKB, CLKBB, D, M, MB,
XN (verticals at columns 0, 1, 2, 19, 25, 24). 27 sites = 12.42 x 5.44 um (67.6 um2).
A 34-site arrangement (delay line + CLKBB2/WARN inverters in the upper half) routed but
failed Magic LU.2/LU.3 in the abutment array: two abutting 34-site cells put
diffusions more than 15 um from any tap. Diffusions must stay within ~13.5 um of the
cell's left edge (last terminal column <= 28).

## Measured (extracted R+C, flop bench, 4 fF + inv_1 load, 0.1 ns edges)
| corner | CLK->Q fall | CLK->Q rise | latest D Q takes | WARN window | 
|---|---|---|---|---|
| tt_025C_1v80 | 348 ps | 527 ps | -86 ps | -329..-82 ps (247 ps) |
| ss_100C_1v60 | 504 ps | 751 ps | -145 ps | -648..-141 ps (507 ps) |
Built-in delay: the warning window width above (247 ps tt, 507 ps ss). The delay line
alone (D -> DDN, CLK low, own deck on the pex netlist): tt 92 ps (DDN fall) / 231 ps
(DDN rise); ss 149 / 316 ps; D -> CQ: tt 452 / 375 ps, ss 761 / 584 ps (rise/fall).
The window is larger than the ~100-150 ps first asked for (the three-high pfet stack
and the hvt latch pfets are slow); a two-high stage would shorten it.
