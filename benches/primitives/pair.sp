Systematic input offset of each drawn differential pair after extraction, 10 uA a side

.param itail=20u
Vdd vdd 0 {vdd}
Vid id 0 0
Vcmn cmn 0 {vdd/2}
Vcmp cmp 0 {vdd/2 - 0.3}

* Each gate sits at the common mode plus or minus half of v(id), and the
* drains are held at a rail through zero-volt sources that measure them.

* NFET 2/0.5, 4 FINGERS A SIDE
Xnpair_w2 d1_npair_w2 d2_npair_w2 g1_npair_w2 g2_npair_w2 s_npair_w2 0 lic_npair_01v8_w2p0_l0p5_nf4_dm1
E1_npair_w2 g1_npair_w2 cmn id 0 0.5
E2_npair_w2 g2_npair_w2 cmn id 0 -0.5
V1_npair_w2 vdd d1_npair_w2 0
V2_npair_w2 vdd d2_npair_w2 0
It_npair_w2 s_npair_w2 0 {itail}

* NFET 4/1, 8 FINGERS A SIDE
Xnpair_w4 d1_npair_w4 d2_npair_w4 g1_npair_w4 g2_npair_w4 s_npair_w4 0 lic_npair_01v8_w4p0_l1p0_nf8_dm2
E1_npair_w4 g1_npair_w4 cmn id 0 0.5
E2_npair_w4 g2_npair_w4 cmn id 0 -0.5
V1_npair_w4 vdd d1_npair_w4 0
V2_npair_w4 vdd d2_npair_w4 0
It_npair_w4 s_npair_w4 0 {itail}

* NFET 0.42/0.15, 4 FINGERS A SIDE
Xnpair_w0p42 d1_npair_w0p42 d2_npair_w0p42 g1_npair_w0p42 g2_npair_w0p42 s_npair_w0p42 0 lic_npair_01v8_w0p42_l0p15_nf4_dm1
E1_npair_w0p42 g1_npair_w0p42 cmn id 0 0.5
E2_npair_w0p42 g2_npair_w0p42 cmn id 0 -0.5
V1_npair_w0p42 vdd d1_npair_w0p42 0
V2_npair_w0p42 vdd d2_npair_w0p42 0
It_npair_w0p42 s_npair_w0p42 0 {itail}

* PFET 2/0.5, 4 FINGERS A SIDE
Xppair_w2 d1_ppair_w2 d2_ppair_w2 g1_ppair_w2 g2_ppair_w2 s_ppair_w2 vdd lic_ppair_01v8_w2p0_l0p5_nf4_dm1
E1_ppair_w2 g1_ppair_w2 cmp id 0 0.5
E2_ppair_w2 g2_ppair_w2 cmp id 0 -0.5
V1_ppair_w2 d1_ppair_w2 0 0
V2_ppair_w2 d2_ppair_w2 0 0
It_ppair_w2 vdd s_ppair_w2 {itail}

* PFET 4/1, 8 FINGERS A SIDE
Xppair_w4 d1_ppair_w4 d2_ppair_w4 g1_ppair_w4 g2_ppair_w4 s_ppair_w4 vdd lic_ppair_01v8_w4p0_l1p0_nf8_dm2
E1_ppair_w4 g1_ppair_w4 cmp id 0 0.5
E2_ppair_w4 g2_ppair_w4 cmp id 0 -0.5
V1_ppair_w4 d1_ppair_w4 0 0
V2_ppair_w4 d2_ppair_w4 0 0
It_ppair_w4 vdd s_ppair_w4 {itail}

* PFET 0.42/0.15, 4 FINGERS A SIDE
Xppair_w0p42 d1_ppair_w0p42 d2_ppair_w0p42 g1_ppair_w0p42 g2_ppair_w0p42 s_ppair_w0p42 vdd lic_ppair_01v8_w0p42_l0p15_nf4_dm1
E1_ppair_w0p42 g1_ppair_w0p42 cmp id 0 0.5
E2_ppair_w0p42 g2_ppair_w0p42 cmp id 0 -0.5
V1_ppair_w0p42 d1_ppair_w0p42 0 0
V2_ppair_w0p42 d2_ppair_w0p42 0 0
It_ppair_w0p42 vdd s_ppair_w0p42 {itail}

* NFET LVT 4/0.5, 8 FINGERS A SIDE
Xnpair_lvt_w4 d1_npair_lvt_w4 d2_npair_lvt_w4 g1_npair_lvt_w4 g2_npair_lvt_w4 s_npair_lvt_w4 0 lic_npair_01v8_lvt_w4p0_l0p5_nf8_dm2
E1_npair_lvt_w4 g1_npair_lvt_w4 cmn id 0 0.5
E2_npair_lvt_w4 g2_npair_lvt_w4 cmn id 0 -0.5
V1_npair_lvt_w4 vdd d1_npair_lvt_w4 0
V2_npair_lvt_w4 vdd d2_npair_lvt_w4 0
It_npair_lvt_w4 s_npair_lvt_w4 0 {itail}

* PFET LVT 4/0.5, 8 FINGERS A SIDE
Xppair_lvt_w4 d1_ppair_lvt_w4 d2_ppair_lvt_w4 g1_ppair_lvt_w4 g2_ppair_lvt_w4 s_ppair_lvt_w4 vdd lic_ppair_01v8_lvt_w4p0_l0p5_nf8_dm2
E1_ppair_lvt_w4 g1_ppair_lvt_w4 cmp id 0 0.5
E2_ppair_lvt_w4 g2_ppair_lvt_w4 cmp id 0 -0.5
V1_ppair_lvt_w4 d1_ppair_lvt_w4 0 0
V2_ppair_lvt_w4 d2_ppair_lvt_w4 0 0
It_ppair_lvt_w4 vdd s_ppair_lvt_w4 {itail}

.control
set num_threads=1
dc vid -10m 10m 0.1m
meas dc npair_w2_vos find v(id) when i(v1_npair_w2)=i(v2_npair_w2)
let npair_w2_uv = npair_w2_vos * 1e6
echo "npair_w2_offset_uv = $&npair_w2_uv"
meas dc npair_w4_vos find v(id) when i(v1_npair_w4)=i(v2_npair_w4)
let npair_w4_uv = npair_w4_vos * 1e6
echo "npair_w4_offset_uv = $&npair_w4_uv"
meas dc npair_w0p42_vos find v(id) when i(v1_npair_w0p42)=i(v2_npair_w0p42)
let npair_w0p42_uv = npair_w0p42_vos * 1e6
echo "npair_w0p42_offset_uv = $&npair_w0p42_uv"
meas dc ppair_w2_vos find v(id) when i(v1_ppair_w2)=i(v2_ppair_w2)
let ppair_w2_uv = ppair_w2_vos * 1e6
echo "ppair_w2_offset_uv = $&ppair_w2_uv"
meas dc ppair_w4_vos find v(id) when i(v1_ppair_w4)=i(v2_ppair_w4)
let ppair_w4_uv = ppair_w4_vos * 1e6
echo "ppair_w4_offset_uv = $&ppair_w4_uv"
meas dc ppair_w0p42_vos find v(id) when i(v1_ppair_w0p42)=i(v2_ppair_w0p42)
let ppair_w0p42_uv = ppair_w0p42_vos * 1e6
echo "ppair_w0p42_offset_uv = $&ppair_w0p42_uv"
meas dc npair_lvt_w4_vos find v(id) when i(v1_npair_lvt_w4)=i(v2_npair_lvt_w4)
let npair_lvt_w4_uv = npair_lvt_w4_vos * 1e6
echo "npair_lvt_w4_offset_uv = $&npair_lvt_w4_uv"
meas dc ppair_lvt_w4_vos find v(id) when i(v1_ppair_lvt_w4)=i(v2_ppair_lvt_w4)
let ppair_lvt_w4_uv = ppair_lvt_w4_vos * 1e6
echo "ppair_lvt_w4_offset_uv = $&ppair_lvt_w4_uv"
.endc
.end
