v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_edcvsl_xor2_1: enhanced DCVSL type II XOR2 (study 3.5). X = A xor B while CLK=1; X = X_N = 1 while CLK=0.} -40 -300 0 0 0.4 0.4 {}
T {X_N rail: XOR tree from N through the CLK foot; X rail: one transistor (MR_N) gated by the tree's top node N.} -40 -260 0 0 0.3 0.3 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=A}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=B}
C {ipin.sym} 120 -160 0 0 {name=p3 lab=CLK}
C {opin.sym} 200 -160 0 0 {name=p4 lab=X}
C {opin.sym} 280 -160 0 0 {name=p5 lab=X_N}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VGND}
C {iopin.sym} 440 -160 0 0 {name=p7 lab=VNB}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VPB}
C {iopin.sym} 600 -160 0 0 {name=p9 lab=VPWR}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 0 0 0 {name=MINA_N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=AN}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MINA_P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=AN}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=A}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=VPWR}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MINB_N
L=0.15
W=0.635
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
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=BN}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=B}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=VGND}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MINB_P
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=BN}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=B}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=VPWR}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 200 0 0 {name=MPRE_X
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l4_d lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l4_g lab=CLK}
C {lab_pin.sym} 20 230 0 1 {name=l4_s lab=VPWR}
C {lab_pin.sym} 20 200 0 1 {name=l4_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MPRE_XN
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 170 0 1 {name=l5_d lab=X_N}
C {lab_pin.sym} 220 200 0 0 {name=l5_g lab=CLK}
C {lab_pin.sym} 260 230 0 1 {name=l5_s lab=VPWR}
C {lab_pin.sym} 260 200 0 1 {name=l5_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MFB_X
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l6_d lab=X}
C {lab_pin.sym} 460 200 0 0 {name=l6_g lab=X_N}
C {lab_pin.sym} 500 230 0 1 {name=l6_s lab=VPWR}
C {lab_pin.sym} 500 200 0 1 {name=l6_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MFB_XN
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 740 170 0 1 {name=l7_d lab=X_N}
C {lab_pin.sym} 700 200 0 0 {name=l7_g lab=X}
C {lab_pin.sym} 740 230 0 1 {name=l7_s lab=VPWR}
C {lab_pin.sym} 740 200 0 1 {name=l7_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MSW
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 370 0 1 {name=l8_d lab=X_N}
C {lab_pin.sym} -20 400 0 0 {name=l8_g lab=X}
C {lab_pin.sym} 20 430 0 1 {name=l8_s lab=N}
C {lab_pin.sym} 20 400 0 1 {name=l8_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MT_A
L=0.15
W=0.635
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
C {lab_pin.sym} 260 370 0 1 {name=l9_d lab=N}
C {lab_pin.sym} 220 400 0 0 {name=l9_g lab=A}
C {lab_pin.sym} 260 430 0 1 {name=l9_s lab=q1}
C {lab_pin.sym} 260 400 0 1 {name=l9_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MT_BN
L=0.15
W=0.635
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
C {lab_pin.sym} 500 370 0 1 {name=l10_d lab=q1}
C {lab_pin.sym} 460 400 0 0 {name=l10_g lab=BN}
C {lab_pin.sym} 500 430 0 1 {name=l10_s lab=f1}
C {lab_pin.sym} 500 400 0 1 {name=l10_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=MT_AN
L=0.15
W=0.635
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
C {lab_pin.sym} 740 370 0 1 {name=l11_d lab=N}
C {lab_pin.sym} 700 400 0 0 {name=l11_g lab=AN}
C {lab_pin.sym} 740 430 0 1 {name=l11_s lab=q2}
C {lab_pin.sym} 740 400 0 1 {name=l11_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MT_B
L=0.15
W=0.635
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
C {lab_pin.sym} 20 570 0 1 {name=l12_d lab=q2}
C {lab_pin.sym} -20 600 0 0 {name=l12_g lab=B}
C {lab_pin.sym} 20 630 0 1 {name=l12_s lab=f1}
C {lab_pin.sym} 20 600 0 1 {name=l12_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 600 0 0 {name=MFOOT
L=0.15
W=0.635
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
C {lab_pin.sym} 260 570 0 1 {name=l13_d lab=f1}
C {lab_pin.sym} 220 600 0 0 {name=l13_g lab=CLK}
C {lab_pin.sym} 260 630 0 1 {name=l13_s lab=VGND}
C {lab_pin.sym} 260 600 0 1 {name=l13_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=MR_XN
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 500 570 0 1 {name=l14_d lab=X}
C {lab_pin.sym} 460 600 0 0 {name=l14_g lab=X_N}
C {lab_pin.sym} 500 630 0 1 {name=l14_s lab=m1}
C {lab_pin.sym} 500 600 0 1 {name=l14_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=MR_CLK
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 740 570 0 1 {name=l15_d lab=m1}
C {lab_pin.sym} 700 600 0 0 {name=l15_g lab=CLK}
C {lab_pin.sym} 740 630 0 1 {name=l15_s lab=m2}
C {lab_pin.sym} 740 600 0 1 {name=l15_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MR_N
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 20 770 0 1 {name=l16_d lab=m2}
C {lab_pin.sym} -20 800 0 0 {name=l16_g lab=N}
C {lab_pin.sym} 20 830 0 1 {name=l16_s lab=VGND}
C {lab_pin.sym} 20 800 0 1 {name=l16_b lab=VNB}
