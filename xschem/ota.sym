v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -60 -40 60 {}
L 4 -40 -60 60 0 {}
L 4 -40 60 60 0 {}
L 4 -80 -20 -40 -20 {}
L 4 -80 20 -40 20 {}
L 4 60 0 100 0 {}
L 4 0 -80 0 -36 {}
L 4 0 36 0 80 {}
L 4 -20 48 -20 80 {}
B 5 -82.5 -22.5 -77.5 -17.5 {name=INP dir=in}
B 5 -82.5 17.5 -77.5 22.5 {name=INN dir=in}
B 5 97.5 -2.5 102.5 2.5 {name=OUT dir=out}
B 5 -22.5 77.5 -17.5 82.5 {name=IBIAS dir=in}
B 5 -2.5 -82.5 2.5 -77.5 {name=VDDA dir=inout}
B 5 -2.5 77.5 2.5 82.5 {name=VSS dir=inout}
T {+} -35 -30 0 0 0.2 0.2 {}
T {-} -35 10 0 0 0.2 0.2 {}
T {INP} -77.5 -32.5 0 0 0.15 0.15 {layer=7}
T {INN} -77.5 7.5 0 0 0.15 0.15 {layer=7}
T {OUT} 97.5 -12.5 0 1 0.15 0.15 {layer=7}
T {IBIAS} -25 85 1 0 0.15 0.15 {layer=7}
T {VDDA} 5 -80 0 0 0.15 0.15 {layer=7}
T {VSS} 5 70 0 0 0.15 0.15 {layer=7}
T {@name} 40 -50 0 0 0.2 0.2 {}
T {@symname} 40 40 0 0 0.15 0.15 {}
