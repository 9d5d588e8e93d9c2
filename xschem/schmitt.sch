v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {THRESHOLD STRING} -40 -680 0 0 0.4 0.4 {}
C {lic_xhigh_po.sym} 0 -560 0 0 {name=XRT cell=lic_res_xhigh_po_w0p69_l9p0_s7_d1}
C {lab_pin.sym} -60 -570 0 0 {name=l1 lab=TAPU}
C {lab_pin.sym} -60 -550 0 0 {name=l2 lab=VREFP}
C {lab_pin.sym} 60 -570 0 1 {name=l3 lab=VSS}
C {lic_xhigh_po.sym} 0 -400 0 0 {name=XRM cell=lic_res_xhigh_po_w0p69_l9p0_s4_d1}
C {lab_pin.sym} -60 -410 0 0 {name=l4 lab=TAPL}
C {lab_pin.sym} -60 -390 0 0 {name=l5 lab=TAPU}
C {lab_pin.sym} 60 -410 0 1 {name=l6 lab=VSS}
C {lic_xhigh_po.sym} 0 -240 0 0 {name=XRB cell=lic_res_xhigh_po_w0p69_l9p0_s7_d1}
C {lab_pin.sym} -60 -250 0 0 {name=l7 lab=VREFN}
C {lab_pin.sym} -60 -230 0 0 {name=l8 lab=TAPL}
C {lab_pin.sym} 60 -250 0 1 {name=l9 lab=VSS}
C {lic_mim.sym} 0 -80 0 0 {name=XCU cell=lic_cap_mim_m3_1_w4p0_l4p0_r5_c5}
C {lab_pin.sym} -60 -80 0 0 {name=l10 lab=TAPU}
C {lab_pin.sym} 60 -80 0 1 {name=l11 lab=VSS}
C {lic_mim.sym} 0 40 0 0 {name=XCL cell=lic_cap_mim_m3_1_w4p0_l4p0_r5_c5}
C {lab_pin.sym} -60 40 0 0 {name=l12 lab=TAPL}
C {lab_pin.sym} 60 40 0 1 {name=l13 lab=VSS}
T {TAIL SOURCES} -40 180 0 0 0.4 0.4 {}
C {lic_nmirror_2out.sym} 0 300 0 0 {name=XBN cell=lic_nmirror_01v8_w1p0_l1p0_r1_o4_4_dm1}
C {lab_pin.sym} -60 280 0 0 {name=l14 lab=IBIAS}
C {lab_pin.sym} -60 300 0 0 {name=l15 lab=TU}
C {lab_pin.sym} -60 320 0 0 {name=l16 lab=TL}
C {lab_pin.sym} 60 280 0 1 {name=l17 lab=VSS}
C {lab_pin.sym} 60 300 0 1 {name=l18 lab=VSS}
T {UPPER COMPARATOR} 460 -680 0 0 0.4 0.4 {}
C {lic_npair_lvt.sym} 500 -560 0 0 {name=XPU cell=lic_npair_01v8_lvt_w1p0_l0p5_nf4_dm1}
C {lab_pin.sym} 440 -580 0 0 {name=l19 lab=N1U}
C {lab_pin.sym} 440 -560 0 0 {name=l20 lab=N2U}
C {lab_pin.sym} 440 -540 0 0 {name=l21 lab=INT}
C {lab_pin.sym} 560 -580 0 1 {name=l22 lab=TAPU}
C {lab_pin.sym} 560 -560 0 1 {name=l23 lab=TU}
C {lab_pin.sym} 560 -540 0 1 {name=l24 lab=VSS}
C {lic_pfet.sym} 380 -400 0 0 {name=XM3U cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 400 -430 0 1 {name=l25 lab=N1U}
C {lab_pin.sym} 360 -400 0 0 {name=l26 lab=N1U}
C {lab_pin.sym} 400 -370 0 1 {name=l27 lab=VDDA}
C {lab_pin.sym} 400 -400 0 1 {name=l28 lab=VDDA}
C {lic_pfet.sym} 500 -400 0 0 {name=XM5U cell=lic_pfet_01v8_w0p42_l0p15_nf4}
C {lab_pin.sym} 520 -430 0 1 {name=l29 lab=OU}
C {lab_pin.sym} 480 -400 0 0 {name=l30 lab=N1U}
C {lab_pin.sym} 520 -370 0 1 {name=l31 lab=VDDA}
C {lab_pin.sym} 520 -400 0 1 {name=l32 lab=VDDA}
C {lic_pfet.sym} 620 -400 0 0 {name=XM4U cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 640 -430 0 1 {name=l33 lab=N2U}
C {lab_pin.sym} 600 -400 0 0 {name=l34 lab=N2U}
C {lab_pin.sym} 640 -370 0 1 {name=l35 lab=VDDA}
C {lab_pin.sym} 640 -400 0 1 {name=l36 lab=VDDA}
C {lic_pfet.sym} 380 -280 0 0 {name=XM6U cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 400 -310 0 1 {name=l37 lab=N3U}
C {lab_pin.sym} 360 -280 0 0 {name=l38 lab=N2U}
C {lab_pin.sym} 400 -250 0 1 {name=l39 lab=VDDA}
C {lab_pin.sym} 400 -280 0 1 {name=l40 lab=VDDA}
C {lic_pfet.sym} 500 -280 0 0 {name=XM10U cell=lic_pfet_01v8_w0p42_l0p15_nf2}
C {lab_pin.sym} 520 -310 0 1 {name=l41 lab=SB}
C {lab_pin.sym} 480 -280 0 0 {name=l42 lab=N2U}
C {lab_pin.sym} 520 -250 0 1 {name=l43 lab=VDDA}
C {lab_pin.sym} 520 -280 0 1 {name=l44 lab=VDDA}
C {lic_nfet.sym} 620 -280 0 0 {name=XM7U cell=lic_nfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 640 -310 0 1 {name=l45 lab=N3U}
C {lab_pin.sym} 600 -280 0 0 {name=l46 lab=N3U}
C {lab_pin.sym} 640 -250 0 1 {name=l47 lab=VSS}
C {lab_pin.sym} 640 -280 0 1 {name=l48 lab=VSS}
C {lic_nfet.sym} 380 -160 0 0 {name=XM8U cell=lic_nfet_01v8_w0p42_l0p15_nf4}
C {lab_pin.sym} 400 -190 0 1 {name=l49 lab=OU}
C {lab_pin.sym} 360 -160 0 0 {name=l50 lab=N3U}
C {lab_pin.sym} 400 -130 0 1 {name=l51 lab=VSS}
C {lab_pin.sym} 400 -160 0 1 {name=l52 lab=VSS}
C {lic_nfet.sym} 500 -160 0 0 {name=XM9U cell=lic_nfet_01v8_w0p42_l0p15_nf2}
C {lab_pin.sym} 520 -190 0 1 {name=l53 lab=SB}
C {lab_pin.sym} 480 -160 0 0 {name=l54 lab=OU}
C {lab_pin.sym} 520 -130 0 1 {name=l55 lab=VSS}
C {lab_pin.sym} 520 -160 0 1 {name=l56 lab=VSS}
T {LOWER COMPARATOR} 960 -680 0 0 0.4 0.4 {}
C {lic_npair_lvt.sym} 1000 -560 0 0 {name=XPL cell=lic_npair_01v8_lvt_w1p0_l0p5_nf4_dm1}
C {lab_pin.sym} 940 -580 0 0 {name=l57 lab=N1L}
C {lab_pin.sym} 940 -560 0 0 {name=l58 lab=N2L}
C {lab_pin.sym} 940 -540 0 0 {name=l59 lab=TAPL}
C {lab_pin.sym} 1060 -580 0 1 {name=l60 lab=INT}
C {lab_pin.sym} 1060 -560 0 1 {name=l61 lab=TL}
C {lab_pin.sym} 1060 -540 0 1 {name=l62 lab=VSS}
C {lic_pfet.sym} 880 -400 0 0 {name=XM3L cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 900 -430 0 1 {name=l63 lab=N1L}
C {lab_pin.sym} 860 -400 0 0 {name=l64 lab=N1L}
C {lab_pin.sym} 900 -370 0 1 {name=l65 lab=VDDA}
C {lab_pin.sym} 900 -400 0 1 {name=l66 lab=VDDA}
C {lic_pfet.sym} 1000 -400 0 0 {name=XM5L cell=lic_pfet_01v8_w0p42_l0p15_nf4}
C {lab_pin.sym} 1020 -430 0 1 {name=l67 lab=OL}
C {lab_pin.sym} 980 -400 0 0 {name=l68 lab=N1L}
C {lab_pin.sym} 1020 -370 0 1 {name=l69 lab=VDDA}
C {lab_pin.sym} 1020 -400 0 1 {name=l70 lab=VDDA}
C {lic_pfet.sym} 1120 -400 0 0 {name=XM4L cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 1140 -430 0 1 {name=l71 lab=N2L}
C {lab_pin.sym} 1100 -400 0 0 {name=l72 lab=N2L}
C {lab_pin.sym} 1140 -370 0 1 {name=l73 lab=VDDA}
C {lab_pin.sym} 1140 -400 0 1 {name=l74 lab=VDDA}
C {lic_pfet.sym} 880 -280 0 0 {name=XM6L cell=lic_pfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 900 -310 0 1 {name=l75 lab=N3L}
C {lab_pin.sym} 860 -280 0 0 {name=l76 lab=N2L}
C {lab_pin.sym} 900 -250 0 1 {name=l77 lab=VDDA}
C {lab_pin.sym} 900 -280 0 1 {name=l78 lab=VDDA}
C {lic_pfet.sym} 1000 -280 0 0 {name=XM10L cell=lic_pfet_01v8_w0p42_l0p15_nf2}
C {lab_pin.sym} 1020 -310 0 1 {name=l79 lab=RB}
C {lab_pin.sym} 980 -280 0 0 {name=l80 lab=N2L}
C {lab_pin.sym} 1020 -250 0 1 {name=l81 lab=VDDA}
C {lab_pin.sym} 1020 -280 0 1 {name=l82 lab=VDDA}
C {lic_nfet.sym} 1120 -280 0 0 {name=XM7L cell=lic_nfet_01v8_w0p42_l0p15_nf1}
C {lab_pin.sym} 1140 -310 0 1 {name=l83 lab=N3L}
C {lab_pin.sym} 1100 -280 0 0 {name=l84 lab=N3L}
C {lab_pin.sym} 1140 -250 0 1 {name=l85 lab=VSS}
C {lab_pin.sym} 1140 -280 0 1 {name=l86 lab=VSS}
C {lic_nfet.sym} 880 -160 0 0 {name=XM8L cell=lic_nfet_01v8_w0p42_l0p15_nf4}
C {lab_pin.sym} 900 -190 0 1 {name=l87 lab=OL}
C {lab_pin.sym} 860 -160 0 0 {name=l88 lab=N3L}
C {lab_pin.sym} 900 -130 0 1 {name=l89 lab=VSS}
C {lab_pin.sym} 900 -160 0 1 {name=l90 lab=VSS}
C {lic_nfet.sym} 1000 -160 0 0 {name=XM9L cell=lic_nfet_01v8_w0p42_l0p15_nf2}
C {lab_pin.sym} 1020 -190 0 1 {name=l91 lab=RB}
C {lab_pin.sym} 980 -160 0 0 {name=l92 lab=OL}
C {lab_pin.sym} 1020 -130 0 1 {name=l93 lab=VSS}
C {lab_pin.sym} 1020 -160 0 1 {name=l94 lab=VSS}
T {SR LATCH AND OUTPUT BUFFERS} 1460 -680 0 0 0.4 0.4 {}
C {lic_pfet.sym} 1500 -560 0 0 {name=XLSP cell=lic_pfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 1520 -590 0 1 {name=l95 lab=QI}
C {lab_pin.sym} 1480 -560 0 0 {name=l96 lab=SB}
C {lab_pin.sym} 1520 -530 0 1 {name=l97 lab=VDDA}
C {lab_pin.sym} 1520 -560 0 1 {name=l98 lab=VDDA}
C {lic_nfet.sym} 1500 -400 0 0 {name=XLSN cell=lic_nfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 1520 -430 0 1 {name=l99 lab=QI}
C {lab_pin.sym} 1480 -400 0 0 {name=l100 lab=SB}
C {lab_pin.sym} 1520 -370 0 1 {name=l101 lab=SM}
C {lab_pin.sym} 1520 -400 0 1 {name=l102 lab=VSS}
C {lic_pfet.sym} 1660 -560 0 0 {name=XLQP cell=lic_pfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 1680 -590 0 1 {name=l103 lab=QI}
C {lab_pin.sym} 1640 -560 0 0 {name=l104 lab=QBI}
C {lab_pin.sym} 1680 -530 0 1 {name=l105 lab=VDDA}
C {lab_pin.sym} 1680 -560 0 1 {name=l106 lab=VDDA}
C {lic_nfet.sym} 1660 -400 0 0 {name=XLQN cell=lic_nfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 1680 -430 0 1 {name=l107 lab=SM}
C {lab_pin.sym} 1640 -400 0 0 {name=l108 lab=QBI}
C {lab_pin.sym} 1680 -370 0 1 {name=l109 lab=VSS}
C {lab_pin.sym} 1680 -400 0 1 {name=l110 lab=VSS}
C {lic_pfet.sym} 1820 -560 0 0 {name=XLRP cell=lic_pfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 1840 -590 0 1 {name=l111 lab=QBI}
C {lab_pin.sym} 1800 -560 0 0 {name=l112 lab=RB}
C {lab_pin.sym} 1840 -530 0 1 {name=l113 lab=VDDA}
C {lab_pin.sym} 1840 -560 0 1 {name=l114 lab=VDDA}
C {lic_nfet.sym} 1820 -400 0 0 {name=XLRN cell=lic_nfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 1840 -430 0 1 {name=l115 lab=QBI}
C {lab_pin.sym} 1800 -400 0 0 {name=l116 lab=RB}
C {lab_pin.sym} 1840 -370 0 1 {name=l117 lab=RM}
C {lab_pin.sym} 1840 -400 0 1 {name=l118 lab=VSS}
C {lic_pfet.sym} 1980 -560 0 0 {name=XLBP cell=lic_pfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 2000 -590 0 1 {name=l119 lab=QBI}
C {lab_pin.sym} 1960 -560 0 0 {name=l120 lab=QI}
C {lab_pin.sym} 2000 -530 0 1 {name=l121 lab=VDDA}
C {lab_pin.sym} 2000 -560 0 1 {name=l122 lab=VDDA}
C {lic_nfet.sym} 1980 -400 0 0 {name=XLBN cell=lic_nfet_01v8_w1p0_l0p15_nf2}
C {lab_pin.sym} 2000 -430 0 1 {name=l123 lab=RM}
C {lab_pin.sym} 1960 -400 0 0 {name=l124 lab=QI}
C {lab_pin.sym} 2000 -370 0 1 {name=l125 lab=VSS}
C {lab_pin.sym} 2000 -400 0 1 {name=l126 lab=VSS}
C {lic_pfet.sym} 2140 -560 0 0 {name=XOQP cell=lic_pfet_01v8_w0p84_l0p15_nf2}
C {lab_pin.sym} 2160 -590 0 1 {name=l127 lab=Q}
C {lab_pin.sym} 2120 -560 0 0 {name=l128 lab=QBI}
C {lab_pin.sym} 2160 -530 0 1 {name=l129 lab=VDDA}
C {lab_pin.sym} 2160 -560 0 1 {name=l130 lab=VDDA}
C {lic_nfet.sym} 2140 -400 0 0 {name=XOQN cell=lic_nfet_01v8_w0p84_l0p15_nf1}
C {lab_pin.sym} 2160 -430 0 1 {name=l131 lab=Q}
C {lab_pin.sym} 2120 -400 0 0 {name=l132 lab=QBI}
C {lab_pin.sym} 2160 -370 0 1 {name=l133 lab=VSS}
C {lab_pin.sym} 2160 -400 0 1 {name=l134 lab=VSS}
C {lic_pfet.sym} 2300 -560 0 0 {name=XOBP cell=lic_pfet_01v8_w0p84_l0p15_nf2}
C {lab_pin.sym} 2320 -590 0 1 {name=l135 lab=QB}
C {lab_pin.sym} 2280 -560 0 0 {name=l136 lab=Q}
C {lab_pin.sym} 2320 -530 0 1 {name=l137 lab=VDDA}
C {lab_pin.sym} 2320 -560 0 1 {name=l138 lab=VDDA}
C {lic_nfet.sym} 2300 -400 0 0 {name=XOBN cell=lic_nfet_01v8_w0p84_l0p15_nf1}
C {lab_pin.sym} 2320 -430 0 1 {name=l139 lab=QB}
C {lab_pin.sym} 2280 -400 0 0 {name=l140 lab=Q}
C {lab_pin.sym} 2320 -370 0 1 {name=l141 lab=VSS}
C {lab_pin.sym} 2320 -400 0 1 {name=l142 lab=VSS}
C {ipin.sym} -400 -160 0 0 {name=p1 lab=INT}
C {ipin.sym} -400 -120 0 0 {name=p2 lab=VREFP}
C {ipin.sym} -400 -80 0 0 {name=p3 lab=VREFN}
C {ipin.sym} -400 -40 0 0 {name=p4 lab=IBIAS}
C {opin.sym} -400 0 0 0 {name=p5 lab=Q}
C {opin.sym} -400 40 0 0 {name=p6 lab=QB}
C {iopin.sym} -400 80 0 0 {name=p7 lab=VDDA}
C {iopin.sym} -400 120 0 0 {name=p8 lab=VSS}
