v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {INPUT STAGE, LONG PFET} -40 -240 0 0 0.4 0.4 {}
T {OUTPUT STAGE} 360 -240 0 0 0.4 0.4 {}
C {lic_nfet.sym} 0 100 0 0 {name=XIN cell=lic_nfet_01v8_w0p5_l0p15_nf1}
C {lab_pin.sym} 20 70 0 1 {name=l1 lab=M}
C {lab_pin.sym} -20 100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 20 130 0 1 {name=l3 lab=VSS}
C {lab_pin.sym} 20 100 0 1 {name=l4 lab=VSS}
C {lic_pfet.sym} 0 -100 0 0 {name=XIP cell=lic_pfet_01v8_w2p5_l0p5_nf1}
C {lab_pin.sym} 20 -130 0 1 {name=l5 lab=M}
C {lab_pin.sym} -20 -100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 20 -70 0 1 {name=l7 lab=VDDD}
C {lab_pin.sym} 20 -100 0 1 {name=l8 lab=VDDD}
C {lic_nfet.sym} 400 100 0 0 {name=XON cell=lic_nfet_01v8_w3p0_l0p15_nf1}
C {lab_pin.sym} 420 70 0 1 {name=l9 lab=OUT}
C {lab_pin.sym} 380 100 0 0 {name=l10 lab=M}
C {lab_pin.sym} 420 130 0 1 {name=l11 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l12 lab=VSS}
C {lic_pfet.sym} 400 -100 0 0 {name=XOP cell=lic_pfet_01v8_w4p0_l0p15_nf1}
C {lab_pin.sym} 420 -130 0 1 {name=l13 lab=OUT}
C {lab_pin.sym} 380 -100 0 0 {name=l14 lab=M}
C {lab_pin.sym} 420 -70 0 1 {name=l15 lab=VDDD}
C {lab_pin.sym} 420 -100 0 1 {name=l16 lab=VDDD}
C {ipin.sym} -400 -40 0 0 {name=p1 lab=A}
C {iopin.sym} -400 0 0 0 {name=p2 lab=VDDD}
C {iopin.sym} -400 40 0 0 {name=p3 lab=VSS}
C {opin.sym} 800 0 0 0 {name=p4 lab=OUT}
