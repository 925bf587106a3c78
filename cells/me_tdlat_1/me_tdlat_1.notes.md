# me_tdlat_1 design note

## Function

A transition-detecting time-borrowing latch (after TDTB, Bowman et al.). Pins are
CLK D Q ERR, then VPWR VPB VGND VNB.

- Q: a static latch. It is transparent while CLK is high (Q follows D, so a late
  path may borrow time into the high phase) and holds while CLK is low. It has no
  reset: Q is unknown until the first CLK high.
- ERR: a transition of D while CLK is high raises ERR. This means the data came
  after the rising edge and time was borrowed. ERR then stays high, whatever D does,
  until CLK falls. The falling edge clears it: the dynamic node is precharged while
  CLK is low. A transition while CLK is low (data on time) does not raise ERR, and
  Q keeps its held value.
- When the flag is valid: ERR is valid at the end of the CLK high phase
  (`flag_valid high`). It is cleared during CLK low and is 0 all through CLK low.
- Windows measured on the circuit (figures below):
  - Blind window before the rising edge. Because the detector pulse is a few
    hundred ps wide, a transition shortly before the rising edge still overlaps CLK
    high, so ERR is raised (the flag is pessimistic there).
  - Missed window before the falling edge. A transition in the last few hundred ps
    before the falling edge does not get X discharged before precharge, so it is
    not flagged, even though the latch still captures it when it comes before the
    setup time. Transitions between the setup time and that point are borrowed but
    not reported; a user must keep the borrowing limit before this point.
- The Verilog model flags exactly the D events while CLK is high (zero delays).

## Circuit (35 devices)

- Storage latch: two clocked inverters drive the node M, with their clock devices
  on the rail side:
  - the input stage, D to M, is on while CLK is high: VGND-CLK-a-D-M and
    VPWR-CLKB-b-D-M;
  - the feedback stage, Q to M, is on while CLK is low: VGND-CLKB-c-Q-M and
    VPWR-CLK-e-Q-M.

  Q is the inverse of M. CLKB comes from an inverter inside the cell. Feedback from
  Q (not from a separate internal node) saves an inverter; the Q inverter isolates M
  from the load.
- Transition detector and delay line. The chain is D -> DB (inverter) -> N2
  (two-stack inverter) -> N3 (two-stack inverter) -> N4 (inverter). N3 is D
  delayed and inverted; N4 is D delayed.
- Dynamic node X:
  - precharge pfet_01v8 (gate CLK) while CLK is low;
  - lvt evaluate tree X-{N3}-m1-{D}-f and X-{N4}-m2-{DB}-f on a clocked lvt foot
    f-{CLK}-VGND;
  - hvt keeper (gate K);
  - K = a small inverter of X, inside the cell, that only drives the keeper gate;
  - ERR = a separate inverter of X that drives the output load.

  The keeper gate is not ERR. With ERR on the keeper gate, a heavy load on ERR
  (50 fF, the library's max_capacitance) made ERR rise so slowly that the keeper
  was still on when the transition pulse ended, and it pulled X back up: ERR never
  rose (found by the characterizer at tt, D edge 0.02 ns). K carries only the
  keeper gate and its own drains, so it switches within the pulse whatever the
  load on ERR; X then stays low and the ERR inverter charges the load at leisure.
  The cost is two devices in columns the upper half had free (same 22 sites).

  The XOR "D xor delayed D" is built into the evaluate tree as its two AND branches
  (D and not-Ddel: a pulse on a rising D; not-D and Ddel: a pulse on a falling D).
  The tree is then pulse AND CLK with no static XOR gate and no pulse node.
  Comparator topology chosen: single-ended domino. The DCVSL XOR of
  me_dcvsl_xor2_1 was considered but not used. Only one polarity of the result is
  needed (X falls on a transition). The dual rail would double the tree and add
  two cross-coupled pullups for nothing. The differential tree is also clocked on
  the wrong phase for a level-sensitive "any transition while CLK is high" detector.
- Once X has fallen, the keeper is off (K is high) and X floats low until CLK
  falls. The lvt tree's leakage keeps it low. Held 1 us with CLK high at tt and ss,
  D = 0 and D = 1 after the event, 50 fF on ERR: X stays at 0.005 to 0.16 V and ERR
  at VDD. With no transition, the keeper holds X at VDD for 1 us (ERR 0) in the
  same four cases.

## Sizes (L = 0.15 everywhere)

- Evaluate tree and foot, nfet_01v8_lvt W = 0.63. This is the widest single-row
  nfet. Three in series have to discharge X (with its routing) within a pulse of a
  few hundred ps against the keeper. W = 0.50 left X at 0.2 V at the end of the
  pulse on the extraction; 0.63 takes it to about 0.01 V.
- Precharge pfet_01v8 W = 0.42 (minimum): it restores X during CLK low, with no
  fight (the foot is off).
- Keeper pfet_01v8_hvt W = 0.42 (minimum, high Vt): it only replaces leakage while
  K is low, and it must lose quickly against the three-high tree.
- Keeper-gate inverter (X -> K) nfet 0.42, pfet 0.54. It is skewed high (trip
  point above the middle) so that K rises, and the keeper turns off, on a partly
  discharged X. Its only load is the keeper gate, so it switches within the pulse.
  The pfet shares one diffusion with the ERR pfet (one width for the chain).
- ERR inverter (X -> ERR) nfet 0.42, pfet 0.54, skewed the same way. It drives
  the output only. With 50 fF at a 0.02 ns D edge, ERR rises 0.84 ns after D at
  tt (20-80 % transition 1.03 ns) and 1.14 ns at ss (1.33 ns); with a 0.90 ns D
  edge 1.05 ns (tt) and 1.43 ns (ss). That is the same drive as the Q inverter
  (CLK->Q rise into 50 fF: 0.76 ns tt, 1.03 ns ss), so a wider pfet was not
  needed. An nfet_01v8 of W = 0.36 is extracted by Magic as special_nfet_01v8
  (LVS mismatch), so 0.42 is the smallest usable width here.
- Delay line:
  - DB and N4 inverters nfet/pfet 0.52: DB drives six gates (the stack, the tree,
    and the routing to the other half);
  - N2 and N3 are two-stack inverters with all devices 0.42: slow stages that set
    the pulse width at about 3 to 4 inverter delays plus the routing.

  With plain inverters the pulse was about 75 ps and X only dipped to 0.74 V
  (schematic, tt).
- Latch clocked inverters, all 0.52: the D->Q and CLK->Q delays. 0.42 gave
  D->Q 370 ps (fall, tt); 0.52 gives 273 ps.
- Q and CLKB inverters: 0.52 for both n and p.

## Layout

22 sites, double height (10.12 x 5.44 um = 55.1 um^2), 3.7 times the kit's
dlxtp_1 (15.01 um^2). The CLK/CLKB cross in the clocked inverters, the per-gate pad
columns and the separate hvt keeper and lvt tree diffusions leave gaps; each half
also needs routing room. The dynamic node X and its keeper, precharge, tree and
K and ERR inverters are all in the upper half: X has no met2 crossing the middle rail.
Four nets cross the halves: CLK, D, DB and N3. The net order in the generator is
the one the router found to complete. Some pads are fixed to one side (procs L/R
in the script) to keep the router's search short.

## Figures

Measured on build/me_tdlat_1/me_tdlat_1.pex.spice (R+C), with 0.1 ns edges,
5 fF on Q and on ERR, and 50 % to 50 % delays. tt is tt_025C_1v80, ss is
ss_100C_1v60. Times are in ps; r/f is D (or Q) rising/falling.

| figure | tt r/f | ss r/f | kit dlxtp_1 tt r/f | kit ss r/f |
|---|---|---|---|---|
| D->Q (CLK high) | 217/273 | 310/391 | 363/260 | 567/416 |
| CLK->Q (D set while CLK low) | 219/334 | 316/482 | 345/297 | 548/486 |
| setup to CLK fall (Q keeps new D) | 111/143 | 164/205 | 187/35 | 304/82 |
| detection boundary before CLK rise: D later than this raises ERR | -187/-363 | -278/-538 | - | - |
| latest D before CLK fall that still raises ERR | 217/384 before | 351/582 before | - | - |
| D->ERR (D moves while CLK high) | 262/431 | 400/630 | - | - |
| CLK fall -> ERR fall (clear) | 274 | 413 | - | - |

- Shortest D delay after the rising edge that raises ERR: 0. Every transition
  after the rising edge raises ERR, from -187 ps (D rising) or -363 ps (D falling)
  relative to the edge onwards.
- Latest D transition before the rising edge that raises no ERR: 187 ps (rise) or
  363 ps (fall) before it at tt; 278/538 ps at ss.
- A transition 2 ns before the rising edge raises no ERR at either corner.
- The ERR rows are for the circuit with the separate keeper-gate inverter K. The
  keeper now turns off as soon as K rises, not when ERR rises, so X falls sooner
  and on shorter pulses: D->ERR is 60 to 90 ps faster than with the keeper on ERR,
  and the detection window is 40 to 70 ps wider at both ends (earlier before
  the rising edge, later before the falling edge). The Q rows are unchanged.
- Heavy load on ERR (the characterizer, flow/char/flop.tcl, 50 fF, D edge 0.02 ns):
  D->ERR rise 836 ps tt, 1142 ps ss; ERR 20-80 % transition 1.03 ns tt, 1.33 ns
  ss; CLK fall -> ERR fall 500 ps tt, 773 ps ss. With a 0.90 ns D edge: D->ERR
  1048 ps tt, 1426 ps ss. Both corners characterize with no failing arc.
- The kit cell's figures were measured with the same deck on its Magic extraction
  (`make build/kit/sky130_fd_sc_hd__dlxtp_1.pex.spice`, GATE as CLK).
