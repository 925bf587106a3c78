# me_edff_1 design note

## Function

Positive-edge error flop (Razor style), double height (28 sites of
`meterflop_dh`).  Pins CLK D Q ERR (then VPWR VPB VGND VNB).

- Q: D sampled at the rising edge of CLK by a static master-slave flop.
- Shadow latch SH (internal, labelled `SH` for the bench probe): transparent
  while CLK is high, holds while CLK is low, so it holds D as it was at the
  falling edge.
- ERR: 0 while CLK is high (the comparator precharges); while CLK is low
  ERR = Q xor SH (the comparator evaluates at the falling edge).  ERR is valid
  from a CLK->ERR delay after the falling edge to the end of the low phase and is
  cleared by the next rising edge (bench: `flag_valid low`, `flag_rule shadow`).
  Data arriving after the rising edge but before the falling edge is missed by Q,
  caught by SH, and raises ERR for the following low phase; the system then
  replays with SH.  This holds for D rising and for D falling: the shadow latch
  closes after the falling edge for both (measured below), and the bench checks
  each D edge's window against the falling edge.
- Min-delay (hold) constraint: the CLK high width.  A new D must not arrive
  before the falling edge (plus the shadow latch's hold time) that follows the
  rising edge that sampled the previous D, or the shadow latch takes the new
  value and ERR reports a false error.  Short paths must be padded to the CLK
  high width (or the high phase shortened).

## Circuit (54 devices)

Clocks: CLKB = !CLK and CLKBB = !CLKB (lower half, 0.63/0.54) for the main flop;
CLKBB also crosses to the upper half, where CLKB2 = !CLKBB (0.42/0.42) clocks the
shadow latch's p input and n feedback and the comparator.  At the falling edge
CLKB rises, CLKBB falls (the shadow latch's n input closes, its p feedback opens),
then CLKB2 rises (its p input closes, its n feedback opens, the comparator starts
to evaluate).

Every latch is C2MOS: clocked input inverter, clocked feedback inverter and a
static inverter (chosen over transmission gates because in this generator a
transmission gate puts its input on both sides of the storage node in the two
rows, which left no free columns for the clock gate contacts; the C2MOS form
puts the data input on gates and the storage node in a single column).
- Master (transparent while CLK low): MB = !D (input n gate CLKB, p gate CLKBB),
  feedback from M = !MB on CLK high.
- Slave (transparent while CLK high): S = !M, feedback from SB = !S on CLK low;
  Q = !S (output inverter).
- Shadow latch (transparent while CLK high): SHN = !D (n gate CLKBB, p gate
  CLKB2), feedback from SH = !SHN on CLK low (n gate CLKB2, p gate CLKBB); SH
  equals D.  nfet_01v8 (latch_n) and pfet_01v8_hvt (latch_p) as asked: low
  leakage; it is off the CLK->Q path.  Falling D must pull SHN up through two
  pfet_01v8_hvt in series; with one such stack of 0.42, closed by CLKB (one
  inverter after CLK) like the n input, falling D arriving later than 0.26 ns
  before the falling edge (tt; 0.5 ns at ss) was missed by SH and by ERR while
  rising D was caught until 0.14 ns after it (issue 30).  The p input is now two
  stacks in parallel (MP_HIN/MP_HCK, MP_HIN2/MP_HCK2, W = 0.54) closed by CLKB2, a
  stage later than the n input, and the latch nfets are 0.63 wide against the
  wider p feedback: both D edges are caught until 0.03-0.11 ns after the falling
  edge at every corner (table below).
- Comparator: DCVSL XOR, as cells/me_dcvsl_xor2_1, with A = SB (A_N = S) from the
  main flop and B = SH (B_N = SHN) from the shadow latch: the complementary pairs
  already exist, so no input inverters are needed, and the differential form
  gives a full-swing, glitch-free flag from true/complement inputs with only one
  rail falling per evaluation (dynamic single-ended XOR needs both polarities
  anyway; DCSL/sense-amplifier forms need a timed sense enable).  Precharge pfets
  (gate CLKB2) pull X and XN high while CLK is high; the split clocked foot
  (gate CLKB2) evaluates while CLK is low; the cross-coupled pfets hold the
  high rail (static after evaluation).  XN is the XNOR rail (falls when
  SB != SH); ERR = !XN.  The foot opens with the last input device of the
  shadow latch closing (both on CLKB2): ERR equals Q xor SH for every arrival,
  also the latest ones the latch still takes (checked at 0.02 ns steps around
  the window ends at tt, ss_125C and ff_125C).

## Sizes (L = 0.15 everywhere)

- Main flop master+slave: nfet_01v8 W = 0.55, pfet_01v8 W = 0.54 (one diffusion
  per row; 0.54 is the widest single-row pfet).  Sized up from 0.42 for CLK->Q.
- CLKB and CLKBB inverters: 0.63 / 0.54 (widest single-row devices): CLKB drives
  8 gates in the lower half, CLKBB 6 there and 3 in the upper half.
- Q inverter: nfet 0.63, pfet 0.54 (single finger).
- Shadow latch: nfet_01v8 0.63, pfet_01v8_hvt 0.54 (the widest of each row), the
  p input doubled: the late end of the ERR window (above).
- CLKB2 inverter, ERR inverter: 0.42 / 0.42.
- DCVSL tree and feet: nfet_01v8_lvt W = 0.50 (three in series; as the library's
  comparator).  Precharge and cross-coupled pfets: pfet_01v8 W = 0.42.

## Measured (extraction with R and C; characterizer and bench of this build)

Characterizer (flow/char/flop.tcl, slew 0.06 ns, 3 fF; kit dfxtp_1 by the same
script, reports/flops.md) and flop bench (flow/benches/flop.tcl, 0.1 ns edges):

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK->Q rise / fall | 470 / 358 ps | 671 / 518 ps |
| kit dfxtp_1, same script | 336 / 317 ps | |
| CLK fall -> ERR rise / CLK rise -> ERR clear | 643 / 577 ps | 954 / 861 ps |
| bench: latest D arrival Q takes (D rising / falling) | -68 / -86 ps | -115 / -127 ps |
| bench: ERR window, D rising | -62 .. +2066 ps | -109 .. +2066 ps |
| bench: ERR window, D falling | -78 .. +2090 ps | -117 .. +2107 ps |

Both D edges' windows at seven corners (the stimulus of shared case c-01, bisected
to 6 ps on this extraction; last flagged arrival after the rising edge, the
falling edge at +2.000 ns): D rising / falling +2.063 / +2.094 (tt), +2.063 /
+2.106 (ss_100C), +2.050 / +2.113 (ss_125C), +2.094 / +2.088 (sf), +2.038 /
+2.100 (fs), +2.056 / +2.075 (ff_n40C), +2.031 / +2.075 (ff_125C).  Before the
mend of issue 30 (26 sites, one p input stack closed by CLKB): D falling ended at
+1.74 (tt) and +1.48 (ss) while D rising reached +2.14.

What the mend cost (tt, against the 26-site cell): two sites (65.06 -> 70.07 um2),
two devices, CLK->Q rise +31 ps (439 -> 470; CLKBB now also clocks the upper half)
while CLK->Q fall is 43 ps faster (401 -> 358), CLK fall -> ERR +147 ps and ERR
clear +206 ps (the comparator now runs on CLKB2, two stages after CLKB), setup
+17 / +47 ps (rising / falling data), D capacitance 7.70 -> 8.74 fF, energy per
cycle 112.1 -> 117.1 fJ.

Area: 28 double-height sites (12.88 x 5.44 um = 70.07 um2); the goal of 16
sites is missed by 12 sites (+75 %).  The CLK->Q goal (1.1 x kit) is missed by
40 % / 13 % (tt rise / fall).

Router access: the CLK gate contact (gate 22, lower half) sits under the met1 of S
(column 21) and CLKB (column 22), 0.14 um apart, where no mcon fits; OpenROAD's
detailed router found no access point in some placements (DRT-0073).  Its li1 bar
runs on to column 27, where the lower half has no diffusion and met1 and met2 are
free from rail to rail (the met2 verticals of S and SB to the upper half take
columns 25 and 26); the CLK pin is that bar (9.805-12.735 um at y 1.19).
