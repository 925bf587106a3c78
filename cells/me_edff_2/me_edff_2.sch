v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_edff_2: positive-edge error flop (Razor style), double height. Q = D sampled at the rising CLK edge; shadow latch SH transparent while CLK=1; ERR = Q xor SH while CLK=0 (DCVSL), 0 while CLK=1.} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=D}
C {opin.sym} 120 -160 0 0 {name=p3 lab=Q}
C {opin.sym} 200 -160 0 0 {name=p4 lab=ERR}
C {iopin.sym} 280 -160 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VPB}
C {iopin.sym} 440 -160 0 0 {name=p7 lab=VGND}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN_CKBB
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=CLKBB}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=CLKB}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MP_CKBB
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=CLKBB}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=CLKB}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=VPWR}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 480 0 0 0 {name=MN_CKB
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=CLKB}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=CLK}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=VGND}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP_CKB
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=CLKB}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=CLK}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=VPWR}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MN_MIN
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 1 {name=l4_d lab=bm}
C {lab_pin.sym} 940 0 0 0 {name=l4_g lab=D}
C {lab_pin.sym} 980 30 0 1 {name=l4_s lab=VGND}
C {lab_pin.sym} 980 0 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MN_MCK
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_d lab=MB}
C {lab_pin.sym} 1180 0 0 0 {name=l5_g lab=CLKB}
C {lab_pin.sym} 1220 30 0 1 {name=l5_s lab=bm}
C {lab_pin.sym} 1220 0 0 1 {name=l5_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MN_MFC
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 -30 0 1 {name=l6_d lab=MB}
C {lab_pin.sym} 1420 0 0 0 {name=l6_g lab=CLKBB}
C {lab_pin.sym} 1460 30 0 1 {name=l6_s lab=fm}
C {lab_pin.sym} 1460 0 0 1 {name=l6_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1680 0 0 0 {name=MN_MFB
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_d lab=fm}
C {lab_pin.sym} 1660 0 0 0 {name=l7_g lab=M}
C {lab_pin.sym} 1700 30 0 1 {name=l7_s lab=VGND}
C {lab_pin.sym} 1700 0 0 1 {name=l7_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN_MI
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l8_d lab=M}
C {lab_pin.sym} -20 200 0 0 {name=l8_g lab=MB}
C {lab_pin.sym} 20 230 0 1 {name=l8_s lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l8_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MP_MIN
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l9_d lab=am}
C {lab_pin.sym} 220 200 0 0 {name=l9_g lab=D}
C {lab_pin.sym} 260 230 0 1 {name=l9_s lab=VPWR}
C {lab_pin.sym} 260 200 0 1 {name=l9_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MP_MCK
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l10_d lab=MB}
C {lab_pin.sym} 460 200 0 0 {name=l10_g lab=CLKBB}
C {lab_pin.sym} 500 230 0 1 {name=l10_s lab=am}
C {lab_pin.sym} 500 200 0 1 {name=l10_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MP_MFC
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l11_d lab=MB}
C {lab_pin.sym} 700 200 0 0 {name=l11_g lab=CLKB}
C {lab_pin.sym} 740 230 0 1 {name=l11_s lab=em}
C {lab_pin.sym} 740 200 0 1 {name=l11_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MP_MFB
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 170 0 1 {name=l12_d lab=em}
C {lab_pin.sym} 940 200 0 0 {name=l12_g lab=M}
C {lab_pin.sym} 980 230 0 1 {name=l12_s lab=VPWR}
C {lab_pin.sym} 980 200 0 1 {name=l12_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MP_MI
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 170 0 1 {name=l13_d lab=M}
C {lab_pin.sym} 1180 200 0 0 {name=l13_g lab=MB}
C {lab_pin.sym} 1220 230 0 1 {name=l13_s lab=VPWR}
C {lab_pin.sym} 1220 200 0 1 {name=l13_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MN_SIN
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 170 0 1 {name=l14_d lab=bs}
C {lab_pin.sym} 1420 200 0 0 {name=l14_g lab=M}
C {lab_pin.sym} 1460 230 0 1 {name=l14_s lab=VGND}
C {lab_pin.sym} 1460 200 0 1 {name=l14_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MN_SCK
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 170 0 1 {name=l15_d lab=S}
C {lab_pin.sym} 1660 200 0 0 {name=l15_g lab=CLKBB}
C {lab_pin.sym} 1700 230 0 1 {name=l15_s lab=bs}
C {lab_pin.sym} 1700 200 0 1 {name=l15_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 400 0 0 {name=MN_SFC
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l16_d lab=S}
C {lab_pin.sym} -20 400 0 0 {name=l16_g lab=CLKB}
C {lab_pin.sym} 20 430 0 1 {name=l16_s lab=fs}
C {lab_pin.sym} 20 400 0 1 {name=l16_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 400 0 0 {name=MN_SFB
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 370 0 1 {name=l17_d lab=fs}
C {lab_pin.sym} 220 400 0 0 {name=l17_g lab=SB}
C {lab_pin.sym} 260 430 0 1 {name=l17_s lab=VGND}
C {lab_pin.sym} 260 400 0 1 {name=l17_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MN_SI
L=0.15
W=0.55
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l18_d lab=SB}
C {lab_pin.sym} 460 400 0 0 {name=l18_g lab=S}
C {lab_pin.sym} 500 430 0 1 {name=l18_s lab=VGND}
C {lab_pin.sym} 500 400 0 1 {name=l18_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MP_SIN
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 370 0 1 {name=l19_d lab=as}
C {lab_pin.sym} 700 400 0 0 {name=l19_g lab=M}
C {lab_pin.sym} 740 430 0 1 {name=l19_s lab=VPWR}
C {lab_pin.sym} 740 400 0 1 {name=l19_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 960 400 0 0 {name=MP_SCK
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 1 {name=l20_d lab=S}
C {lab_pin.sym} 940 400 0 0 {name=l20_g lab=CLKB}
C {lab_pin.sym} 980 430 0 1 {name=l20_s lab=as}
C {lab_pin.sym} 980 400 0 1 {name=l20_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 400 0 0 {name=MP_SFC
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l21_d lab=S}
C {lab_pin.sym} 1180 400 0 0 {name=l21_g lab=CLKBB}
C {lab_pin.sym} 1220 430 0 1 {name=l21_s lab=es}
C {lab_pin.sym} 1220 400 0 1 {name=l21_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1440 400 0 0 {name=MP_SFB
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 370 0 1 {name=l22_d lab=es}
C {lab_pin.sym} 1420 400 0 0 {name=l22_g lab=SB}
C {lab_pin.sym} 1460 430 0 1 {name=l22_s lab=VPWR}
C {lab_pin.sym} 1460 400 0 1 {name=l22_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 400 0 0 {name=MP_SI
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 370 0 1 {name=l23_d lab=SB}
C {lab_pin.sym} 1660 400 0 0 {name=l23_g lab=S}
C {lab_pin.sym} 1700 430 0 1 {name=l23_s lab=VPWR}
C {lab_pin.sym} 1700 400 0 1 {name=l23_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MN_Q1
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 570 0 1 {name=l24_d lab=Q}
C {lab_pin.sym} -20 600 0 0 {name=l24_g lab=S}
C {lab_pin.sym} 20 630 0 1 {name=l24_s lab=VGND}
C {lab_pin.sym} 20 600 0 1 {name=l24_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 600 0 0 {name=MP_Q1
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 570 0 1 {name=l25_d lab=Q}
C {lab_pin.sym} 220 600 0 0 {name=l25_g lab=S}
C {lab_pin.sym} 260 630 0 1 {name=l25_s lab=VPWR}
C {lab_pin.sym} 260 600 0 1 {name=l25_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 480 600 0 0 {name=MN_Q2
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 1 {name=l26_d lab=Q}
C {lab_pin.sym} 460 600 0 0 {name=l26_g lab=S}
C {lab_pin.sym} 500 630 0 1 {name=l26_s lab=VGND}
C {lab_pin.sym} 500 600 0 1 {name=l26_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 600 0 0 {name=MP_Q2
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=l27_d lab=Q}
C {lab_pin.sym} 700 600 0 0 {name=l27_g lab=S}
C {lab_pin.sym} 740 630 0 1 {name=l27_s lab=VPWR}
C {lab_pin.sym} 740 600 0 1 {name=l27_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 960 600 0 0 {name=MN_CKB2
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 570 0 1 {name=l28_d lab=CLKB2}
C {lab_pin.sym} 940 600 0 0 {name=l28_g lab=CLKBB}
C {lab_pin.sym} 980 630 0 1 {name=l28_s lab=VGND}
C {lab_pin.sym} 980 600 0 1 {name=l28_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 600 0 0 {name=MP_CKB2
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 570 0 1 {name=l29_d lab=CLKB2}
C {lab_pin.sym} 1180 600 0 0 {name=l29_g lab=CLKBB}
C {lab_pin.sym} 1220 630 0 1 {name=l29_s lab=VPWR}
C {lab_pin.sym} 1220 600 0 1 {name=l29_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 600 0 0 {name=MN_HIN
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1460 570 0 1 {name=l30_d lab=bh}
C {lab_pin.sym} 1420 600 0 0 {name=l30_g lab=D}
C {lab_pin.sym} 1460 630 0 1 {name=l30_s lab=VGND}
C {lab_pin.sym} 1460 600 0 1 {name=l30_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1680 600 0 0 {name=MN_HCK
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 570 0 1 {name=l31_d lab=SHN}
C {lab_pin.sym} 1660 600 0 0 {name=l31_g lab=CLKBB}
C {lab_pin.sym} 1700 630 0 1 {name=l31_s lab=bh}
C {lab_pin.sym} 1700 600 0 1 {name=l31_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 800 0 0 {name=MN_HFC
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l32_d lab=SHN}
C {lab_pin.sym} -20 800 0 0 {name=l32_g lab=CLKB2}
C {lab_pin.sym} 20 830 0 1 {name=l32_s lab=fh}
C {lab_pin.sym} 20 800 0 1 {name=l32_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 800 0 0 {name=MN_HFB
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 770 0 1 {name=l33_d lab=fh}
C {lab_pin.sym} 220 800 0 0 {name=l33_g lab=SH}
C {lab_pin.sym} 260 830 0 1 {name=l33_s lab=VGND}
C {lab_pin.sym} 260 800 0 1 {name=l33_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 480 800 0 0 {name=MN_HI
L=0.15
W=0.63
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 770 0 1 {name=l34_d lab=SH}
C {lab_pin.sym} 460 800 0 0 {name=l34_g lab=SHN}
C {lab_pin.sym} 500 830 0 1 {name=l34_s lab=VGND}
C {lab_pin.sym} 500 800 0 1 {name=l34_b lab=VNB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 800 0 0 {name=MP_HIN
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 740 770 0 1 {name=l35_d lab=ah}
C {lab_pin.sym} 700 800 0 0 {name=l35_g lab=D}
C {lab_pin.sym} 740 830 0 1 {name=l35_s lab=VPWR}
C {lab_pin.sym} 740 800 0 1 {name=l35_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 960 800 0 0 {name=MP_HCK
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 980 770 0 1 {name=l36_d lab=SHN}
C {lab_pin.sym} 940 800 0 0 {name=l36_g lab=CLKB2}
C {lab_pin.sym} 980 830 0 1 {name=l36_s lab=ah}
C {lab_pin.sym} 980 800 0 1 {name=l36_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1200 800 0 0 {name=MP_HFC
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1220 770 0 1 {name=l37_d lab=SHN}
C {lab_pin.sym} 1180 800 0 0 {name=l37_g lab=CLKBB}
C {lab_pin.sym} 1220 830 0 1 {name=l37_s lab=eh}
C {lab_pin.sym} 1220 800 0 1 {name=l37_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 800 0 0 {name=MP_HFB
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1460 770 0 1 {name=l38_d lab=eh}
C {lab_pin.sym} 1420 800 0 0 {name=l38_g lab=SH}
C {lab_pin.sym} 1460 830 0 1 {name=l38_s lab=VPWR}
C {lab_pin.sym} 1460 800 0 1 {name=l38_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 800 0 0 {name=MP_HI
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 1700 770 0 1 {name=l39_d lab=SH}
C {lab_pin.sym} 1660 800 0 0 {name=l39_g lab=SHN}
C {lab_pin.sym} 1700 830 0 1 {name=l39_s lab=VPWR}
C {lab_pin.sym} 1700 800 0 1 {name=l39_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 1000 0 0 {name=MN_X_SH
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 970 0 1 {name=l40_d lab=X}
C {lab_pin.sym} -20 1000 0 0 {name=l40_g lab=SH}
C {lab_pin.sym} 20 1030 0 1 {name=l40_s lab=n1}
C {lab_pin.sym} 20 1000 0 1 {name=l40_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 1000 0 0 {name=MN_XN_SHN
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 260 970 0 1 {name=l41_d lab=XN}
C {lab_pin.sym} 220 1000 0 0 {name=l41_g lab=SHN}
C {lab_pin.sym} 260 1030 0 1 {name=l41_s lab=n1}
C {lab_pin.sym} 260 1000 0 1 {name=l41_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 1000 0 0 {name=MN_X_SHN
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 970 0 1 {name=l42_d lab=X}
C {lab_pin.sym} 460 1000 0 0 {name=l42_g lab=SHN}
C {lab_pin.sym} 500 1030 0 1 {name=l42_s lab=n2}
C {lab_pin.sym} 500 1000 0 1 {name=l42_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 1000 0 0 {name=MN_XN_SH
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 970 0 1 {name=l43_d lab=XN}
C {lab_pin.sym} 700 1000 0 0 {name=l43_g lab=SH}
C {lab_pin.sym} 740 1030 0 1 {name=l43_s lab=n2}
C {lab_pin.sym} 740 1000 0 1 {name=l43_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 1000 0 0 {name=MN_A
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 970 0 1 {name=l44_d lab=n1}
C {lab_pin.sym} 940 1000 0 0 {name=l44_g lab=SB}
C {lab_pin.sym} 980 1030 0 1 {name=l44_s lab=f1}
C {lab_pin.sym} 980 1000 0 1 {name=l44_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 1000 0 0 {name=MN_AN
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 970 0 1 {name=l45_d lab=n2}
C {lab_pin.sym} 1180 1000 0 0 {name=l45_g lab=S}
C {lab_pin.sym} 1220 1030 0 1 {name=l45_s lab=f2}
C {lab_pin.sym} 1220 1000 0 1 {name=l45_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 1000 0 0 {name=MN_FOOT1
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 970 0 1 {name=l46_d lab=f1}
C {lab_pin.sym} 1420 1000 0 0 {name=l46_g lab=CLKB2}
C {lab_pin.sym} 1460 1030 0 1 {name=l46_s lab=VGND}
C {lab_pin.sym} 1460 1000 0 1 {name=l46_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 1000 0 0 {name=MN_FOOT2
L=0.15
W=0.50
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 970 0 1 {name=l47_d lab=f2}
C {lab_pin.sym} 1660 1000 0 0 {name=l47_g lab=CLKB2}
C {lab_pin.sym} 1700 1030 0 1 {name=l47_s lab=VGND}
C {lab_pin.sym} 1700 1000 0 1 {name=l47_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 1200 0 0 {name=MP_PRE_X
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 1170 0 1 {name=l48_d lab=X}
C {lab_pin.sym} -20 1200 0 0 {name=l48_g lab=CLKB2}
C {lab_pin.sym} 20 1230 0 1 {name=l48_s lab=VPWR}
C {lab_pin.sym} 20 1200 0 1 {name=l48_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 240 1200 0 0 {name=MP_PRE_XN
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 1170 0 1 {name=l49_d lab=XN}
C {lab_pin.sym} 220 1200 0 0 {name=l49_g lab=CLKB2}
C {lab_pin.sym} 260 1230 0 1 {name=l49_s lab=VPWR}
C {lab_pin.sym} 260 1200 0 1 {name=l49_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 480 1200 0 0 {name=MP_PU_X
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 1170 0 1 {name=l50_d lab=X}
C {lab_pin.sym} 460 1200 0 0 {name=l50_g lab=XN}
C {lab_pin.sym} 500 1230 0 1 {name=l50_s lab=VPWR}
C {lab_pin.sym} 500 1200 0 1 {name=l50_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 720 1200 0 0 {name=MP_PU_XN
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 1170 0 1 {name=l51_d lab=XN}
C {lab_pin.sym} 700 1200 0 0 {name=l51_g lab=X}
C {lab_pin.sym} 740 1230 0 1 {name=l51_s lab=VPWR}
C {lab_pin.sym} 740 1200 0 1 {name=l51_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 960 1200 0 0 {name=MN_ERR
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 1170 0 1 {name=l52_d lab=ERR}
C {lab_pin.sym} 940 1200 0 0 {name=l52_g lab=XN}
C {lab_pin.sym} 980 1230 0 1 {name=l52_s lab=VGND}
C {lab_pin.sym} 980 1200 0 1 {name=l52_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 1200 0 0 {name=MP_ERR
L=0.15
W=0.42
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 1170 0 1 {name=l53_d lab=ERR}
C {lab_pin.sym} 1180 1200 0 0 {name=l53_g lab=XN}
C {lab_pin.sym} 1220 1230 0 1 {name=l53_s lab=VPWR}
C {lab_pin.sym} 1220 1200 0 1 {name=l53_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1440 1200 0 0 {name=MP_HIN2
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=1440
}
C {lab_pin.sym} 1460 1170 0 1 {name=l54_d lab=ah2}
C {lab_pin.sym} 1420 1200 0 0 {name=l54_g lab=D}
C {lab_pin.sym} 1460 1230 0 1 {name=l54_s lab=VPWR}
C {lab_pin.sym} 1460 1200 0 1 {name=l54_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 1680 1200 0 0 {name=MP_HCK2
L=0.15
W=0.54
nf=1
mult=1
ad="expr{int((@nf + 1)/2) * @W / @nf * 0.29}"
pd="expr{2*int((@nf + 1)/2) * (@W / @nf + 0.29)}"
as="expr{int((@nf + 2)/2) * @W / @nf * 0.29}"
ps="expr{2*int((@nf + 2)/2) * (@W / @nf + 0.29)}"
nrd="expr{0.29 / @W }" nrs="expr{0.29 / @W }"
sa=0 sb=0 sd=0
model=pfet_01v8_hvt
spiceprefix=1680
}
C {lab_pin.sym} 1700 1170 0 1 {name=l55_d lab=SHN}
C {lab_pin.sym} 1660 1200 0 0 {name=l55_g lab=CLKB2}
C {lab_pin.sym} 1700 1230 0 1 {name=l55_s lab=ah2}
C {lab_pin.sym} 1700 1200 0 1 {name=l55_b lab=VPB}
