v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -80 60 -80 {}
L 4 60 -80 60 80 {}
L 4 60 80 -60 80 {}
L 4 -60 80 -60 -80 {}
L 4 -80 -40 -60 -40 {}
L 4 -80 0 -60 0 {}
L 4 -80 40 -60 40 {}
L 4 60 -20 80 -20 {}
L 4 60 20 80 20 {}
L 4 -20 80 -20 100 {}
L 4 0 -100 0 -80 {}
L 4 0 80 0 100 {}
L 4 -30 20 -10 20 {}
L 4 -10 20 -10 -20 {}
L 4 -20 -20 10 -20 {}
L 4 -20 -20 -20 20 {}
L 4 10 -20 10 20 {}
L 4 0 20 30 20 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=INT dir=in}
B 5 -82.5 -42.5 -77.5 -37.5 {name=VREFP dir=in}
B 5 -82.5 37.5 -77.5 42.5 {name=VREFN dir=in}
B 5 -22.5 97.5 -17.5 102.5 {name=IBIAS dir=in}
B 5 77.5 -22.5 82.5 -17.5 {name=Q dir=out}
B 5 77.5 17.5 82.5 22.5 {name=QB dir=out}
B 5 -2.5 -102.5 2.5 -97.5 {name=VDDA dir=inout}
B 5 -2.5 97.5 2.5 102.5 {name=VSS dir=inout}
T {@name} 65 -95 0 0 0.2 0.2 {}
T {schmitt} -55 -75 0 0 0.2 0.2 {}
T {INT} -57.5 -10 0 0 0.15 0.15 {layer=7}
T {VREFP} -57.5 -50 0 0 0.15 0.15 {layer=7}
T {VREFN} -57.5 30 0 0 0.15 0.15 {layer=7}
T {IBIAS} -25 75 1 1 0.15 0.15 {layer=7}
T {Q} 57.5 -30 0 1 0.15 0.15 {layer=7}
T {QB} 57.5 10 0 1 0.15 0.15 {layer=7}
T {VDDA} 5 -77.5 0 0 0.15 0.15 {layer=7}
T {VSS} 5 62.5 0 0 0.15 0.15 {layer=7}
