v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_errlatch_1: sticky error latch (double height). Q rises when E=CLK=1 (CLR_B=1) and stays high until CLR_B=0 (asynchronous clear, dominant).} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=E}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=CLK}
C {ipin.sym} 120 -160 0 0 {name=p3 lab=CLR_B}
C {opin.sym} 200 -160 0 0 {name=p4 lab=Q}
C {iopin.sym} 280 -160 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VPB}
C {iopin.sym} 440 -160 0 0 {name=p7 lab=VGND}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 0 0 0 {name=MPCLR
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
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=S}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=CLR_B}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=VPWR}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 240 0 0 0 {name=MPKEEP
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
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=S}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=Q}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=VPWR}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 480 0 0 0 {name=MNSETE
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
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=S}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=E}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=a}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 720 0 0 0 {name=MNSETC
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
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=a}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=CLK}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=b}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNHOLD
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
C {lab_pin.sym} 980 -30 0 1 {name=l4_d lab=S}
C {lab_pin.sym} 940 0 0 0 {name=l4_g lab=Q}
C {lab_pin.sym} 980 30 0 1 {name=l4_s lab=b}
C {lab_pin.sym} 980 0 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNCLR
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
C {lab_pin.sym} 1220 -30 0 1 {name=l5_d lab=b}
C {lab_pin.sym} 1180 0 0 0 {name=l5_g lab=CLR_B}
C {lab_pin.sym} 1220 30 0 1 {name=l5_s lab=VGND}
C {lab_pin.sym} 1220 0 0 1 {name=l5_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1440 0 0 0 {name=MNOUT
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
C {lab_pin.sym} 1460 -30 0 1 {name=l6_d lab=Q}
C {lab_pin.sym} 1420 0 0 0 {name=l6_g lab=S}
C {lab_pin.sym} 1460 30 0 1 {name=l6_s lab=VGND}
C {lab_pin.sym} 1460 0 0 1 {name=l6_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPOUT1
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1700 -30 0 1 {name=l7_d lab=Q}
C {lab_pin.sym} 1660 0 0 0 {name=l7_g lab=S}
C {lab_pin.sym} 1700 30 0 1 {name=l7_s lab=VPWR}
C {lab_pin.sym} 1700 0 0 1 {name=l7_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1920 0 0 0 {name=MPOUT2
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
model=pfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 1 {name=l8_d lab=Q}
C {lab_pin.sym} 1900 0 0 0 {name=l8_g lab=S}
C {lab_pin.sym} 1940 30 0 1 {name=l8_s lab=VPWR}
C {lab_pin.sym} 1940 0 0 1 {name=l8_b lab=VPB}
