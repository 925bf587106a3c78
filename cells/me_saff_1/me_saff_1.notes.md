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
  terminal (one diffusion SN-RN-X1-D-F-CLK-VGND-CLK-F-DN-X2-SN-RN).
- MNIN (gate D, X1-F) and MNINB (gate DN, X2-F): the input pair.
- MNXS (gate RN, SN-X1) and MNXR (gate SN, RN-X2): cross-coupled nfets.
- MPXS (gate RN, SN-VPWR) and MPXR (gate SN, RN-VPWR): cross-coupled pfets, so
  that SN/RN form a full latch once resolved (the resolved high side is held
  statically; the low side stays low through its nfet path).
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
regenerative step (SN/RN 50 % at 77/90 ps after CLK at tt), independent of
logic depth; the comparator has no static current (precharge pfets and foot
never conduct together, the MSSDL objection of the study does not arise).
No Nikolic shorting nfet between X1 and X2: after resolution, if D falls
while CLK is high, the low SA output floats low (its pfets are off); the
function deck toggles D 0.5 ns after every rising edge and Q holds (tt, ss).
While the SA is unresolved (input differential near its offset) SN and RN
both sag; the NAND latch then drives Q and Q_N both high for that time.

## Sizes (L = 0.15 um everywhere)

- SA nfets (foot, input pair, cross-coupled), nfet_01v8_lvt W = 0.52: low Vt
  for speed at ss/1.6 V with three devices in series (cross-coupled, input,
  foot); 0.52 is one licon per terminal in the 2.72 row; the foot is two
  fingers (1.04 total) so that it is not the bottleneck of both branches.
  All seven on one diffusion keeps the two halves of the SA mirror images.
- SA pfets (precharge and cross-coupled), pfet_01v8 W = 0.42 (minimum): the
  precharge has a whole low phase to restore SN/RN; the cross-coupled pfets
  only hold the resolved high side and must not slow the falling side.
- D_N inverter nfet_01v8 W = 0.42, pfet_01v8 W = 0.42: it only drives the gate
  of MNINB; its delay adds to the setup time of the D edge that crosses it.
- NAND latch: nfet_01v8 W = 0.55 (two in series), pfet_01v8 W = 0.54 (the row
  limit 0.545): they drive Q/Q_N and the routed load.

## Layout

12 sites x 2 rows (5.52 x 5.44 um = 30.0 um2, 1.5x the kit dfxtp_1's
20.02 um2).  The D_N inverter sits in the lower half beside the SA so that only
SN and RN cross the middle rail (with D and D_N also crossing, the router found
no plan at 10 sites).  Router options were narrowed by hand to one plan.

## Measured figures

On the extraction with R and C (build/me_saff_1/me_saff_1.pex.spice), 0.1 ns
linear CLK and D edges, 5 fF on Q and Q_N; own decks in
build/me_saff_1/scratch.

| figure | tt_025C_1v80 | ss_100C_1v60 | kit dfxtp_1 tt / ss (same deck, its extraction) |
|---|---|---|---|
| CLK->Q rise (D=1) | 244 ps | 368 ps | 336 / 534 ps |
| CLK->Q fall (D=0) | 416 ps | 646 ps | 318 / 511 ps |
| CLK->Q_N fall / rise | 385 / 275 ps | 598 / 417 ps | - |
| setup D rise, 10 % push-out / failure | 5 / -46 ps | 0 / -66 ps | failure 55 / 102 ps |
| setup D fall, 10 % push-out / failure | 58 / -72 ps | 72 / -65 ps | failure 109 / 195 ps |
| hold D=1 captured, 10 % push-out / failure | 143 / 92 ps | 231 / 159 ps | |
| hold D=0 captured, 10 % push-out / failure | 126 / 68 ps | 221 / 164 ps | |
| SN / RN 50 % after CLK 50 % | 77 / 90 ps | | |

Setup: D switches to the new value with its 50 % point at t before the CLK
50 % point (previous Q opposite); bisection for the last t at which CLK->Q is
within 1.1x its value with D 1.5 ns early, and for the last t at which Q is
still correct (a negative setup: D may arrive after the edge).  Hold: D holds
the captured value and switches away t after the edge; bisection for the
first t with CLK->Q within 1.1x (and correct).  The hold time is positive and
large: the SA keeps listening to D until SN/RN have resolved.

Resolving margin (input-referred offset of the SA): on a copy of the
extraction with the D_N inverter (its two devices) removed and DN made a
port, DN is held at a fixed level Vcm and D = Vcm + dV; the bench clocks one
decision (previous decision 0 or 1, with D at Vcm -/+ 0.3 V), then the test
edge, and reads SN and RN 0.9 ns after it (decision 1 if SN < RN).
Bisection on dV (14 steps, +-0.4 V) gives the dV where the decision flips:
| Vcm (DN) | previous 0 | previous 1 |
|---|---|---|
| tt 0.90 V | -21.7 mV | -36.2 mV |
| tt 1.20 V | -56.6 mV | -92.4 mV |
| ss 0.80 V | -17.9 mV | -22.3 mV |
| ss 1.00 V | -30.8 mV | -48.1 mV |
Negative: the SA favours 1 (SN falls first).  It is a systematic offset of the
drawn layout (nominal models, no mismatch): RN carries 6.1 fF of wiring
against 4.5 fF on SN (RN's met2 runs next to D's, and RN reaches Q/Q_N more),
so RN discharges later.  The difference between the two columns is the
history effect: X1/X2 of the previously falling side are recharged only to
about VDD - Vtn through the cross-coupled nfet.  Resolved levels 0.9 ns after
the edge, tt Vcm 0.9 V: offset + 1 mV gives SN 0.45 / RN 1.17 V (still
resolving), + 10 mV gives 0.08 / 1.65 V; ss Vcm 0.8 V: + 10 mV gives 0.95 / 1.04 V
(not resolved in 0.9 ns), + 100 mV 0.25 / 1.48 V.  D and D_N are full-swing in
use, so this offset does not limit the flop's function; it shows in the
setup asymmetry (D rise vs D fall) and in metastability.  Fixes not done:
route SN and RN as mirror images, precharge X1/X2, a Nikolic shorting nfet.

Load: at tt with 20 fF on Q and Q_N, CLK->Q rise 418 ps, fall 771 ps.
Devices: 20 (netgen merges the two foot fingers: 19).  Area 30.0 um2.
Function deck (D pattern 1 0 1 1 0 0 1 0 1, D toggled while CLK high): PASS
at tt and ss.
