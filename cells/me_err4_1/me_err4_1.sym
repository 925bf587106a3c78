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
L 4 -60 110 60 110 {}
L 4 -60 -80 -60 110 {}
L 4 60 -80 60 110 {}
T {@symname} -50 -100 0 0 0.25 0.25 {}
T {@name} -50 115 0 0 0.2 0.2 {}
L 4 -80 -40 -60 -40 {}
B 5 -82.5 -42.5 -77.5 -37.5 {name=A dir=in}
T {A} -55 -46 0 0 0.2 0.2 {}
L 4 -80 -10 -60 -10 {}
B 5 -82.5 -12.5 -77.5 -7.5 {name=B dir=in}
T {B} -55 -16 0 0 0.2 0.2 {}
L 4 -80 20 -60 20 {}
B 5 -82.5 17.5 -77.5 22.5 {name=C dir=in}
T {C} -55 14 0 0 0.2 0.2 {}
L 4 -80 50 -60 50 {}
B 5 -82.5 47.5 -77.5 52.5 {name=D dir=in}
T {D} -55 44 0 0 0.2 0.2 {}
L 4 -80 80 -60 80 {}
B 5 -82.5 77.5 -77.5 82.5 {name=CLK dir=in}
T {CLK} -55 74 0 0 0.2 0.2 {}
L 4 60 -40 80 -40 {}
B 5 77.5 -42.5 82.5 -37.5 {name=X dir=out}
T {X} 55 -46 0 1 0.2 0.2 {}
L 4 60 -10 80 -10 {}
B 5 77.5 -12.5 82.5 -7.5 {name=X_N dir=out}
T {X_N} 55 -16 0 1 0.2 0.2 {}
L 4 -20 -80 -20 -100 {}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VPWR dir=inout}
T {VPWR} -17 -76 0 0 0.15 0.15 {}
L 4 20 -80 20 -100 {}
B 5 17.5 -102.5 22.5 -97.5 {name=VPB dir=inout}
T {VPB} 23 -76 0 0 0.15 0.15 {}
L 4 -20 110 -20 130 {}
B 5 -22.5 127.5 -17.5 132.5 {name=VGND dir=inout}
T {VGND} -17 96 0 0 0.15 0.15 {}
L 4 20 110 20 130 {}
B 5 17.5 127.5 22.5 132.5 {name=VNB dir=inout}
T {VNB} 23 96 0 0 0.15 0.15 {}
