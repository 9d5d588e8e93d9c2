v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
C {lic_pfet.sym} 200 -100 0 0 {name=XP1 cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 220 -130 0 1 {name=l1 lab=N1}
C {lab_pin.sym} 180 -100 0 0 {name=l2 lab=A}
C {lab_pin.sym} 220 -70 0 1 {name=l3 lab=VDD}
C {lab_pin.sym} 220 -100 0 1 {name=l4 lab=VDD}
C {lic_nfet.sym} 200 100 0 0 {name=XN1 cell=lic_nfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 220 70 0 1 {name=l5 lab=N1}
C {lab_pin.sym} 180 100 0 0 {name=l6 lab=A}
C {lab_pin.sym} 220 130 0 1 {name=l7 lab=VSS}
C {lab_pin.sym} 220 100 0 1 {name=l8 lab=VSS}
C {lic_pfet.sym} 400 -100 0 0 {name=XP2 cell=lic_pfet_01v8_w2p0_l0p15_nf1}
C {lab_pin.sym} 420 -130 0 1 {name=l9 lab=N2}
C {lab_pin.sym} 380 -100 0 0 {name=l10 lab=N1}
C {lab_pin.sym} 420 -70 0 1 {name=l11 lab=VDD}
C {lab_pin.sym} 420 -100 0 1 {name=l12 lab=VDD}
C {lic_nfet.sym} 400 100 0 0 {name=XN2 cell=lic_nfet_01v8_w1p0_l0p15_nf1}
C {lab_pin.sym} 420 70 0 1 {name=l13 lab=N2}
C {lab_pin.sym} 380 100 0 0 {name=l14 lab=N1}
C {lab_pin.sym} 420 130 0 1 {name=l15 lab=VSS}
C {lab_pin.sym} 420 100 0 1 {name=l16 lab=VSS}
C {lic_pfet.sym} 600 -100 0 0 {name=XP3 cell=lic_pfet_01v8_w4p0_l0p5_nf1}
C {lab_pin.sym} 620 -130 0 1 {name=l17 lab=Y}
C {lab_pin.sym} 580 -100 0 0 {name=l18 lab=N2}
C {lab_pin.sym} 620 -70 0 1 {name=l19 lab=VDD}
C {lab_pin.sym} 620 -100 0 1 {name=l20 lab=VDD}
C {lic_nfet.sym} 600 100 0 0 {name=XN3 cell=lic_nfet_01v8_w2p0_l0p5_nf1}
C {lab_pin.sym} 620 70 0 1 {name=l21 lab=Y}
C {lab_pin.sym} 580 100 0 0 {name=l22 lab=N2}
C {lab_pin.sym} 620 130 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 620 100 0 1 {name=l24 lab=VSS}
C {ipin.sym} 0 -40 0 0 {name=p1 lab=A}
C {iopin.sym} 0 0 0 0 {name=p2 lab=VDD}
C {iopin.sym} 0 40 0 0 {name=p3 lab=VSS}
C {opin.sym} 900 0 0 0 {name=p4 lab=Y}
