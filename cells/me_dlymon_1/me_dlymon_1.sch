v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_dlymon_1: canary delay element, X = A delayed. Two inverting stages: stage 1 a stack of two series nfets and two series pfets on A, stage 2 a plain inverter driving X.} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=A}
C {opin.sym} 40 -160 0 0 {name=p2 lab=X}
C {iopin.sym} 120 -160 0 0 {name=p3 lab=VPWR}
C {iopin.sym} 200 -160 0 0 {name=p4 lab=VPB}
C {iopin.sym} 280 -160 0 0 {name=p5 lab=VGND}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MN1A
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
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=O1}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=A}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=n1}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MN1B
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
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=n1}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=A}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=VGND}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MP1A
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
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=O1}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=A}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=p1}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MP1B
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
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=p1}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=A}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=VPWR}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MN2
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
C {lab_pin.sym} 20 170 0 1 {name=l4_d lab=X}
C {lab_pin.sym} -20 200 0 0 {name=l4_g lab=O1}
C {lab_pin.sym} 20 230 0 1 {name=l4_s lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MP2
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
C {lab_pin.sym} 260 170 0 1 {name=l5_d lab=X}
C {lab_pin.sym} 220 200 0 0 {name=l5_g lab=O1}
C {lab_pin.sym} 260 230 0 1 {name=l5_s lab=VPWR}
C {lab_pin.sym} 260 200 0 1 {name=l5_b lab=VPB}
