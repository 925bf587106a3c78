# me_edff_2 design note

me_edff_1 (see its note for function, pin behaviour, ERR validity and clearing,
the min-delay constraint, circuit, comparator choice and sizes) with twice
the Q drive: the output inverter Q = !S is drawn as two fingers, each with an
nfet_01v8 W = 0.63 and a pfet_01v8 W = 0.54 (MN_Q1/MN_Q2, MP_Q1/MP_Q2; total
1.26 / 1.08).  The fingers share the Q terminal between them and one VGND/VPWR
terminal with the CLKB inverter:
n `CLKB {CLK} VGND {S} Q {S} VGND`, p the same with VPWR.  Their two gates
(contacts hi and lo) are joined on li1.  Everything else is as in me_edff_1: the
upper half, the nets and the routing plan come from the same file,
cells/me_edff_1/edff_upper_half.tcl (including
the shadow latch's two p input stacks and its CLKB2 clock, issue 30).  56 devices
(netgen merges the parallel output fingers: 54 after merging), 28 double-height
sites.

Measured on the extraction with R and C (characterizer, slew 0.06 ns, 3 fF):
CLK->Q rise/fall 448/366 ps at tt_025C_1v80 and 643/529 ps at ss_100C_1v60 (kit
dfxtp_1, same script: 336/317 ps at tt); the flop bench gives CLK->Q 456/373 ps
(tt) and 655/539 ps (ss), CLK fall -> ERR 649 ps (tt) and 962 ps (ss), latest D
arrival Q takes -68/-92 ps (tt, D rising/falling) and -115/-127 ps (ss), and the
ERR window -62 .. +2066 ps (tt; D falling to +2090) and -109 .. +2061 ps (ss; D
falling to +2107).  At seven corners (the stimulus of shared case c-01, bisected
to 6 ps) both D edges are flagged until +2.031 to +2.106 ns, after the falling
edge at +2.000 ns.
