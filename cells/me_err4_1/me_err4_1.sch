v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_err4_1: dynamic DCVSL OR4. X = A|B|C|D while CLK=1 (X_N its complement); X = X_N = 1 while CLK=0.} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=A}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=B}
C {ipin.sym} 120 -160 0 0 {name=p3 lab=C}
C {ipin.sym} 200 -160 0 0 {name=p4 lab=D}
C {ipin.sym} 280 -160 0 0 {name=p5 lab=CLK}
C {opin.sym} 360 -160 0 0 {name=p6 lab=X}
C {opin.sym} 440 -160 0 0 {name=p7 lab=X_N}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VGND}
C {iopin.sym} 600 -160 0 0 {name=p9 lab=VNB}
C {iopin.sym} 680 -160 0 0 {name=p10 lab=VPB}
C {iopin.sym} 760 -160 0 0 {name=p11 lab=VPWR}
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
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MINC_N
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
C {lab_pin.sym} 20 170 0 1 {name=l4_d lab=CN}
C {lab_pin.sym} -20 200 0 0 {name=l4_g lab=C}
C {lab_pin.sym} 20 230 0 1 {name=l4_s lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MINC_P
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
C {lab_pin.sym} 260 170 0 1 {name=l5_d lab=CN}
C {lab_pin.sym} 220 200 0 0 {name=l5_g lab=C}
C {lab_pin.sym} 260 230 0 1 {name=l5_s lab=VPWR}
C {lab_pin.sym} 260 200 0 1 {name=l5_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 200 0 0 {name=MIND_N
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
C {lab_pin.sym} 500 170 0 1 {name=l6_d lab=DN}
C {lab_pin.sym} 460 200 0 0 {name=l6_g lab=D}
C {lab_pin.sym} 500 230 0 1 {name=l6_s lab=VGND}
C {lab_pin.sym} 500 200 0 1 {name=l6_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MIND_P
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
C {lab_pin.sym} 740 170 0 1 {name=l7_d lab=DN}
C {lab_pin.sym} 700 200 0 0 {name=l7_g lab=D}
C {lab_pin.sym} 740 230 0 1 {name=l7_s lab=VPWR}
C {lab_pin.sym} 740 200 0 1 {name=l7_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 400 0 0 {name=MN_X_AN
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
C {lab_pin.sym} 20 370 0 1 {name=l8_d lab=X}
C {lab_pin.sym} -20 400 0 0 {name=l8_g lab=AN}
C {lab_pin.sym} 20 430 0 1 {name=l8_s lab=s1}
C {lab_pin.sym} 20 400 0 1 {name=l8_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MN_X_BN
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
C {lab_pin.sym} 260 370 0 1 {name=l9_d lab=s1}
C {lab_pin.sym} 220 400 0 0 {name=l9_g lab=BN}
C {lab_pin.sym} 260 430 0 1 {name=l9_s lab=s2}
C {lab_pin.sym} 260 400 0 1 {name=l9_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 400 0 0 {name=MN_X_CN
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
C {lab_pin.sym} 500 370 0 1 {name=l10_d lab=s2}
C {lab_pin.sym} 460 400 0 0 {name=l10_g lab=CN}
C {lab_pin.sym} 500 430 0 1 {name=l10_s lab=s3}
C {lab_pin.sym} 500 400 0 1 {name=l10_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 400 0 0 {name=MN_X_DN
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
C {lab_pin.sym} 740 370 0 1 {name=l11_d lab=s3}
C {lab_pin.sym} 700 400 0 0 {name=l11_g lab=DN}
C {lab_pin.sym} 740 430 0 1 {name=l11_s lab=f1}
C {lab_pin.sym} 740 400 0 1 {name=l11_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 600 0 0 {name=MFOOT1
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
C {lab_pin.sym} 20 570 0 1 {name=l12_d lab=f1}
C {lab_pin.sym} -20 600 0 0 {name=l12_g lab=CLK}
C {lab_pin.sym} 20 630 0 1 {name=l12_s lab=VGND}
C {lab_pin.sym} 20 600 0 1 {name=l12_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 600 0 0 {name=MN_XN_A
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
C {lab_pin.sym} 260 570 0 1 {name=l13_d lab=X_N}
C {lab_pin.sym} 220 600 0 0 {name=l13_g lab=A}
C {lab_pin.sym} 260 630 0 1 {name=l13_s lab=f2}
C {lab_pin.sym} 260 600 0 1 {name=l13_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 600 0 0 {name=MN_XN_B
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
C {lab_pin.sym} 500 570 0 1 {name=l14_d lab=X_N}
C {lab_pin.sym} 460 600 0 0 {name=l14_g lab=B}
C {lab_pin.sym} 500 630 0 1 {name=l14_s lab=f2}
C {lab_pin.sym} 500 600 0 1 {name=l14_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 600 0 0 {name=MN_XN_C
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
C {lab_pin.sym} 740 570 0 1 {name=l15_d lab=X_N}
C {lab_pin.sym} 700 600 0 0 {name=l15_g lab=C}
C {lab_pin.sym} 740 630 0 1 {name=l15_s lab=f2}
C {lab_pin.sym} 740 600 0 1 {name=l15_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 800 0 0 {name=MN_XN_D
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
C {lab_pin.sym} 20 770 0 1 {name=l16_d lab=X_N}
C {lab_pin.sym} -20 800 0 0 {name=l16_g lab=D}
C {lab_pin.sym} 20 830 0 1 {name=l16_s lab=f2}
C {lab_pin.sym} 20 800 0 1 {name=l16_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 800 0 0 {name=MFOOT2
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
C {lab_pin.sym} 260 770 0 1 {name=l17_d lab=f2}
C {lab_pin.sym} 220 800 0 0 {name=l17_g lab=CLK}
C {lab_pin.sym} 260 830 0 1 {name=l17_s lab=VGND}
C {lab_pin.sym} 260 800 0 1 {name=l17_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 800 0 0 {name=MPRE_X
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
C {lab_pin.sym} 500 770 0 1 {name=l18_d lab=X}
C {lab_pin.sym} 460 800 0 0 {name=l18_g lab=CLK}
C {lab_pin.sym} 500 830 0 1 {name=l18_s lab=VPWR}
C {lab_pin.sym} 500 800 0 1 {name=l18_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 720 800 0 0 {name=MPRE_XN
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
C {lab_pin.sym} 740 770 0 1 {name=l19_d lab=X_N}
C {lab_pin.sym} 700 800 0 0 {name=l19_g lab=CLK}
C {lab_pin.sym} 740 830 0 1 {name=l19_s lab=VPWR}
C {lab_pin.sym} 740 800 0 1 {name=l19_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 0 1000 0 0 {name=MPU_X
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
C {lab_pin.sym} 20 970 0 1 {name=l20_d lab=X}
C {lab_pin.sym} -20 1000 0 0 {name=l20_g lab=X_N}
C {lab_pin.sym} 20 1030 0 1 {name=l20_s lab=VPWR}
C {lab_pin.sym} 20 1000 0 1 {name=l20_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 240 1000 0 0 {name=MPU_XN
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
C {lab_pin.sym} 260 970 0 1 {name=l21_d lab=X_N}
C {lab_pin.sym} 220 1000 0 0 {name=l21_g lab=X}
C {lab_pin.sym} 260 1030 0 1 {name=l21_s lab=VPWR}
C {lab_pin.sym} 260 1000 0 1 {name=l21_b lab=VPB}
