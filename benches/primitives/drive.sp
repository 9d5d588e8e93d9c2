Drive of each drawn MOS primitive against the kit device of the same size

Vdd vdd 0 {vdd}

Vc_nfet_nf1 vdd dc_nfet_nf1 0
Xnfet_nf1 dc_nfet_nf1 vdd 0 0 lic_nfet_01v8_w1p0_l0p15_nf1
Vr_nfet_nf1 vdd dr_nfet_nf1 0
XRnfet_nf1 dr_nfet_nf1 vdd 0 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=1

Vc_nfet_nf4 vdd dc_nfet_nf4 0
Xnfet_nf4 dc_nfet_nf4 vdd 0 0 lic_nfet_01v8_w2p0_l0p5_nf4
Vr_nfet_nf4 vdd dr_nfet_nf4 0
XRnfet_nf4 dr_nfet_nf4 vdd 0 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4

Vc_nfet_nf8 vdd dc_nfet_nf8 0
Xnfet_nf8 dc_nfet_nf8 vdd 0 0 lic_nfet_01v8_w5p0_l1p0_nf8
Vr_nfet_nf8 vdd dr_nfet_nf8 0
XRnfet_nf8 dr_nfet_nf8 vdd 0 0 sky130_fd_pr__nfet_01v8 w=40 l=1 nf=8

Vc_nfet_nf2 vdd dc_nfet_nf2 0
Xnfet_nf2 dc_nfet_nf2 vdd 0 0 lic_nfet_01v8_w0p42_l0p15_nf2
Vr_nfet_nf2 vdd dr_nfet_nf2 0
XRnfet_nf2 dr_nfet_nf2 vdd 0 0 sky130_fd_pr__nfet_01v8 w=0.84 l=0.15 nf=2

Vc_pfet_nf1 dc_pfet_nf1 0 0
Xpfet_nf1 dc_pfet_nf1 0 vdd vdd lic_pfet_01v8_w1p0_l0p15_nf1
Vr_pfet_nf1 dr_pfet_nf1 0 0
XRpfet_nf1 dr_pfet_nf1 0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1

Vc_pfet_nf4 dc_pfet_nf4 0 0
Xpfet_nf4 dc_pfet_nf4 0 vdd vdd lic_pfet_01v8_w2p0_l0p5_nf4
Vr_pfet_nf4 dr_pfet_nf4 0 0
XRpfet_nf4 dr_pfet_nf4 0 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4

Vc_pfet_nf8 dc_pfet_nf8 0 0
Xpfet_nf8 dc_pfet_nf8 0 vdd vdd lic_pfet_01v8_w5p0_l1p0_nf8
Vr_pfet_nf8 dr_pfet_nf8 0 0
XRpfet_nf8 dr_pfet_nf8 0 vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=1 nf=8

Vc_pfet_nf2 dc_pfet_nf2 0 0
Xpfet_nf2 dc_pfet_nf2 0 vdd vdd lic_pfet_01v8_w0p42_l0p15_nf2
Vr_pfet_nf2 dr_pfet_nf2 0 0
XRpfet_nf2 dr_pfet_nf2 0 vdd vdd sky130_fd_pr__pfet_01v8 w=0.84 l=0.15 nf=2

Vc_nfet_lvt_nf2 vdd dc_nfet_lvt_nf2 0
Xnfet_lvt_nf2 dc_nfet_lvt_nf2 vdd 0 0 lic_nfet_01v8_lvt_w1p0_l0p15_nf2
Vr_nfet_lvt_nf2 vdd dr_nfet_lvt_nf2 0
XRnfet_lvt_nf2 dr_nfet_lvt_nf2 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=2 l=0.15 nf=2

Vc_nfet_lvt_nf4 vdd dc_nfet_lvt_nf4 0
Xnfet_lvt_nf4 dc_nfet_lvt_nf4 vdd 0 0 lic_nfet_01v8_lvt_w2p0_l0p5_nf4
Vr_nfet_lvt_nf4 vdd dr_nfet_lvt_nf4 0
XRnfet_lvt_nf4 dr_nfet_lvt_nf4 vdd 0 0 sky130_fd_pr__nfet_01v8_lvt w=8 l=0.5 nf=4

Vc_pfet_lvt_nf2 dc_pfet_lvt_nf2 0 0
Xpfet_lvt_nf2 dc_pfet_lvt_nf2 0 vdd vdd lic_pfet_01v8_lvt_w1p0_l0p35_nf2
Vr_pfet_lvt_nf2 dr_pfet_lvt_nf2 0 0
XRpfet_lvt_nf2 dr_pfet_lvt_nf2 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=2 l=0.35 nf=2

Vc_pfet_lvt_nf4 dc_pfet_lvt_nf4 0 0
Xpfet_lvt_nf4 dc_pfet_lvt_nf4 0 vdd vdd lic_pfet_01v8_lvt_w2p0_l0p5_nf4
Vr_pfet_lvt_nf4 dr_pfet_lvt_nf4 0 0
XRpfet_lvt_nf4 dr_pfet_lvt_nf4 0 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=8 l=0.5 nf=4

.control
set num_threads=1
op
let nfet_nf1 = i(vc_nfet_nf1) / i(vr_nfet_nf1)
echo "nfet_nf1_drive_ratio = $&nfet_nf1"
let nfet_nf4 = i(vc_nfet_nf4) / i(vr_nfet_nf4)
echo "nfet_nf4_drive_ratio = $&nfet_nf4"
let nfet_nf8 = i(vc_nfet_nf8) / i(vr_nfet_nf8)
echo "nfet_nf8_drive_ratio = $&nfet_nf8"
let nfet_nf2 = i(vc_nfet_nf2) / i(vr_nfet_nf2)
echo "nfet_nf2_drive_ratio = $&nfet_nf2"
let pfet_nf1 = i(vc_pfet_nf1) / i(vr_pfet_nf1)
echo "pfet_nf1_drive_ratio = $&pfet_nf1"
let pfet_nf4 = i(vc_pfet_nf4) / i(vr_pfet_nf4)
echo "pfet_nf4_drive_ratio = $&pfet_nf4"
let pfet_nf8 = i(vc_pfet_nf8) / i(vr_pfet_nf8)
echo "pfet_nf8_drive_ratio = $&pfet_nf8"
let pfet_nf2 = i(vc_pfet_nf2) / i(vr_pfet_nf2)
echo "pfet_nf2_drive_ratio = $&pfet_nf2"
let nfet_lvt_nf2 = i(vc_nfet_lvt_nf2) / i(vr_nfet_lvt_nf2)
echo "nfet_lvt_nf2_drive_ratio = $&nfet_lvt_nf2"
let nfet_lvt_nf4 = i(vc_nfet_lvt_nf4) / i(vr_nfet_lvt_nf4)
echo "nfet_lvt_nf4_drive_ratio = $&nfet_lvt_nf4"
let pfet_lvt_nf2 = i(vc_pfet_lvt_nf2) / i(vr_pfet_lvt_nf2)
echo "pfet_lvt_nf2_drive_ratio = $&pfet_lvt_nf2"
let pfet_lvt_nf4 = i(vc_pfet_lvt_nf4) / i(vr_pfet_lvt_nf4)
echo "pfet_lvt_nf4_drive_ratio = $&pfet_lvt_nf4"
.endc
.end
