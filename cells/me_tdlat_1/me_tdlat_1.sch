v {xschem version=3.4.7 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {me_tdlat_1: transition-detecting time-borrowing latch (double height). Q follows D while CLK is high, holds while CLK is low; ERR rises on a D transition while CLK is high and is cleared when CLK falls.} -40 -260 0 0 0.4 0.4 {}
C {ipin.sym} -40 -160 0 0 {name=p1 lab=CLK}
C {ipin.sym} 40 -160 0 0 {name=p2 lab=D}
C {opin.sym} 120 -160 0 0 {name=p3 lab=Q}
C {opin.sym} 200 -160 0 0 {name=p4 lab=ERR}
C {iopin.sym} 280 -160 0 0 {name=p5 lab=VPWR}
C {iopin.sym} 360 -160 0 0 {name=p6 lab=VPB}
C {iopin.sym} 440 -160 0 0 {name=p7 lab=VGND}
C {iopin.sym} 520 -160 0 0 {name=p8 lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 0 0 0 0 {name=MNIC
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 -30 0 1 {name=l0_d lab=a}
C {lab_pin.sym} -20 0 0 0 {name=l0_g lab=CLK}
C {lab_pin.sym} 20 30 0 1 {name=l0_s lab=VGND}
C {lab_pin.sym} 20 0 0 1 {name=l0_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 240 0 0 0 {name=MNID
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 260 -30 0 1 {name=l1_d lab=M}
C {lab_pin.sym} 220 0 0 0 {name=l1_g lab=D}
C {lab_pin.sym} 260 30 0 1 {name=l1_s lab=a}
C {lab_pin.sym} 260 0 0 1 {name=l1_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 0 0 0 {name=MPIC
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
C {lab_pin.sym} 500 -30 0 1 {name=l2_d lab=b}
C {lab_pin.sym} 460 0 0 0 {name=l2_g lab=CLKB}
C {lab_pin.sym} 500 30 0 1 {name=l2_s lab=VPWR}
C {lab_pin.sym} 500 0 0 1 {name=l2_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 720 0 0 0 {name=MPID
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
C {lab_pin.sym} 740 -30 0 1 {name=l3_d lab=M}
C {lab_pin.sym} 700 0 0 0 {name=l3_g lab=D}
C {lab_pin.sym} 740 30 0 1 {name=l3_s lab=b}
C {lab_pin.sym} 740 0 0 1 {name=l3_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 960 0 0 0 {name=MNFC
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 980 -30 0 1 {name=l4_d lab=c}
C {lab_pin.sym} 940 0 0 0 {name=l4_g lab=CLKB}
C {lab_pin.sym} 980 30 0 1 {name=l4_s lab=VGND}
C {lab_pin.sym} 980 0 0 1 {name=l4_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 0 0 0 {name=MNFQ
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1220 -30 0 1 {name=l5_d lab=M}
C {lab_pin.sym} 1180 0 0 0 {name=l5_g lab=Q}
C {lab_pin.sym} 1220 30 0 1 {name=l5_s lab=c}
C {lab_pin.sym} 1220 0 0 1 {name=l5_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1440 0 0 0 {name=MPFC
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
C {lab_pin.sym} 1460 -30 0 1 {name=l6_d lab=e}
C {lab_pin.sym} 1420 0 0 0 {name=l6_g lab=CLK}
C {lab_pin.sym} 1460 30 0 1 {name=l6_s lab=VPWR}
C {lab_pin.sym} 1460 0 0 1 {name=l6_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 0 0 0 {name=MPFQ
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
C {lab_pin.sym} 1700 -30 0 1 {name=l7_d lab=M}
C {lab_pin.sym} 1660 0 0 0 {name=l7_g lab=Q}
C {lab_pin.sym} 1700 30 0 1 {name=l7_s lab=e}
C {lab_pin.sym} 1700 0 0 1 {name=l7_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 0 0 0 {name=MNCB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 1940 -30 0 1 {name=l8_d lab=CLKB}
C {lab_pin.sym} 1900 0 0 0 {name=l8_g lab=CLK}
C {lab_pin.sym} 1940 30 0 1 {name=l8_s lab=VGND}
C {lab_pin.sym} 1940 0 0 1 {name=l8_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2160 0 0 0 {name=MPCB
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
C {lab_pin.sym} 2180 -30 0 1 {name=l9_d lab=CLKB}
C {lab_pin.sym} 2140 0 0 0 {name=l9_g lab=CLK}
C {lab_pin.sym} 2180 30 0 1 {name=l9_s lab=VPWR}
C {lab_pin.sym} 2180 0 0 1 {name=l9_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 0 200 0 0 {name=MNQ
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 20 170 0 1 {name=l10_d lab=Q}
C {lab_pin.sym} -20 200 0 0 {name=l10_g lab=M}
C {lab_pin.sym} 20 230 0 1 {name=l10_s lab=VGND}
C {lab_pin.sym} 20 200 0 1 {name=l10_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 240 200 0 0 {name=MPQ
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
C {lab_pin.sym} 260 170 0 1 {name=l11_d lab=Q}
C {lab_pin.sym} 220 200 0 0 {name=l11_g lab=M}
C {lab_pin.sym} 260 230 0 1 {name=l11_s lab=VPWR}
C {lab_pin.sym} 260 200 0 1 {name=l11_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 480 200 0 0 {name=MNDB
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 170 0 1 {name=l12_d lab=DB}
C {lab_pin.sym} 460 200 0 0 {name=l12_g lab=D}
C {lab_pin.sym} 500 230 0 1 {name=l12_s lab=VGND}
C {lab_pin.sym} 500 200 0 1 {name=l12_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 200 0 0 {name=MPDB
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
C {lab_pin.sym} 740 170 0 1 {name=l13_d lab=DB}
C {lab_pin.sym} 700 200 0 0 {name=l13_g lab=D}
C {lab_pin.sym} 740 230 0 1 {name=l13_s lab=VPWR}
C {lab_pin.sym} 740 200 0 1 {name=l13_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 960 200 0 0 {name=MNN2A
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
C {lab_pin.sym} 980 170 0 1 {name=l14_d lab=N2}
C {lab_pin.sym} 940 200 0 0 {name=l14_g lab=DB}
C {lab_pin.sym} 980 230 0 1 {name=l14_s lab=s2}
C {lab_pin.sym} 980 200 0 1 {name=l14_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 1200 200 0 0 {name=MNN2B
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
C {lab_pin.sym} 1220 170 0 1 {name=l15_d lab=s2}
C {lab_pin.sym} 1180 200 0 0 {name=l15_g lab=DB}
C {lab_pin.sym} 1220 230 0 1 {name=l15_s lab=VGND}
C {lab_pin.sym} 1220 200 0 1 {name=l15_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 1440 200 0 0 {name=MPN2A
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
C {lab_pin.sym} 1460 170 0 1 {name=l16_d lab=N2}
C {lab_pin.sym} 1420 200 0 0 {name=l16_g lab=DB}
C {lab_pin.sym} 1460 230 0 1 {name=l16_s lab=p2}
C {lab_pin.sym} 1460 200 0 1 {name=l16_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 1680 200 0 0 {name=MPN2B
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
C {lab_pin.sym} 1700 170 0 1 {name=l17_d lab=p2}
C {lab_pin.sym} 1660 200 0 0 {name=l17_g lab=DB}
C {lab_pin.sym} 1700 230 0 1 {name=l17_s lab=VPWR}
C {lab_pin.sym} 1700 200 0 1 {name=l17_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 1920 200 0 0 {name=MNN3A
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
C {lab_pin.sym} 1940 170 0 1 {name=l18_d lab=N3}
C {lab_pin.sym} 1900 200 0 0 {name=l18_g lab=N2}
C {lab_pin.sym} 1940 230 0 1 {name=l18_s lab=s3}
C {lab_pin.sym} 1940 200 0 1 {name=l18_b lab=VNB}
C {sky130_fd_pr/nfet_01v8.sym} 2160 200 0 0 {name=MNN3B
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
C {lab_pin.sym} 2180 170 0 1 {name=l19_d lab=s3}
C {lab_pin.sym} 2140 200 0 0 {name=l19_g lab=N2}
C {lab_pin.sym} 2180 230 0 1 {name=l19_s lab=VGND}
C {lab_pin.sym} 2180 200 0 1 {name=l19_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 0 400 0 0 {name=MPN3A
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
C {lab_pin.sym} 20 370 0 1 {name=l20_d lab=N3}
C {lab_pin.sym} -20 400 0 0 {name=l20_g lab=N2}
C {lab_pin.sym} 20 430 0 1 {name=l20_s lab=p3}
C {lab_pin.sym} 20 400 0 1 {name=l20_b lab=VPB}
C {sky130_fd_pr/pfet_01v8.sym} 240 400 0 0 {name=MPN3B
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
C {lab_pin.sym} 260 370 0 1 {name=l21_d lab=p3}
C {lab_pin.sym} 220 400 0 0 {name=l21_g lab=N2}
C {lab_pin.sym} 260 430 0 1 {name=l21_s lab=VPWR}
C {lab_pin.sym} 260 400 0 1 {name=l21_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 480 400 0 0 {name=MNN4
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
model=nfet_01v8
spiceprefix=X
}
C {lab_pin.sym} 500 370 0 1 {name=l22_d lab=N4}
C {lab_pin.sym} 460 400 0 0 {name=l22_g lab=N3}
C {lab_pin.sym} 500 430 0 1 {name=l22_s lab=VGND}
C {lab_pin.sym} 500 400 0 1 {name=l22_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 720 400 0 0 {name=MPN4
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
C {lab_pin.sym} 740 370 0 1 {name=l23_d lab=N4}
C {lab_pin.sym} 700 400 0 0 {name=l23_g lab=N3}
C {lab_pin.sym} 740 430 0 1 {name=l23_s lab=VPWR}
C {lab_pin.sym} 740 400 0 1 {name=l23_b lab=VPB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 960 400 0 0 {name=MNFT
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 980 370 0 1 {name=l24_d lab=f}
C {lab_pin.sym} 940 400 0 0 {name=l24_g lab=CLK}
C {lab_pin.sym} 980 430 0 1 {name=l24_s lab=VGND}
C {lab_pin.sym} 980 400 0 1 {name=l24_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1200 400 0 0 {name=MNAD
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1220 370 0 1 {name=l25_d lab=m1}
C {lab_pin.sym} 1180 400 0 0 {name=l25_g lab=D}
C {lab_pin.sym} 1220 430 0 1 {name=l25_s lab=f}
C {lab_pin.sym} 1220 400 0 1 {name=l25_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1440 400 0 0 {name=MNA3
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1460 370 0 1 {name=l26_d lab=X}
C {lab_pin.sym} 1420 400 0 0 {name=l26_g lab=N3}
C {lab_pin.sym} 1460 430 0 1 {name=l26_s lab=m1}
C {lab_pin.sym} 1460 400 0 1 {name=l26_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1680 400 0 0 {name=MNBD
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1700 370 0 1 {name=l27_d lab=m2}
C {lab_pin.sym} 1660 400 0 0 {name=l27_g lab=DB}
C {lab_pin.sym} 1700 430 0 1 {name=l27_s lab=f}
C {lab_pin.sym} 1700 400 0 1 {name=l27_b lab=VNB}
C {sky130_fd_pr/nfet_01v8_lvt.sym} 1920 400 0 0 {name=MNB4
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
model=nfet_01v8_lvt
spiceprefix=X
}
C {lab_pin.sym} 1940 370 0 1 {name=l28_d lab=X}
C {lab_pin.sym} 1900 400 0 0 {name=l28_g lab=N4}
C {lab_pin.sym} 1940 430 0 1 {name=l28_s lab=m2}
C {lab_pin.sym} 1940 400 0 1 {name=l28_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 2160 400 0 0 {name=MPPRE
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
C {lab_pin.sym} 2180 370 0 1 {name=l29_d lab=X}
C {lab_pin.sym} 2140 400 0 0 {name=l29_g lab=CLK}
C {lab_pin.sym} 2180 430 0 1 {name=l29_s lab=VPWR}
C {lab_pin.sym} 2180 400 0 1 {name=l29_b lab=VPB}
C {sky130_fd_pr/pfet_01v8_hvt.sym} 0 600 0 0 {name=MPKEEP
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
C {lab_pin.sym} 20 570 0 1 {name=l30_d lab=X}
C {lab_pin.sym} -20 600 0 0 {name=l30_g lab=K}
C {lab_pin.sym} 20 630 0 1 {name=l30_s lab=VPWR}
C {lab_pin.sym} 20 600 0 1 {name=l30_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 240 600 0 0 {name=MNERR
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
C {lab_pin.sym} 260 570 0 1 {name=l31_d lab=ERR}
C {lab_pin.sym} 220 600 0 0 {name=l31_g lab=X}
C {lab_pin.sym} 260 630 0 1 {name=l31_s lab=VGND}
C {lab_pin.sym} 260 600 0 1 {name=l31_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 480 600 0 0 {name=MPERR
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
C {lab_pin.sym} 500 570 0 1 {name=l32_d lab=ERR}
C {lab_pin.sym} 460 600 0 0 {name=l32_g lab=X}
C {lab_pin.sym} 500 630 0 1 {name=l32_s lab=VPWR}
C {lab_pin.sym} 500 600 0 1 {name=l32_b lab=VPB}
C {sky130_fd_pr/nfet_01v8.sym} 720 600 0 0 {name=MNK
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
C {lab_pin.sym} 740 570 0 1 {name=l33_d lab=K}
C {lab_pin.sym} 700 600 0 0 {name=l33_g lab=X}
C {lab_pin.sym} 740 630 0 1 {name=l33_s lab=VGND}
C {lab_pin.sym} 740 600 0 1 {name=l33_b lab=VNB}
C {sky130_fd_pr/pfet_01v8.sym} 960 600 0 0 {name=MPK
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
C {lab_pin.sym} 980 570 0 1 {name=l34_d lab=K}
C {lab_pin.sym} 940 600 0 0 {name=l34_g lab=X}
C {lab_pin.sym} 980 630 0 1 {name=l34_s lab=VPWR}
C {lab_pin.sym} 980 600 0 1 {name=l34_b lab=VPB}
