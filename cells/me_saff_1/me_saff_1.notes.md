# me_saff_1 design note

## Function

A sense-amplifier flip-flop (SSDL-style sense amplifier, study chapter 3.1;
the Matsui/Nikolic SA flop structure).  Pins CLK D Q Q_N (then VPWR VPB VGND VNB).

- Edge-triggered: Q takes the value of D at the rising edge of CLK, Q_N is its
  complement.  No flag, no reset.
- CLK low (precharge): the sense amplifier's outputs SN and RN are both pulled
  high; the output latch holds Q and Q_N.  D may change freely.
- Rising CLK (evaluate): the sense amplifier compares D with D_N (made inside
  by an inverter) and pulls SN low (D = 1) or RN low (D = 0); the latch sets
  Q = 1 or resets Q = 0.
- CLK high: the decision is held by the cross-coupled pair; D may change once
  the hold time has passed (see figures) without disturbing Q.
- Power-up: Q and Q_N are unknown until the first rising CLK edge.
- Probes for benches: SN and RN (sense-amplifier outputs, `mf::probe`), DN (the
  inverted D at the sense amplifier's second input).

## Circuit

Sense amplifier (lower half):
- MNF1, MNF2: clocked foot, two fingers of nfet_01v8_lvt sharing the VGND
  terminal.
- MNIN (gate D, X1-F) and MNINB (gate DN, X2-F): the input pair.
- MNXS (gate RN, SN-X1) and MNXR (gate SN, RN-X2): cross-coupled nfets.
- MNSH (gate CLK, X1-X2): the shorting nfet between the sources of the
  cross-coupled pair (the Nikolic SA flop's, here clocked).
- MPXS (gate RN, SN-VPWR) and MPXR (gate SN, RN-VPWR): cross-coupled pfets, so
  that SN/RN form a full latch once resolved (the resolved high side is held
  statically).
- MPPS, MPPR (gate CLK): precharge of SN and RN while CLK is low.  X1 and X2
  are charged to VDD - Vtn through MNXS/MNXR during precharge (no own precharge).
- MNDN/MPDN: the D_N inverter.
Output latch (upper half): NAND set-reset latch, Q = NAND(SN, Q_N),
Q_N = NAND(RN, Q).  With SN = RN = 1 (precharge) it holds.  SN low sets Q
(one stage, Q rises first); RN low sets Q_N (Q falls one stage later).
Why NAND SR and not the Nikolic symmetric latch: 8 devices instead of about 14,
and it routed in 12 sites; the price is the slower Q fall (two gate delays).

Topology choice: the SSDL sense amplifier (precharge + cross-coupled latch +
input pair + clocked foot) resolves the full-swing D/D_N pair in one
regenerative step, independent of logic depth; the comparator has no static
current (precharge pfets and foot never conduct together, the MSSDL objection
of the study does not arise).
Why MNSH (issue 33): once the SA has resolved, its low output reaches VGND
only through the input nfet on its side.  If D changes while CLK is still
high, that nfet turns off and the low output floats (its pfets are off);
leakage raises it until MNXR/MNXS turn on and the pair flips, and the NAND
latch follows (without MNSH Q followed D after 0.15-0.20 us at ff_125C_1v95 and
0.24 ms at tt_025C_1v80: table below).  MNSH, on while CLK is high,
joins X1 and X2, so the low output keeps a path to VGND through whichever
input nfet D turns on: the decision is static while CLK is high, whatever D
does after the hold time.  No static current flows (the high output's nfet,
gated by the low output, is off).  The price is a slower resolution (MNSH
shares the discharge between the two sides): see the figures.
While the SA is unresolved (input differential near its offset) SN and RN
both sag; the NAND latch then drives Q and Q_N both high for that time.

## Sizes (L = 0.15 um everywhere)

- SA nfets (foot, input pair, cross-coupled, MNSH), nfet_01v8_lvt W = 0.52: low
  Vt for speed at ss/1.6 V with three devices in series (cross-coupled, input,
  foot); 0.52 is one licon per terminal in the 2.72 row; the foot is two
  fingers (1.04 total) so that it is not the bottleneck of both branches.
  MNSH shares its diffusion with MNXS and MNXR, hence their width and Vt.
- SA pfets (precharge and cross-coupled), pfet_01v8 W = 0.42 (minimum): the
  precharge has a whole low phase to restore SN/RN; the cross-coupled pfets
  only hold the resolved high side and must not slow the falling side.
- D_N inverter nfet_01v8 W = 0.42, pfet_01v8 W = 0.42: it only drives the gate
  of MNINB; its delay adds to the setup time of the D edge that crosses it.
- NAND latch: nfet_01v8 W = 0.55 (two in series), pfet_01v8 W = 0.54 (the row
  limit 0.545): they drive Q/Q_N and the routed load.

## Layout

12 sites x 2 rows (5.52 x 5.44 um = 30.0 um2, 1.5x the kit dfxtp_1's
20.02 um2).  Lower half (cells/me_saff_1/saff_lower_half.tcl, shared with
me_saff_2): the SA's nfets need two diffusions once MNSH is in (X1 and X2 then
have three devices each), SN -RN- X1 -CLK- X2 -SN- RN and
X1 -D- F -CLK- VGND -CLK- F -DN- X2, which fill the n row; the p row follows the
gate columns (VPWR -RN- SN -CLK- VPWR -SN- RN, and RN -CLK- VPWR over the
first foot finger).  The D_N inverter moved to the upper half beside the latch
(D and DN cross the middle rail besides SN and RN).  Router options were
narrowed by hand to one plan.

## Measured figures

The datasheet's tables are this layout's.  Measured when MNSH went in
(issue 33), on the extraction with R and C, 4 fF on Q and Q_N, CLK rising at
2 ns and held high, D changed to the other value 2 ns after the edge, a 20 ms
transient (Gear, steps up to 0.2 ms; own decks): the time Q crossed VDD/2
| corner | before MNSH, D 1->0 / 0->1 | with MNSH |
|---|---|---|
| tt_025C_1v80 | 0.25 / 0.24 ms | held 20 ms |
| ss_100C_1v60 | 14 / 21 us | held 20 ms |
| ss_125C_1v60 | 3.9 / 4.7 us | held 20 ms |
| ff_125C_1v95 | 0.20 / 0.15 us | held 20 ms |
| ff_n40C_1v95 | 3.8 / 4.5 ms | held 20 ms |
| sf_025C_1v80 | held 20 ms | held 20 ms |
| fs_025C_1v80 | 12 / 7.7 us | held 20 ms |
With MNSH, D toggled every 25 ns for 1 us from 1 ns after the edge on
(ff_125C_1v95, ss_100C_1v60, tt_025C_1v80): Q stayed within 15 mV of its rail.

The cost, from the datasheets before and after (Liberty grid point, 0.06 ns
slew, 3 fF; tt / ss): CLK->Q fall 0.370 -> 0.424 / 0.583 -> 0.670 ns (rise
0.225 -> 0.231 / 0.344 -> 0.346 ns); setup for D falling 0.057 -> 0.115 /
0.074 -> 0.104 ns; CLK pin capacitance 3.78 -> 6.78 / 3.66 -> 6.50 fF (MNSH's
gate and CLK's route from column 3 to the foot); energy per cycle 37.3 -> 46.7 /
29.7 -> 37.2 fJ.  The hold times fell (0.109 / 0.127 -> 0.039 / 0.033 ns at tt,
0.256 / 0.250 -> 0.063 / 0.051 ns at ss): once resolution has begun, a D change
no longer takes the low side's path away.  The SA's offset (decision threshold,
margins) is 0.831 V at tt (0.828 V before).  The hand-measured tables of the
previous layout (its own setup/hold decks, the input-referred offset at two
common-mode levels) are not repeated: they were of the drawn parasitics that
changed.

Devices: 21 (netgen merges the two foot fingers: 20).  Area 30.0 um2.
