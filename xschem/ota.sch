v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {BIAS} -40 -680 0 0 0.4 0.4 {}
T {SWITCHED TAIL SOURCES} 360 -680 0 0 0.4 0.4 {}
T {INPUT PAIRS} 1140 -680 0 0 0.4 0.4 {}
T {FOLDED CASCODE} 1560 -680 0 0 0.4 0.4 {}
T {CLASS-AB OUTPUT AND COMPENSATION} 2160 -680 0 0 0.4 0.4 {}
C {lic_pmirror_2out.sym} 0 -560 0 0 {name=XBP cell=lic_pmirror_01v8_w2p0_l1p0_r1_o8_8_dm1}
C {lab_pin.sym} -60 -580 0 0 {name=l1 lab=PB}
C {lab_pin.sym} -60 -560 0 0 {name=l2 lab=FP1}
C {lab_pin.sym} -60 -540 0 0 {name=l3 lab=FP2}
C {lab_pin.sym} 60 -580 0 1 {name=l4 lab=VDDA}
C {lab_pin.sym} 60 -560 0 1 {name=l5 lab=VDDA}
C {lic_pfet_lvt.sym} 0 -320 0 0 {name=XPCB cell=lic_pfet_01v8_lvt_w1p0_l1p5_nf1}
C {lab_pin.sym} 20 -350 0 1 {name=l6 lab=PC}
C {lab_pin.sym} -20 -320 0 0 {name=l7 lab=PC}
C {lab_pin.sym} 20 -290 0 1 {name=l8 lab=VDDA}
C {lab_pin.sym} 20 -320 0 1 {name=l9 lab=VDDA}
C {lic_nfet_lvt.sym} 0 200 0 0 {name=XNCB cell=lic_nfet_01v8_lvt_w0p42_l2p0_nf1}
C {lab_pin.sym} 20 170 0 1 {name=l10 lab=NC}
C {lab_pin.sym} -20 200 0 0 {name=l11 lab=NC}
C {lab_pin.sym} 20 230 0 1 {name=l12 lab=VSS}
C {lab_pin.sym} 20 200 0 1 {name=l13 lab=VSS}
C {lic_pfet.sym} 0 360 0 0 {name=XRF cell=lic_pfet_01v8_w2p0_l1p0_nf2}
C {lab_pin.sym} 20 330 0 1 {name=l14 lab=NR}
C {lab_pin.sym} -20 360 0 0 {name=l15 lab=PB}
C {lab_pin.sym} 20 390 0 1 {name=l16 lab=VDDA}
C {lab_pin.sym} 20 360 0 1 {name=l17 lab=VDDA}
C {lic_nmirror_3out.sym} 0 560 0 0 {name=XBN cell=lic_nmirror_01v8_w1p0_l1p0_r1_o1_1_4_dm1}
C {lab_pin.sym} -60 540 0 0 {name=l18 lab=IBIAS}
C {lab_pin.sym} -60 560 0 0 {name=l19 lab=PB}
C {lab_pin.sym} -60 580 0 0 {name=l20 lab=PC}
C {lab_pin.sym} 60 540 0 1 {name=l21 lab=TN}
C {lab_pin.sym} 60 560 0 1 {name=l22 lab=VSS}
C {lab_pin.sym} 60 580 0 1 {name=l23 lab=VSS}
C {lic_pfet.sym} 400 -560 0 0 {name=XTP cell=lic_pfet_01v8_w2p0_l1p0_nf8}
C {lab_pin.sym} 420 -590 0 1 {name=l24 lab=TP}
C {lab_pin.sym} 380 -560 0 0 {name=l25 lab=PB}
C {lab_pin.sym} 420 -530 0 1 {name=l26 lab=VDDA}
C {lab_pin.sym} 420 -560 0 1 {name=l27 lab=VDDA}
C {lic_pfet.sym} 400 -360 0 0 {name=XNF cell=lic_pfet_01v8_w2p0_l1p0_nf2}
C {lab_pin.sym} 420 -390 0 1 {name=l28 lab=NC}
C {lab_pin.sym} 380 -360 0 0 {name=l29 lab=PB}
C {lab_pin.sym} 420 -330 0 1 {name=l30 lab=VDDA}
C {lab_pin.sym} 420 -360 0 1 {name=l31 lab=VDDA}
C {lic_pfet_lvt.sym} 400 -160 0 0 {name=XSW1 cell=lic_pfet_01v8_lvt_w1p0_l0p5_nf1}
C {lab_pin.sym} 420 -190 0 1 {name=l32 lab=SN}
C {lab_pin.sym} 380 -160 0 0 {name=l33 lab=PC}
C {lab_pin.sym} 420 -130 0 1 {name=l34 lab=TP}
C {lab_pin.sym} 420 -160 0 1 {name=l35 lab=VDDA}
C {lic_nfet.sym} 400 160 0 0 {name=XSW2 cell=lic_nfet_01v8_w4p0_l0p5_nf1}
C {lab_pin.sym} 420 130 0 1 {name=l36 lab=SP}
C {lab_pin.sym} 380 160 0 0 {name=l37 lab=NC}
C {lab_pin.sym} 420 190 0 1 {name=l38 lab=TN}
C {lab_pin.sym} 420 160 0 1 {name=l39 lab=VSS}
C {lic_ppair_lvt.sym} 800 -400 0 0 {name=XSP cell=lic_ppair_01v8_lvt_w4p0_l1p0_nf4_dm1}
C {lab_pin.sym} 740 -420 0 0 {name=l40 lab=SP}
C {lab_pin.sym} 740 -400 0 0 {name=l41 lab=TP}
C {lab_pin.sym} 740 -380 0 0 {name=l42 lab=SP}
C {lab_pin.sym} 860 -420 0 1 {name=l43 lab=SP}
C {lab_pin.sym} 860 -400 0 1 {name=l44 lab=VDDA}
C {lab_pin.sym} 860 -380 0 1 {name=l45 lab=VDDA}
C {lic_npair.sym} 800 400 0 0 {name=XSN cell=lic_npair_01v8_w2p0_l1p0_nf4_dm1}
C {lab_pin.sym} 740 380 0 0 {name=l46 lab=SN}
C {lab_pin.sym} 740 400 0 0 {name=l47 lab=TN}
C {lab_pin.sym} 740 420 0 0 {name=l48 lab=SN}
C {lab_pin.sym} 860 380 0 1 {name=l49 lab=SN}
C {lab_pin.sym} 860 400 0 1 {name=l50 lab=VSS}
C {lab_pin.sym} 860 420 0 1 {name=l51 lab=VSS}
C {lic_ppair_lvt.sym} 1200 -240 0 0 {name=XIP cell=lic_ppair_01v8_lvt_w4p0_l0p35_nf16_dm2}
C {lab_pin.sym} 1140 -260 0 0 {name=l52 lab=FN1}
C {lab_pin.sym} 1140 -240 0 0 {name=l53 lab=FN2}
C {lab_pin.sym} 1140 -220 0 0 {name=l54 lab=INN}
C {lab_pin.sym} 1260 -260 0 1 {name=l55 lab=INP}
C {lab_pin.sym} 1260 -240 0 1 {name=l56 lab=TP}
C {lab_pin.sym} 1260 -220 0 1 {name=l57 lab=VDDA}
C {lic_npair_lvt.sym} 1200 240 0 0 {name=XIN cell=lic_npair_01v8_lvt_w4p0_l0p5_nf8_dm2}
C {lab_pin.sym} 1140 220 0 0 {name=l58 lab=FP1}
C {lab_pin.sym} 1140 240 0 0 {name=l59 lab=FP2}
C {lab_pin.sym} 1140 260 0 0 {name=l60 lab=INN}
C {lab_pin.sym} 1260 220 0 1 {name=l61 lab=INP}
C {lab_pin.sym} 1260 240 0 1 {name=l62 lab=TN}
C {lab_pin.sym} 1260 260 0 1 {name=l63 lab=VSS}
C {lic_pfet_lvt.sym} 1600 -400 0 0 {name=XPC1 cell=lic_pfet_01v8_lvt_w2p0_l0p5_nf6}
C {lab_pin.sym} 1620 -430 0 1 {name=l64 lab=Y1}
C {lab_pin.sym} 1580 -400 0 0 {name=l65 lab=PC}
C {lab_pin.sym} 1620 -370 0 1 {name=l66 lab=FP1}
C {lab_pin.sym} 1620 -400 0 1 {name=l67 lab=VDDA}
C {lic_pfet_lvt.sym} 1800 -400 0 0 {name=XPC2 cell=lic_pfet_01v8_lvt_w2p0_l0p5_nf6}
C {lab_pin.sym} 1820 -430 0 1 {name=l68 lab=Y2}
C {lab_pin.sym} 1780 -400 0 0 {name=l69 lab=PC}
C {lab_pin.sym} 1820 -370 0 1 {name=l70 lab=FP2}
C {lab_pin.sym} 1820 -400 0 1 {name=l71 lab=VDDA}
C {lic_nfet_lvt.sym} 1600 160 0 0 {name=XNC1 cell=lic_nfet_01v8_lvt_w2p0_l0p5_nf4}
C {lab_pin.sym} 1620 130 0 1 {name=l72 lab=Y1}
C {lab_pin.sym} 1580 160 0 0 {name=l73 lab=NC}
C {lab_pin.sym} 1620 190 0 1 {name=l74 lab=FN1}
C {lab_pin.sym} 1620 160 0 1 {name=l75 lab=VSS}
C {lic_nfet_lvt.sym} 1800 160 0 0 {name=XNC2 cell=lic_nfet_01v8_lvt_w2p0_l0p5_nf4}
C {lab_pin.sym} 1820 130 0 1 {name=l76 lab=Y2}
C {lab_pin.sym} 1780 160 0 0 {name=l77 lab=NC}
C {lab_pin.sym} 1820 190 0 1 {name=l78 lab=FN2}
C {lab_pin.sym} 1820 160 0 1 {name=l79 lab=VSS}
C {lic_npair.sym} 1700 440 0 0 {name=XNM cell=lic_npair_01v8_w3p0_l1p0_nf4_dm1}
C {lab_pin.sym} 1640 420 0 0 {name=l80 lab=FN1}
C {lab_pin.sym} 1640 440 0 0 {name=l81 lab=FN2}
C {lab_pin.sym} 1640 460 0 0 {name=l82 lab=Y1}
C {lab_pin.sym} 1760 420 0 1 {name=l83 lab=Y1}
C {lab_pin.sym} 1760 440 0 1 {name=l84 lab=VSS}
C {lab_pin.sym} 1760 460 0 1 {name=l85 lab=VSS}
C {lic_pfet.sym} 2200 -400 0 0 {name=XOP cell=lic_pfet_01v8_w4p0_l0p15_nf2}
C {lab_pin.sym} 2220 -430 0 1 {name=l86 lab=OUT}
C {lab_pin.sym} 2180 -400 0 0 {name=l87 lab=Y2}
C {lab_pin.sym} 2220 -370 0 1 {name=l88 lab=VDDA}
C {lab_pin.sym} 2220 -400 0 1 {name=l89 lab=VDDA}
C {lic_nfet.sym} 2400 400 0 0 {name=XRN cell=lic_nfet_01v8_w1p0_l0p25_nf1}
C {lab_pin.sym} 2420 370 0 1 {name=l90 lab=NR}
C {lab_pin.sym} 2380 400 0 0 {name=l91 lab=NR}
C {lab_pin.sym} 2420 430 0 1 {name=l92 lab=VSS}
C {lab_pin.sym} 2420 400 0 1 {name=l93 lab=VSS}
C {lic_nfet.sym} 2200 400 0 0 {name=XON cell=lic_nfet_01v8_w1p0_l0p25_nf14}
C {lab_pin.sym} 2220 370 0 1 {name=l94 lab=OUT}
C {lab_pin.sym} 2180 400 0 0 {name=l95 lab=NG}
C {lab_pin.sym} 2220 430 0 1 {name=l96 lab=VSS}
C {lab_pin.sym} 2220 400 0 1 {name=l97 lab=VSS}
C {lic_xhigh_po.sym} 2640 -200 0 0 {name=XRL cell=lic_res_xhigh_po_w0p69_l26p5_s12_d1}
C {lab_pin.sym} 2580 -210 0 0 {name=l98 lab=NR}
C {lab_pin.sym} 2580 -190 0 0 {name=l99 lab=NG}
C {lab_pin.sym} 2700 -210 0 1 {name=l100 lab=VSS}
C {lic_mim.sym} 2640 0 0 0 {name=XCCP cell=lic_cap_mim_m3_1_w7p75_l7p75_r1_c2}
C {lab_pin.sym} 2580 0 0 0 {name=l101 lab=Y2}
C {lab_pin.sym} 2700 0 0 1 {name=l102 lab=NG}
C {lic_xhigh_po.sym} 2640 200 0 0 {name=XRZ cell=lic_res_xhigh_po_w0p69_l1p5_s1_d1}
C {lab_pin.sym} 2580 190 0 0 {name=l103 lab=CZ}
C {lab_pin.sym} 2580 210 0 0 {name=l104 lab=Y2}
C {lab_pin.sym} 2700 190 0 1 {name=l105 lab=VSS}
C {lic_mim.sym} 2880 200 0 0 {name=XCC cell=lic_cap_mim_m3_1_w9p75_l9p75_r1_c1}
C {lab_pin.sym} 2820 200 0 0 {name=l106 lab=CZ}
C {lab_pin.sym} 2940 200 0 1 {name=l107 lab=OUT}
C {ipin.sym} -400 -80 0 0 {name=p1 lab=INP}
C {ipin.sym} -400 -40 0 0 {name=p2 lab=INN}
C {ipin.sym} -400 0 0 0 {name=p3 lab=IBIAS}
C {iopin.sym} -400 40 0 0 {name=p4 lab=VDDA}
C {iopin.sym} -400 80 0 0 {name=p5 lab=VSS}
C {opin.sym} 3120 0 0 0 {name=p6 lab=OUT}
