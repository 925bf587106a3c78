v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_saff_1: sense-amplifier flop (double height). SA precharged while CLK=0 (SN=RN=1), decides D at the rising CLK edge; MNSH (CLK) joins X1 and X2 so that the low side keeps a path to VGND while CLK is high; NAND SR latch holds Q, Q_N.} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=D}
C {opin.sym} 120 -160 0 0 {name=p3 lab=Q}
C {opin.sym} 200 -160 0 0 {name=p4 lab=Q_N}
C {iopin.sym} 280 -160 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VPB}
C {iopin.sym} 440 -160 0 0 {name=p7 lab=VGND}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MNF1
L=0.15
W=0.52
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
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=F}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 0 0 0 {name=MNF2
L=0.15
W=0.52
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
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=F}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=CLK}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=VGND}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MNIN
L=0.15
W=0.52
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
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=X1}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=D}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=F}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MNINB
L=0.15
W=0.52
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
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=X2}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=DN}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=F}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 0 0 0 {name=MNXS
L=0.15
W=0.52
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
C {lab_pin.sym} 980 -30 0 1 {name=l4_d lab=SN}
C {lab_pin.sym} 940 0 0 0 {name=l4_g lab=RN}
C {lab_pin.sym} 980 30 0 1 {name=l4_s lab=X1}
C {lab_pin.sym} 980 0 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 0 0 0 {name=MNXR
L=0.15
W=0.52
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
C {lab_pin.sym} 1220 -30 0 1 {name=l5_d lab=RN}
C {lab_pin.sym} 1180 0 0 0 {name=l5_g lab=SN}
C {lab_pin.sym} 1220 30 0 1 {name=l5_s lab=X2}
C {lab_pin.sym} 1220 0 0 1 {name=l5_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 -200 0 0 {name=MNSH
L=0.15
W=0.52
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
C {lab_pin.sym} 1220 -230 0 1 {name=l20_d lab=X1}
C {lab_pin.sym} 1180 -200 0 0 {name=l20_g lab=CLK}
C {lab_pin.sym} 1220 -170 0 1 {name=l20_s lab=X2}
C {lab_pin.sym} 1220 -200 0 1 {name=l20_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPXS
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
C {lab_pin.sym} 1460 -30 0 1 {name=l6_d lab=SN}
C {lab_pin.sym} 1420 0 0 0 {name=l6_g lab=RN}
C {lab_pin.sym} 1460 30 0 1 {name=l6_s lab=VPWR}
C {lab_pin.sym} 1460 0 0 1 {name=l6_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPXR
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
C {lab_pin.sym} 1700 -30 0 1 {name=l7_d lab=RN}
C {lab_pin.sym} 1660 0 0 0 {name=l7_g lab=SN}
C {lab_pin.sym} 1700 30 0 1 {name=l7_s lab=VPWR}
C {lab_pin.sym} 1700 0 0 1 {name=l7_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MPPS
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
C {lab_pin.sym} 1940 -30 0 1 {name=l8_d lab=SN}
C {lab_pin.sym} 1900 0 0 0 {name=l8_g lab=CLK}
C {lab_pin.sym} 1940 30 0 1 {name=l8_s lab=VPWR}
C {lab_pin.sym} 1940 0 0 1 {name=l8_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MPPR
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
C {lab_pin.sym} 2180 -30 0 1 {name=l9_d lab=RN}
C {lab_pin.sym} 2140 0 0 0 {name=l9_g lab=CLK}
C {lab_pin.sym} 2180 30 0 1 {name=l9_s lab=VPWR}
C {lab_pin.sym} 2180 0 0 1 {name=l9_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNDN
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
C {lab_pin.sym} 20 170 0 1 {name=l10_d lab=DN}
C {lab_pin.sym} -20 200 0 0 {name=l10_g lab=D}
C {lab_pin.sym} 20 230 0 1 {name=l10_s lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l10_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MPDN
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
C {lab_pin.sym} 260 170 0 1 {name=l11_d lab=DN}
C {lab_pin.sym} 220 200 0 0 {name=l11_g lab=D}
C {lab_pin.sym} 260 230 0 1 {name=l11_s lab=VPWR}
C {lab_pin.sym} 260 200 0 1 {name=l11_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNQS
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
C {lab_pin.sym} 500 170 0 1 {name=l12_d lab=Q}
C {lab_pin.sym} 460 200 0 0 {name=l12_g lab=SN}
C {lab_pin.sym} 500 230 0 1 {name=l12_s lab=m1}
C {lab_pin.sym} 500 200 0 1 {name=l12_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 720 200 0 0 {name=MNQQ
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
C {lab_pin.sym} 740 170 0 1 {name=l13_d lab=m1}
C {lab_pin.sym} 700 200 0 0 {name=l13_g lab=Q_N}
C {lab_pin.sym} 740 230 0 1 {name=l13_s lab=VGND}
C {lab_pin.sym} 740 200 0 1 {name=l13_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 960 200 0 0 {name=MPQS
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
C {lab_pin.sym} 980 170 0 1 {name=l14_d lab=Q}
C {lab_pin.sym} 940 200 0 0 {name=l14_g lab=SN}
C {lab_pin.sym} 980 230 0 1 {name=l14_s lab=VPWR}
C {lab_pin.sym} 980 200 0 1 {name=l14_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1200 200 0 0 {name=MPQQ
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
C {lab_pin.sym} 1220 170 0 1 {name=l15_d lab=Q}
C {lab_pin.sym} 1180 200 0 0 {name=l15_g lab=Q_N}
C {lab_pin.sym} 1220 230 0 1 {name=l15_s lab=VPWR}
C {lab_pin.sym} 1220 200 0 1 {name=l15_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 200 0 0 {name=MNRR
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
C {lab_pin.sym} 1460 170 0 1 {name=l16_d lab=Q_N}
C {lab_pin.sym} 1420 200 0 0 {name=l16_g lab=RN}
C {lab_pin.sym} 1460 230 0 1 {name=l16_s lab=m2}
C {lab_pin.sym} 1460 200 0 1 {name=l16_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1680 200 0 0 {name=MNRQ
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
C {lab_pin.sym} 1700 170 0 1 {name=l17_d lab=m2}
C {lab_pin.sym} 1660 200 0 0 {name=l17_g lab=Q}
C {lab_pin.sym} 1700 230 0 1 {name=l17_s lab=VGND}
C {lab_pin.sym} 1700 200 0 1 {name=l17_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1920 200 0 0 {name=MPRR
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
C {lab_pin.sym} 1940 170 0 1 {name=l18_d lab=Q_N}
C {lab_pin.sym} 1900 200 0 0 {name=l18_g lab=RN}
C {lab_pin.sym} 1940 230 0 1 {name=l18_s lab=VPWR}
C {lab_pin.sym} 1940 200 0 1 {name=l18_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 2160 200 0 0 {name=MPRQ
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
C {lab_pin.sym} 2180 170 0 1 {name=l19_d lab=Q_N}
C {lab_pin.sym} 2140 200 0 0 {name=l19_g lab=Q}
C {lab_pin.sym} 2180 230 0 1 {name=l19_s lab=VPWR}
C {lab_pin.sym} 2180 200 0 1 {name=l19_b lab=VPB}
