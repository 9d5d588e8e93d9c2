v {xschem version=3.4.5 file_version=1.2}
G {}
K {type=subcircuit
format="@name @pinlist @symname"
template="name=X1"
}
V {}
S {}
E {}
L 4 -40 -40 -40 40 {}
L 4 -40 -40 40 0 {}
L 4 -40 40 40 0 {}
L 4 -80 0 -40 0 {}
L 4 40 0 80 0 {}
L 4 0 -60 0 -20 {}
L 4 0 20 0 60 {}
B 5 -82.5 -2.5 -77.5 2.5 {name=A dir=in}
B 5 77.5 -2.5 82.5 2.5 {name=OUT dir=out}
B 5 -2.5 -62.5 2.5 -57.5 {name=VDDD dir=inout}
B 5 -2.5 57.5 2.5 62.5 {name=VSS dir=inout}
T {A} -75 -12.5 0 0 0.15 0.15 {layer=7}
T {OUT} 75 -12.5 0 1 0.15 0.15 {layer=7}
T {VDDD} 5 -60 0 0 0.15 0.15 {layer=7}
T {VSS} 5 50 0 0 0.15 0.15 {layer=7}
T {@name} 30 -40 0 0 0.2 0.2 {}
T {@symname} 30 30 0 0 0.15 0.15 {}
