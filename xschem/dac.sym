v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -60 -60 60 -60 {}
L 4 60 -60 60 60 {}
L 4 60 60 -60 60 {}
L 4 -60 60 -60 -60 {}
L 4 -100 0 -60 0 {}
L 4 60 0 100 0 {}
L 4 -20 -100 -20 -60 {}
L 4 -20 60 -20 100 {}
L 4 20 -100 20 -60 {}
L 4 20 60 20 100 {}
L 4 30 -30 45 -30 {}
L 4 30 30 45 30 {}
L 4 30 -30 30 30 {}
L 4 30 0 45 0 {}
B 5 -102.5 -2.5 -97.5 2.5 {name=Q dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=D dir=out}
B 5 -22.5 -102.5 -17.5 -97.5 {name=VREFP dir=inout}
B 5 -22.5 97.5 -17.5 102.5 {name=VREFN dir=inout}
B 5 17.5 -102.5 22.5 -97.5 {name=VDDA dir=inout}
B 5 17.5 97.5 22.5 102.5 {name=VSS dir=inout}
T {Q} -95 -12.5 0 0 0.15 0.15 {layer=7}
T {D} 95 -12.5 0 1 0.15 0.15 {layer=7}
T {VREFP} -25 -95 1 0 0.15 0.15 {layer=7}
T {VREFN} -25 95 3 0 0.15 0.15 {layer=7}
T {VDDA} 25 -95 1 1 0.15 0.15 {layer=7}
T {VSS} 25 95 3 1 0.15 0.15 {layer=7}
T {@name} 65 -80 0 0 0.2 0.2 {}
T {@symname} 65 65 0 0 0.15 0.15 {}
