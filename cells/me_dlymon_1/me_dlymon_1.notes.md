# me_dlymon_1 design note

Canary delay element: X = A delayed, placed in front of a canary flop's D so that the canary
samples a later copy of the data than the main flop and misses first.

- Target: 150-250 ps A->X at tt (27 C, 1.8 V) with 4 fF plus a kit inv_1 on X.  That is longer
  than the kit dfxtp_1's setup time at tt (54/112 ps rise/fall), so the canary warns while the
  main flop still has more than a setup window of slack, and well under 10 % of a 3 ns cycle,
  so paths with ample slack do not fire the canary.  The bounds at ss and ff
  (cells/me_dlymon_1/me_dlymon_1.bench) are that window scaled by 1.3-2.0x (ss_100C_1v60) and
  0.6-0.85x (ff_n40C_1v95).
- Circuit: two inverting stages (even count, X = A).  Stage 1 is a stack of two series nfets and
  two series pfets on A: the series pair halves the drive at minimum L (the generator draws only
  L = 0.15), which gives the delay at a quarter of the area of a chain of plain inverters of the
  same delay.  Stage 2 is a plain inverter that restores a sharp edge and drives the load.
  Six devices, all W = 0.42.
- Devices: regular-Vt nfet_01v8 and pfet_01v8.  nfet W = 0.42 because Magic extracts a
  standard-cell nfet narrower than 0.42 as special_nfet_01v8.  hvt pfets were tried first (with
  three stacked stages: 584 ps at tt, and with std pfets 490 ps, both over the target); with the
  two-stage circuit the regular pfet keeps rise and fall within 10 % of each other.
- Layout: one diffusion per row, O1 {A} n1 {A} VGND {O1} X, 6 sites (2.76 x 2.72 um).
- No dynamic node: margins are output levels (full swing) and the DC switching threshold.
