# me_edfrtp_1 design note

## Status

All checks pass except `drc_magic array`, which fails on **4 latch-up errors (LU.2/LU.3)**.
The cell is 31 sites (14.26 um) wide. In the mixed array context (tap, nand2_1, DH, DH,
tap) two cells that wide leave the far diffusions just over 15 um from a tap. The cell
must be cut to 30 sites or fewer; see "What is missing". The KLayout deck,
taps-only Magic DRC, LVS, ports, abutment, damage and the flop bench (tt, ss) all pass.

## Function

A positive-edge error flop (Razor style) with an asynchronous active-low reset,
double height. Pins: CLK D RESET_B Q ERR, then VPWR VPB VGND VNB.

- Q: D sampled at the rising edge of CLK by a static master-slave flop.
- Shadow latch SH (internal, labelled `SH` for the bench probe): transparent
  while CLK is high and holding while CLK is low, so it keeps D as it was at the
  falling edge.
- ERR is 0 while CLK is high (the comparator precharges). While CLK is low,
  ERR = Q xor SH. ERR is valid from one CLK->ERR delay after the falling edge to the
  end of the low phase. The next rising edge clears it (`flag_valid low`,
  `flag_rule shadow`).
- RESET_B low, asynchronous and dominant: master M = 0, slave S = 1 (Q = 0)
  and shadow SH = 0. The comparator then sees "equal", so ERR = 0. A reset during a
  low phase in which ERR was high also clears ERR: the DCVSL "equal" tree
  flips the cross-coupled pair (own deck, tt, from the schematic: ERR 1.73 V before the reset, 0.0 V after).
  Measured on the extraction: ERR stays below 3 mV through resets in both
  clock phases (tt and ss).
- Min-delay (hold) constraint, as me_edff_1: data must not change from the rising edge until
  the falling edge (plus the shadow hold), except as a late arrival meant to be
  flagged.

## Circuit (62 devices)

This is me_edff_1 (52 devices) with the following changes:
- RST = !RESET_B: an inverter in the lower half, 0.63 / 0.54. It drives 6 gates in both halves.
- In each latch the static inverter Y -> Z becomes **Z = NOR(Y, RST)**: master
  M = NOR(MB, RST), slave SB = NOR(S, RST), shadow SH = NOR(SHN, RST).
  +2 devices per latch. Z has no other driver, so the reset never fights a
  clocked stage (no ratioed fight, no series cut devices). The C2MOS loops
  then set MB = 1, S = 1 and SHN = 1.
  - The slave's Q = !S is valid during reset in both phases. When CLK is high the slave is
    transparent and S = !M = 1, because M is forced to 0. When CLK is low the feedback gives S = !SB = 1.
  - The input stages (the CLK->Q path S -> Q) are unchanged. The series pfet
    of each NOR only slows the rising Z (M: setup; SB, SH: off the Q path).
  - Order of events on a reset: SB and SH fall together (one NOR delay after
    RST), and S and SHN rise one stage later. So neither of the comparator's
    "differ" pairs (SH&S, SHN&SB) conducts during the change.
- SU = !SB: an inverter in the upper half, 0.42 / 0.42. It feeds the comparator's S input, so
  that S does not cross the middle rail. Only CLKB, D, SB and RST cross (4
  verticals, as me_edff_1 had with S). RST replaces S.
- Comparator: the DCVSL XOR of me_edff_1, with inputs (SB, SU) and (SH, SHN),
  unchanged.

## Sizes (L = 0.15)

- Master and slave (including the NOR devices and the Q inverter, which now share
  the flop's diffusion): nfet_01v8 0.55, pfet_01v8 0.54.
- CLKB, CLKBB and RST inverters: 0.63 / 0.54 (one diffusion per row).
- Shadow latch and its NOR: nfet_01v8 0.42, pfet_01v8_hvt 0.42 (latch_n/latch_p, low
  leakage, not timing critical).
- CLKBB2, ERR and SU inverters: 0.42 / 0.42. DCVSL tree and feet: nfet_01v8_lvt 0.50.
  Precharge and cross-coupled pfets: 0.42.

## Layout

31 sites (the width goal was 28 to 32). Column plan: see the header of `me_edfrtp_1_layout.tcl`.
- The slave is drawn mirrored, so its NOR sits next to the master. RST then spans only
  the master region and does not cross the crowded slave columns.
- A one-column diffusion spacer separates the D, RST and S gate contacts.
- The Q inverter shares the flop's diffusion, and its gate bar runs to column 29.
- The NOR RST gates reach free columns on li1 bars (column 7 lower, column 5 upper).

## Measured (own deck, build/me_edfrtp_1/scratch/cmp_*.cir)

Setup: extraction with R and C, 0.1 ns edges, 5 fF on Q and ERR. The kit dfrtp_1
is its Magic extraction (build/kit), run in the same deck.

| figure | tt_025C_1v80 | ss_100C_1v60 |
|---|---|---|
| CLK->Q rise / fall | 438 / 389 ps | 640 / 566 ps |
| kit dfrtp_1, same deck | 364 / 390 ps | 597 / 643 ps |
| ratio | 1.21 / 1.00 | 1.07 / 0.88 |
| RESET_B->Q fall (CLK low / CLK high) | 574 / 561 ps | 815 / 793 ps |
| kit dfrtp_1, same deck | 217 / 212 ps | 335 / 329 ps |
| flop bench: CLK->Q fall / rise | 394 / 451 ps | 573 / 654 ps |
| flop bench: CLK fall -> ERR rise | 506 ps | 751 ps |
| flop bench: setup (latest D that Q takes) | 68 ps | 115 ps |
| flop bench: ERR window | -62 .. +2113 ps | -109 .. +2096 ps |

- RESET_B->Q is 2.6x the kit's, because the reset goes through four stages:
  RESET_B -> RST -> SB (NOR) -> S (slave feedback C2MOS, or via M when CLK is high) -> Q.
  The kit resets the node just before its output inverter.
- Area: 31 x 0.46 x 5.44 = 77.6 um2 (kit dfrtp_1 25.0 um2, single height and without an error flag).

## 29-site attempt (session 4, not landed: the generator's router found no plan)

Column plan tried (29 sites, 60 devices; not built to the end, no DRC/LVS/simulation):
- Upper half: SU = !SB removed (-2 devices); the comparator's gate 26 takes S,
  which then crosses the middle rail (5 crossing nets: CLKB, D, SB, RST, S).
  The upper half then ends at terminal 26.
- Lower half: the slave C2MOS drawn in the order n {M, -, CLKBB, CLKB, SB},
  p {SB, CLKBB, CLKB, -, M}. The n-only M gate (21) sits over the p gap at
  terminal 20, which the old order wasted. The Q inverter moves to terminal 27,
  and its S gate bar goes to column 28.
- Result: `mf::route` (depth-first DH router) does not finish. An instrumented
  copy with the net order varied (S early, S late, SB before or after CLKB) and
  the track order reversed for S, SB and CLKB always stalled at S, SB or CLKB
  (net 11-12 of 20) after 2-5 min.
  - The cause is in the slave region (terminals 18-28). M, CLKBB, CLKB, SB and S
    all cross it, and SB is held to the low tracks (its n terminal at 18 shares
    column 18 with S's gate pad at 1.62).
  - Two crossing verticals (S and SB) have to sit right of column 26, in
    columns 27 and 28. They are 0.085 um apart from each other's horizontals,
    where met2 spacing needs 0.14 um.
- What would close it:
  - Give the SU inverter a diffusion it can share, e.g. take CLKBB2 out of the
    upper half's left chain so that the chain reads ERR {XN} VGND {SB} SU. That
    would keep S in the lower half.
  - Or pull the Q-inverter's S gate onto li1 from the S terminal, so that S
    needs no met1 column right of the slave.
  - Reset speed (574 ps, four stages) is untouched by this plan.
