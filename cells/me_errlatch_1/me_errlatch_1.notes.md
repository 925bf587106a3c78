# me_errlatch_1 design note

## Function

A sticky error latch: it remembers that an error was seen until software or a
controller clears it.  Pins E CLK CLR_B Q (then VPWR VPB VGND VNB).

- Set: Q rises while E and CLK are both high and CLR_B is high.  The set is
  level-sensitive: there is no edge; any overlap of E high and CLK high that
  lasts at least the minimum overlap (datasheet, measured by bisection) sets Q.
- Hold: once set, Q stays high whatever E and CLK do.  Once clear, Q stays low
  while E and CLK do not overlap.
- Clear: CLR_B low clears Q asynchronously and dominates: while CLR_B is low Q
  is 0 even with E and CLK high.  Releasing CLR_B while E and CLK are still
  high sets Q again (the preset is a level, not an event).  In the Liberty
  model: `latch (IQ,IQN) { preset : "(E&CLK)"; clear : "!CLR_B";
  clear_preset_var1 : L; }`.
- Power-up: Q is unknown until the first clear; the Verilog model starts at X.

## Sampling rule

E is the ERR output of the error flops (or of the err4 collector) and is valid
while CLK is high, so CLK gates it: E is sampled while CLK is high.  E may do
anything while CLK is low (the CLK nfet of the set stack is off; the bench runs
an E pulse with CLK low and 1 us of E high with CLK low, and Q stays clear).
While CLK is high, E must be free of hazards: a glitch on E long and high
enough sets Q, which is a false error report.  The datasheet gives the
largest harmless 1 ns pulse on E with CLK high and the shortest E pulse that
sets Q; the same two figures for CLK with E high.  CLR_B must rise at least the
recovery time before the end of an E&CLK overlap for that overlap to set Q.

## Circuit

S is the internal node, Q = not S (output inverter MNOUT/MPOUT).

- S is pulled low by the set stack MNSETE (E) - MNSETC (CLK) - MNCLR (CLR_B)
  to VGND; once Q is high, MNHOLD (gate Q) in parallel with the E/CLK pair
  keeps S low through the same MNCLR: that is the latch's memory of a set.
- S is pulled high by MPCLR (gate CLR_B) during a clear, and by the keeper
  MPKEEP (gate Q) while Q is low: the memory of a clear.
- CLR_B low turns MNCLR off, which cuts every pull-down of S (set stack and
  hold path share it), so the clear wins without a fight: that is why it
  dominates.

The cell is static: S is driven in every state, so it has no precharge width
or charge-sharing margin; flow/margin/seqlatch.tcl checks holding for 1 us in
every non-setting state and the input-noise thresholds instead.

## Sizes (L = 0.15 um everywhere)

- Set stack, three nfets in series: MNSETE and MNSETC nfet_01v8_lvt W = 0.42,
  MNCLR nfet_01v8 W = 0.63 (the device list asked 0.64; 0.635 is the widest
  single-contact nfet the generator draws in a row, and the schematic and
  layout both carry 0.63).  To set, the stack must pull S below the output
  inverter's trip point against the keeper, which is on while Q is low.  Three
  devices in series are weak; low-Vt for the two data devices keeps the stack
  strong at ss/1.6 V, where the set arc and the minimum overlap are slowest.
  MNCLR is regular Vt and wider: it is the common foot of the set stack and of
  the hold path, so it carries both, and its regular Vt keeps the leakage of
  the off path low during a clear.
- Keeper MPKEEP pfet_01v8_hvt W = 0.42 (minimum): it only has to hold S high
  against leakage while Q is low; high Vt makes it weak (the set stack wins it
  quickly, which keeps the minimum overlap short) and low in leakage.  The
  worst case for it is E high with CLK low: the off CLK nfet (low Vt) leaks
  S towards VGND; the margin run holds that state for 1 us at every corner.
- MNHOLD nfet_01v8 W = 0.42 (minimum): it holds S low while Q is high with no
  opposing device (MPKEEP and MPCLR are both off), so minimum width suffices;
  regular Vt limits its leakage while Q is low (it then sits between the
  keeper-held S and the grounded foot).
- MPCLR pfet_01v8 W = 0.42 (minimum): during a clear MNCLR is off, so it
  charges S without a fight; its width sets the CLR_B->Q delay together with
  the output nfet.
- Output inverter MNOUT nfet_01v8 W = 0.63 (same row limit), MPOUT pfet_01v8
  W = 1.00 drawn as two parallel fingers of 0.50 (MPOUT1, MPOUT2; a single
  pfet in a row is limited to 0.545): it drives
  the routed Q net and the next stage, and buffers S from the load, so the
  latch's internal ratios do not depend on the load.  The pfet is the wider
  because Q rising is the arc that reports an error (E->Q, CLK->Q) and a pfet
  carries less current per width than an nfet.

Figures (delays, minimum overlap, recovery, hold levels, noise thresholds,
leakage per state) are in the datasheet, measured on the extraction.
