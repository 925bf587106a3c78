# me_edff_2 design note

me_edff_1 (see its note for function, pin behaviour, ERR validity and clearing,
the min-delay constraint, circuit, comparator choice and sizes) with twice
the Q drive: the output inverter Q = !S is drawn as two fingers, each with an
nfet_01v8 W = 0.63 and a pfet_01v8 W = 0.54 (MN_Q1/MN_Q2, MP_Q1/MP_Q2; total
1.26 / 1.08).  The fingers share the Q terminal between them and one VGND/VPWR
terminal with the CLKB inverter:
n `CLKB {CLK} VGND {S} Q {S} VGND`, p the same with VPWR.  Their two gates
(contacts hi and lo) are joined on li1.  Everything else, including the
generator script's structure and routing order, is as in me_edff_1.  54 devices
(netgen merges the parallel fingers: 52 after merging), 26 double-height sites.

Measured on the extraction with R and C (own deck, 0.1 ns edges, 5 fF):
CLK->Q rise/fall 416/413 ps at tt_025C_1v80 (kit dfxtp_1, same deck: 336/318
ps); the flop bench gives 423/416 ps (tt) and 617/606 ps (ss_100C_1v60),
CLK->ERR 493 ps (tt) and 737 ps (ss), setup 45 ps (tt) / 80 ps (ss).
