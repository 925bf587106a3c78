# me_edff_1 design note

## Function

Positive-edge error flop (Razor style), double height (24 + 2 sites: 26 sites of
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
  replays with SH.
- Min-delay (hold) constraint: the CLK high width.  A new D must not arrive
  before the falling edge (plus the shadow latch's hold time) that follows the
  rising edge that sampled the previous D, or the shadow latch takes the new
  value and ERR reports a false error.  Short paths must be padded to the CLK
  high width (or the high phase shortened).

## Circuit (52 devices)

Clocks: CLKB = !CLK (lower half, 0.63/0.54), CLKBB = !CLKB (lower half,
0.63/0.54) for the main flop, CLKBB2 = !CLKB (upper half, 0.42/0.42) for the
shadow latch, so that only CLKB crosses between the halves.

Every latch is C2MOS: clocked input inverter, clocked feedback inverter and a
static inverter (chosen over transmission gates because in this generator a
transmission gate puts its input on both sides of the storage node in the two
rows, which left no free columns for the clock gate contacts; the C2MOS form
puts the data input on gates and the storage node in a single column).
- Master (transparent while CLK low): MB = !D (input n gate CLKB, p gate CLKBB),
  feedback from M = !MB on CLK high.
- Slave (transparent while CLK high): S = !M, feedback from SB = !S on CLK low;
  Q = !S (output inverter).
- Shadow latch (transparent while CLK high): SHN = !D (n gate CLKBB2, p gate
  CLKB), feedback from SH = !SHN on CLK low; SH equals D.  nfet_01v8 (latch_n)
  and pfet_01v8_hvt (latch_p) as asked: low leakage; it is off the CLK->Q path.
- Comparator: DCVSL XOR, as cells/me_dcvsl_xor2_1, with A = SB (A_N = S) from the
  main flop and B = SH (B_N = SHN) from the shadow latch: the complementary pairs
  already exist, so no input inverters are needed, and the differential form
  gives a full-swing, glitch-free flag from true/complement inputs with only one
  rail falling per evaluation (dynamic single-ended XOR needs both polarities
  anyway; DCSL/sense-amplifier forms need a timed sense enable).  Precharge pfets
  (gate CLKB) pull X and XN high while CLK is high; the split clocked foot
  (gate CLKB) evaluates while CLK is low; the cross-coupled pfets hold the
  high rail (static after evaluation).  XN is the XNOR rail (falls when
  SB != SH); ERR = !XN.  Because the shadow latch closes on CLKBB2 = CLK
  delayed by two inverters and the foot opens on CLKB, the comparator inputs are
  stable before evaluation starts for D stable at the falling edge.

## Sizes (L = 0.15 everywhere)

- Main flop master+slave: nfet_01v8 W = 0.55, pfet_01v8 W = 0.54 (one diffusion
  per row; 0.54 is the widest single-row pfet).  Sized up from 0.42 for CLK->Q.
- CLKB and CLKBB inverters: 0.63 / 0.54 (widest single-row devices): CLKB drives
  14 gates in both halves.
- Q inverter: nfet 0.63, pfet 0.54 (single finger).
- Shadow latch: nfet_01v8 0.42, pfet_01v8_hvt 0.42 (minimum): not timing critical.
- CLKBB2 inverter, ERR inverter: 0.42 / 0.42.
- DCVSL tree and feet: nfet_01v8_lvt W = 0.50 (three in series; as the library's
  comparator).  Precharge and cross-coupled pfets: pfet_01v8 W = 0.42.

## Measured (extraction with R and C, own deck, 0.1 ns edges, 5 fF on Q and ERR)

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK->Q rise / fall | 439 / 405 ps | 637 / 590 ps |
| kit dfxtp_1, same deck | 336 / 318 ps | 533 / 511 ps |
| ratio | 1.31 / 1.27 | 1.20 / 1.15 |
| CLK fall -> ERR rise | 477 ps | |
| flop bench: latest D arrival Q takes | -45 ps (setup 45 ps) | -80 ps |
| flop bench: ERR window | -39 ps .. +2131 ps from the rising edge | -78 .. +2148 ps |

Area: 26 double-height sites (11.96 x 5.44 um = 65.1 um2); the goal of 16
sites is missed by 10 sites (+62 %).  The CLK->Q goal (1.1 x kit) is missed by
19 % / 15 % (tt rise / fall) and 9 % / 5 % at ss.

Router access: the CLK gate contact (gate 22, lower half) sits under the met1 of S
(column 21) and CLKB (column 22), 0.14 um apart, where no mcon fits; OpenROAD's
detailed router found no access point in some placements (DRT-0073).  Its li1 bar
now runs on to column 25, where the lower half has no diffusion and met1 and met2
are free from rail to rail; the CLK pin is that bar (9.805-11.815 um at y 1.19).
