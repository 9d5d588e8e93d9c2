Output over reference current of each drawn current mirror, every output held at the reference's gate voltage

.param iref=10u
Vdd vdd 0 {vdd}

* The reference current is measured by Vr, and each output current by the
* zero-volt source between the output and a copy of the reference's gate voltage.

* NFET 2/1, REFERENCE 1, OUTPUTS 1 2 4
Vr_nmirror_w2 vdd i_nmirror_w2 0
Iref_nmirror_w2 i_nmirror_w2 r_nmirror_w2 {iref}
Xnmirror_w2 r_nmirror_w2 o1_nmirror_w2 o2_nmirror_w2 o3_nmirror_w2 0 0 lic_nmirror_01v8_w2p0_l1p0_r1_o1_2_4_dm1
E1_nmirror_w2 e1_nmirror_w2 0 r_nmirror_w2 0 1
V1_nmirror_w2 e1_nmirror_w2 o1_nmirror_w2 0
E2_nmirror_w2 e2_nmirror_w2 0 r_nmirror_w2 0 1
V2_nmirror_w2 e2_nmirror_w2 o2_nmirror_w2 0
E3_nmirror_w2 e3_nmirror_w2 0 r_nmirror_w2 0 1
V3_nmirror_w2 e3_nmirror_w2 o3_nmirror_w2 0

* NFET 4/0.5, REFERENCE 2, OUTPUTS 2 4 8
Vr_nmirror_w4 vdd i_nmirror_w4 0
Iref_nmirror_w4 i_nmirror_w4 r_nmirror_w4 {iref}
Xnmirror_w4 r_nmirror_w4 o1_nmirror_w4 o2_nmirror_w4 o3_nmirror_w4 0 0 lic_nmirror_01v8_w4p0_l0p5_r2_o2_4_8_dm2
E1_nmirror_w4 e1_nmirror_w4 0 r_nmirror_w4 0 1
V1_nmirror_w4 e1_nmirror_w4 o1_nmirror_w4 0
E2_nmirror_w4 e2_nmirror_w4 0 r_nmirror_w4 0 1
V2_nmirror_w4 e2_nmirror_w4 o2_nmirror_w4 0
E3_nmirror_w4 e3_nmirror_w4 0 r_nmirror_w4 0 1
V3_nmirror_w4 e3_nmirror_w4 o3_nmirror_w4 0

* NFET 0.42/0.15, REFERENCE 1, OUTPUTS 1 1
Vr_nmirror_w0p42 vdd i_nmirror_w0p42 0
Iref_nmirror_w0p42 i_nmirror_w0p42 r_nmirror_w0p42 {iref}
Xnmirror_w0p42 r_nmirror_w0p42 o1_nmirror_w0p42 o2_nmirror_w0p42 0 0 lic_nmirror_01v8_w0p42_l0p15_r1_o1_1_dm1
E1_nmirror_w0p42 e1_nmirror_w0p42 0 r_nmirror_w0p42 0 1
V1_nmirror_w0p42 e1_nmirror_w0p42 o1_nmirror_w0p42 0
E2_nmirror_w0p42 e2_nmirror_w0p42 0 r_nmirror_w0p42 0 1
V2_nmirror_w0p42 e2_nmirror_w0p42 o2_nmirror_w0p42 0

* PFET 2/1, REFERENCE 1, OUTPUTS 1 2 4
Vr_pmirror_w2 r_pmirror_w2 i_pmirror_w2 0
Iref_pmirror_w2 i_pmirror_w2 0 {iref}
Xpmirror_w2 r_pmirror_w2 o1_pmirror_w2 o2_pmirror_w2 o3_pmirror_w2 vdd vdd lic_pmirror_01v8_w2p0_l1p0_r1_o1_2_4_dm1
E1_pmirror_w2 e1_pmirror_w2 0 r_pmirror_w2 0 1
V1_pmirror_w2 o1_pmirror_w2 e1_pmirror_w2 0
E2_pmirror_w2 e2_pmirror_w2 0 r_pmirror_w2 0 1
V2_pmirror_w2 o2_pmirror_w2 e2_pmirror_w2 0
E3_pmirror_w2 e3_pmirror_w2 0 r_pmirror_w2 0 1
V3_pmirror_w2 o3_pmirror_w2 e3_pmirror_w2 0

* PFET 4/0.5, REFERENCE 2, OUTPUTS 2 4 8
Vr_pmirror_w4 r_pmirror_w4 i_pmirror_w4 0
Iref_pmirror_w4 i_pmirror_w4 0 {iref}
Xpmirror_w4 r_pmirror_w4 o1_pmirror_w4 o2_pmirror_w4 o3_pmirror_w4 vdd vdd lic_pmirror_01v8_w4p0_l0p5_r2_o2_4_8_dm2
E1_pmirror_w4 e1_pmirror_w4 0 r_pmirror_w4 0 1
V1_pmirror_w4 o1_pmirror_w4 e1_pmirror_w4 0
E2_pmirror_w4 e2_pmirror_w4 0 r_pmirror_w4 0 1
V2_pmirror_w4 o2_pmirror_w4 e2_pmirror_w4 0
E3_pmirror_w4 e3_pmirror_w4 0 r_pmirror_w4 0 1
V3_pmirror_w4 o3_pmirror_w4 e3_pmirror_w4 0

* PFET 0.42/0.15, REFERENCE 1, OUTPUTS 1 1
Vr_pmirror_w0p42 r_pmirror_w0p42 i_pmirror_w0p42 0
Iref_pmirror_w0p42 i_pmirror_w0p42 0 {iref}
Xpmirror_w0p42 r_pmirror_w0p42 o1_pmirror_w0p42 o2_pmirror_w0p42 vdd vdd lic_pmirror_01v8_w0p42_l0p15_r1_o1_1_dm1
E1_pmirror_w0p42 e1_pmirror_w0p42 0 r_pmirror_w0p42 0 1
V1_pmirror_w0p42 o1_pmirror_w0p42 e1_pmirror_w0p42 0
E2_pmirror_w0p42 e2_pmirror_w0p42 0 r_pmirror_w0p42 0 1
V2_pmirror_w0p42 o2_pmirror_w0p42 e2_pmirror_w0p42 0

* PFET LVT 2/0.5, REFERENCE 2, OUTPUTS 2 4
Vr_pmirror_lvt_w2 r_pmirror_lvt_w2 i_pmirror_lvt_w2 0
Iref_pmirror_lvt_w2 i_pmirror_lvt_w2 0 {iref}
Xpmirror_lvt_w2 r_pmirror_lvt_w2 o1_pmirror_lvt_w2 o2_pmirror_lvt_w2 vdd vdd lic_pmirror_01v8_lvt_w2p0_l0p5_r2_o2_4_dm1
E1_pmirror_lvt_w2 e1_pmirror_lvt_w2 0 r_pmirror_lvt_w2 0 1
V1_pmirror_lvt_w2 o1_pmirror_lvt_w2 e1_pmirror_lvt_w2 0
E2_pmirror_lvt_w2 e2_pmirror_lvt_w2 0 r_pmirror_lvt_w2 0 1
V2_pmirror_lvt_w2 o2_pmirror_lvt_w2 e2_pmirror_lvt_w2 0

.control
set num_threads=1
op
let nmirror_w2_o1 = i(v1_nmirror_w2) / i(vr_nmirror_w2)
let nmirror_w2_o1_error = 100 * (nmirror_w2_o1 / 1 - 1)
echo "nmirror_w2_o1_ratio = $&nmirror_w2_o1"
echo "nmirror_w2_o1_error_pct = $&nmirror_w2_o1_error"
let nmirror_w2_o2 = i(v2_nmirror_w2) / i(vr_nmirror_w2)
let nmirror_w2_o2_error = 100 * (nmirror_w2_o2 / 2 - 1)
echo "nmirror_w2_o2_ratio = $&nmirror_w2_o2"
echo "nmirror_w2_o2_error_pct = $&nmirror_w2_o2_error"
let nmirror_w2_o3 = i(v3_nmirror_w2) / i(vr_nmirror_w2)
let nmirror_w2_o3_error = 100 * (nmirror_w2_o3 / 4 - 1)
echo "nmirror_w2_o3_ratio = $&nmirror_w2_o3"
echo "nmirror_w2_o3_error_pct = $&nmirror_w2_o3_error"
let nmirror_w4_o1 = i(v1_nmirror_w4) / i(vr_nmirror_w4)
let nmirror_w4_o1_error = 100 * (nmirror_w4_o1 / 1 - 1)
echo "nmirror_w4_o1_ratio = $&nmirror_w4_o1"
echo "nmirror_w4_o1_error_pct = $&nmirror_w4_o1_error"
let nmirror_w4_o2 = i(v2_nmirror_w4) / i(vr_nmirror_w4)
let nmirror_w4_o2_error = 100 * (nmirror_w4_o2 / 2 - 1)
echo "nmirror_w4_o2_ratio = $&nmirror_w4_o2"
echo "nmirror_w4_o2_error_pct = $&nmirror_w4_o2_error"
let nmirror_w4_o3 = i(v3_nmirror_w4) / i(vr_nmirror_w4)
let nmirror_w4_o3_error = 100 * (nmirror_w4_o3 / 4 - 1)
echo "nmirror_w4_o3_ratio = $&nmirror_w4_o3"
echo "nmirror_w4_o3_error_pct = $&nmirror_w4_o3_error"
let nmirror_w0p42_o1 = i(v1_nmirror_w0p42) / i(vr_nmirror_w0p42)
let nmirror_w0p42_o1_error = 100 * (nmirror_w0p42_o1 / 1 - 1)
echo "nmirror_w0p42_o1_ratio = $&nmirror_w0p42_o1"
echo "nmirror_w0p42_o1_error_pct = $&nmirror_w0p42_o1_error"
let nmirror_w0p42_o2 = i(v2_nmirror_w0p42) / i(vr_nmirror_w0p42)
let nmirror_w0p42_o2_error = 100 * (nmirror_w0p42_o2 / 1 - 1)
echo "nmirror_w0p42_o2_ratio = $&nmirror_w0p42_o2"
echo "nmirror_w0p42_o2_error_pct = $&nmirror_w0p42_o2_error"
let pmirror_w2_o1 = i(v1_pmirror_w2) / i(vr_pmirror_w2)
let pmirror_w2_o1_error = 100 * (pmirror_w2_o1 / 1 - 1)
echo "pmirror_w2_o1_ratio = $&pmirror_w2_o1"
echo "pmirror_w2_o1_error_pct = $&pmirror_w2_o1_error"
let pmirror_w2_o2 = i(v2_pmirror_w2) / i(vr_pmirror_w2)
let pmirror_w2_o2_error = 100 * (pmirror_w2_o2 / 2 - 1)
echo "pmirror_w2_o2_ratio = $&pmirror_w2_o2"
echo "pmirror_w2_o2_error_pct = $&pmirror_w2_o2_error"
let pmirror_w2_o3 = i(v3_pmirror_w2) / i(vr_pmirror_w2)
let pmirror_w2_o3_error = 100 * (pmirror_w2_o3 / 4 - 1)
echo "pmirror_w2_o3_ratio = $&pmirror_w2_o3"
echo "pmirror_w2_o3_error_pct = $&pmirror_w2_o3_error"
let pmirror_w4_o1 = i(v1_pmirror_w4) / i(vr_pmirror_w4)
let pmirror_w4_o1_error = 100 * (pmirror_w4_o1 / 1 - 1)
echo "pmirror_w4_o1_ratio = $&pmirror_w4_o1"
echo "pmirror_w4_o1_error_pct = $&pmirror_w4_o1_error"
let pmirror_w4_o2 = i(v2_pmirror_w4) / i(vr_pmirror_w4)
let pmirror_w4_o2_error = 100 * (pmirror_w4_o2 / 2 - 1)
echo "pmirror_w4_o2_ratio = $&pmirror_w4_o2"
echo "pmirror_w4_o2_error_pct = $&pmirror_w4_o2_error"
let pmirror_w4_o3 = i(v3_pmirror_w4) / i(vr_pmirror_w4)
let pmirror_w4_o3_error = 100 * (pmirror_w4_o3 / 4 - 1)
echo "pmirror_w4_o3_ratio = $&pmirror_w4_o3"
echo "pmirror_w4_o3_error_pct = $&pmirror_w4_o3_error"
let pmirror_w0p42_o1 = i(v1_pmirror_w0p42) / i(vr_pmirror_w0p42)
let pmirror_w0p42_o1_error = 100 * (pmirror_w0p42_o1 / 1 - 1)
echo "pmirror_w0p42_o1_ratio = $&pmirror_w0p42_o1"
echo "pmirror_w0p42_o1_error_pct = $&pmirror_w0p42_o1_error"
let pmirror_w0p42_o2 = i(v2_pmirror_w0p42) / i(vr_pmirror_w0p42)
let pmirror_w0p42_o2_error = 100 * (pmirror_w0p42_o2 / 1 - 1)
echo "pmirror_w0p42_o2_ratio = $&pmirror_w0p42_o2"
echo "pmirror_w0p42_o2_error_pct = $&pmirror_w0p42_o2_error"
let pmirror_lvt_w2_o1 = i(v1_pmirror_lvt_w2) / i(vr_pmirror_lvt_w2)
let pmirror_lvt_w2_o1_error = 100 * (pmirror_lvt_w2_o1 / 1 - 1)
echo "pmirror_lvt_w2_o1_ratio = $&pmirror_lvt_w2_o1"
echo "pmirror_lvt_w2_o1_error_pct = $&pmirror_lvt_w2_o1_error"
let pmirror_lvt_w2_o2 = i(v2_pmirror_lvt_w2) / i(vr_pmirror_lvt_w2)
let pmirror_lvt_w2_o2_error = 100 * (pmirror_lvt_w2_o2 / 2 - 1)
echo "pmirror_lvt_w2_o2_ratio = $&pmirror_lvt_w2_o2"
echo "pmirror_lvt_w2_o2_error_pct = $&pmirror_lvt_w2_o2_error"
.endc
.end
