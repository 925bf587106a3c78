v {xschem version=3.4.7 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=x1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 -60 80 60 80 {}
L 4 -60 -80 -60 80 {}
L 4 60 -80 60 80 {}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} -50 85 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=CLK dir=in}
T {CLK} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=D dir=in}
T {D} -55 -16 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=Q dir=out}
T {Q} 55 -46 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=WARN dir=out}
T {WARN} 55 -16 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
T {VPWR} -17 -76 0 0 0.15 0.15 {}
L 4 20 -80 20 -100 {}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
T {VPB} 23 -76 0 0 0.15 0.15 {}
L 4 -20 80 -20 100 {}
B 5 -22.5 97.5 -17.5 102.5 {name=VGND dir=inout}
T {VGND} -17 66 0 0 0.15 0.15 {}
L 4 20 80 20 100 {}
B 5 17.5 97.5 22.5 102.5 {name=VNB dir=inout}
T {VNB} 23 66 0 0 0.15 0.15 {}
