v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_npmix_xor2_1: NP-mixed dynamic DCVSL XOR2 (study 3.6). X = A xor B while CLK=1; X = X_N = 1 while CLK=0.} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=A}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=B}
C {ipin.sym} 120 -160 0 0 {name=p3 lab=CLK}
C {opin.sym} 200 -160 0 0 {name=p4 lab=X}
C {opin.sym} 280 -160 0 0 {name=p5 lab=X_N}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VGND}
C {iopin.sym} 440 -160 0 0 {name=p7 lab=VNB}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VPB}
C {iopin.sym} 600 -160 0 0 {name=p9 lab=VPWR}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPRE_X
L=0.15
W=0.545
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
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=X}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=VPWR}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 240 0 0 0 {name=MPRE_XN
L=0.15
W=0.545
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
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=X_N}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=CLK}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=VPWR}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 480 0 0 0 {name=MKP_X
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=X}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=X_N}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=VPWR}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 720 0 0 0 {name=MKP_XN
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
model=pfet_01v8_hvt
spiceprefix=X
}
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=X_N}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=X}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=VPWR}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 0 200 0 0 {name=MFOOT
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
C {lab_pin.sym} 20 170 0 1 {name=l4_d lab=f}
C {lab_pin.sym} -20 200 0 0 {name=l4_g lab=CLK}
C {lab_pin.sym} 20 230 0 1 {name=l4_s lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 200 0 0 {name=MN_A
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
C {lab_pin.sym} 260 170 0 1 {name=l5_d lab=n1}
C {lab_pin.sym} 220 200 0 0 {name=l5_g lab=A}
C {lab_pin.sym} 260 230 0 1 {name=l5_s lab=f}
C {lab_pin.sym} 260 200 0 1 {name=l5_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 200 0 0 {name=MP_A
L=0.15
W=0.545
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
C {lab_pin.sym} 500 170 0 1 {name=l6_d lab=n2}
C {lab_pin.sym} 460 200 0 0 {name=l6_g lab=A}
C {lab_pin.sym} 500 230 0 1 {name=l6_s lab=f}
C {lab_pin.sym} 500 200 0 1 {name=l6_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 200 0 0 {name=MN_X_B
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
C {lab_pin.sym} 740 170 0 1 {name=l7_d lab=X}
C {lab_pin.sym} 700 200 0 0 {name=l7_g lab=B}
C {lab_pin.sym} 740 230 0 1 {name=l7_s lab=n1}
C {lab_pin.sym} 740 200 0 1 {name=l7_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MP_XN_B
L=0.15
W=0.545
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
C {lab_pin.sym} 20 370 0 1 {name=l8_d lab=X_N}
C {lab_pin.sym} -20 400 0 0 {name=l8_g lab=B}
C {lab_pin.sym} 20 430 0 1 {name=l8_s lab=n1}
C {lab_pin.sym} 20 400 0 1 {name=l8_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 240 400 0 0 {name=MN_XN_B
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
C {lab_pin.sym} 260 370 0 1 {name=l9_d lab=X_N}
C {lab_pin.sym} 220 400 0 0 {name=l9_g lab=B}
C {lab_pin.sym} 260 430 0 1 {name=l9_s lab=n2}
C {lab_pin.sym} 260 400 0 1 {name=l9_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 400 0 0 {name=MP_X_B
L=0.15
W=0.545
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
C {lab_pin.sym} 500 370 0 1 {name=l10_d lab=X}
C {lab_pin.sym} 460 400 0 0 {name=l10_g lab=B}
C {lab_pin.sym} 500 430 0 1 {name=l10_s lab=n2}
C {lab_pin.sym} 500 400 0 1 {name=l10_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 720 400 0 0 {name=MKN_X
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
C {lab_pin.sym} 740 370 0 1 {name=l11_d lab=X}
C {lab_pin.sym} 700 400 0 0 {name=l11_g lab=X_N}
C {lab_pin.sym} 740 430 0 1 {name=l11_s lab=f}
C {lab_pin.sym} 740 400 0 1 {name=l11_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 600 0 0 {name=MKN_XN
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
C {lab_pin.sym} 20 570 0 1 {name=l12_d lab=X_N}
C {lab_pin.sym} -20 600 0 0 {name=l12_g lab=X}
C {lab_pin.sym} 20 630 0 1 {name=l12_s lab=f}
C {lab_pin.sym} 20 600 0 1 {name=l12_b lab=VNB}
