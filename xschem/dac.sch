v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {SWITCHES} -40 -480 0 0 0.4 0.4 {}
T {PMOS GATE, NAND OF Q AND GNB} 360 -480 0 0 0.4 0.4 {}
T {NMOS GATE, NOR OF Q AND GPB} 360 40 0 0 0.4 0.4 {}
T {SENSE INVERTERS} 960 -480 0 0 0.4 0.4 {}
C {lic_pfet.sym} 0 -200 0 0 {name=XSP cell=lic_pfet_01v8_w1p0_l0p15_nf10}
C {lab_pin.sym} 20 -230 0 1 {name=l1 lab=D}
C {lab_pin.sym} -20 -200 0 0 {name=l2 lab=GP}
C {lab_pin.sym} 20 -170 0 1 {name=l3 lab=VREFP}
C {lab_pin.sym} 20 -200 0 1 {name=l4 lab=VREFP}
C {lic_nfet_lvt.sym} 0 200 0 0 {name=XSN cell=lic_nfet_01v8_lvt_w1p0_l0p15_nf3}
C {lab_pin.sym} 20 170 0 1 {name=l5 lab=D}
C {lab_pin.sym} -20 200 0 0 {name=l6 lab=GN}
C {lab_pin.sym} 20 230 0 1 {name=l7 lab=VREFN}
C {lab_pin.sym} 20 200 0 1 {name=l8 lab=VSS}
C {lic_pfet.sym} 400 -360 0 0 {name=XPB cell=lic_pfet_01v8_w4p25_l0p15_nf1}
C {lab_pin.sym} 420 -390 0 1 {name=l9 lab=GP}
C {lab_pin.sym} 380 -360 0 0 {name=l10 lab=Q}
C {lab_pin.sym} 420 -330 0 1 {name=l11 lab=VDDA}
C {lab_pin.sym} 420 -360 0 1 {name=l12 lab=VDDA}
C {lic_pfet.sym} 600 -360 0 0 {name=XPK cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 620 -390 0 1 {name=l13 lab=GP}
C {lab_pin.sym} 580 -360 0 0 {name=l14 lab=GNB}
C {lab_pin.sym} 620 -330 0 1 {name=l15 lab=VDDA}
C {lab_pin.sym} 620 -360 0 1 {name=l16 lab=VDDA}
C {lic_nfet_lvt.sym} 400 -160 0 0 {name=XPM1 cell=lic_nfet_01v8_lvt_w3p25_l0p15_nf1}
C {lab_pin.sym} 420 -190 0 1 {name=l17 lab=GP}
C {lab_pin.sym} 380 -160 0 0 {name=l18 lab=Q}
C {lab_pin.sym} 420 -130 0 1 {name=l19 lab=PM}
C {lab_pin.sym} 420 -160 0 1 {name=l20 lab=VSS}
C {lic_nfet_lvt.sym} 400 -40 0 0 {name=XPM2 cell=lic_nfet_01v8_lvt_w3p25_l0p15_nf1}
C {lab_pin.sym} 420 -70 0 1 {name=l21 lab=PM}
C {lab_pin.sym} 380 -40 0 0 {name=l22 lab=GNB}
C {lab_pin.sym} 420 -10 0 1 {name=l23 lab=VSS}
C {lab_pin.sym} 420 -40 0 1 {name=l24 lab=VSS}
C {lic_pfet.sym} 400 120 0 0 {name=XNM1 cell=lic_pfet_01v8_w4p0_l0p15_nf1}
C {lab_pin.sym} 420 90 0 1 {name=l25 lab=NM}
C {lab_pin.sym} 380 120 0 0 {name=l26 lab=Q}
C {lab_pin.sym} 420 150 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 420 120 0 1 {name=l28 lab=VDDA}
C {lic_pfet.sym} 400 240 0 0 {name=XNM2 cell=lic_pfet_01v8_w4p0_l0p15_nf1}
C {lab_pin.sym} 420 210 0 1 {name=l29 lab=GN}
C {lab_pin.sym} 380 240 0 0 {name=l30 lab=GPB}
C {lab_pin.sym} 420 270 0 1 {name=l31 lab=NM}
C {lab_pin.sym} 420 240 0 1 {name=l32 lab=VDDA}
C {lic_nfet_lvt.sym} 400 400 0 0 {name=XNB cell=lic_nfet_01v8_lvt_w1p5_l0p15_nf1}
C {lab_pin.sym} 420 370 0 1 {name=l33 lab=GN}
C {lab_pin.sym} 380 400 0 0 {name=l34 lab=Q}
C {lab_pin.sym} 420 430 0 1 {name=l35 lab=VSS}
C {lab_pin.sym} 420 400 0 1 {name=l36 lab=VSS}
C {lic_nfet_lvt.sym} 600 400 0 0 {name=XNK cell=lic_nfet_01v8_lvt_w0p42_l0p15_nf1}
C {lab_pin.sym} 620 370 0 1 {name=l37 lab=GN}
C {lab_pin.sym} 580 400 0 0 {name=l38 lab=GPB}
C {lab_pin.sym} 620 430 0 1 {name=l39 lab=VSS}
C {lab_pin.sym} 620 400 0 1 {name=l40 lab=VSS}
C {lic_pfet.sym} 1000 -360 0 0 {name=XGNP cell=lic_pfet_01v8_w2p5_l0p15_nf1}
C {lab_pin.sym} 1020 -390 0 1 {name=l41 lab=GNB}
C {lab_pin.sym} 980 -360 0 0 {name=l42 lab=GN}
C {lab_pin.sym} 1020 -330 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 1020 -360 0 1 {name=l44 lab=VDDA}
C {lic_nfet_lvt.sym} 1000 -200 0 0 {name=XGNN cell=lic_nfet_01v8_lvt_w0p42_l0p15_nf1}
C {lab_pin.sym} 1020 -230 0 1 {name=l45 lab=GNB}
C {lab_pin.sym} 980 -200 0 0 {name=l46 lab=GN}
C {lab_pin.sym} 1020 -170 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 1020 -200 0 1 {name=l48 lab=VSS}
C {lic_pfet.sym} 1000 240 0 0 {name=XGPP cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 1020 210 0 1 {name=l49 lab=GPB}
C {lab_pin.sym} 980 240 0 0 {name=l50 lab=GP}
C {lab_pin.sym} 1020 270 0 1 {name=l51 lab=VDDA}
C {lab_pin.sym} 1020 240 0 1 {name=l52 lab=VDDA}
C {lic_nfet_lvt.sym} 1000 400 0 0 {name=XGPN cell=lic_nfet_01v8_lvt_w2p0_l0p15_nf1}
C {lab_pin.sym} 1020 370 0 1 {name=l53 lab=GPB}
C {lab_pin.sym} 980 400 0 0 {name=l54 lab=GP}
C {lab_pin.sym} 1020 430 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 1020 400 0 1 {name=l56 lab=VSS}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=Q}
C {iopin.sym} -400 -40 0 0 {name=p2 lab=VREFP}
C {iopin.sym} -400 0 0 0 {name=p3 lab=VREFN}
C {iopin.sym} -400 40 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
C {opin.sym} 1400 0 0 0 {name=p6 lab=D}
