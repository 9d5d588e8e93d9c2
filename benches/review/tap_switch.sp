Schmitt trigger tap switch at the 1.01 V tap into a 20 fF reference input

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdda=1.62

.param vtap=1.01
.param vstart=0.79
.param vds=10m
.param vrefp=1.4
.param cref=20f

* Tighten reltol to resolve the 1 mV band; the default 1e-3 allows about 1 mV of error at 1 V.
.option reltol=1e-5 vntol=1e-8

* SUPPLIES
Vdda vdda 0 {vdda}
Vrefp vrefp 0 {vrefp}
Vtap tap 0 {vtap}
Vband band 0 {vtap - 1m}   ; settling limit

* ON-RESISTANCE
Vr_nmos r_nmos 0 {vtap - vds}
Xr_nmos tap vdda r_nmos 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15

Vr_pmos r_pmos 0 {vtap - vds}
Xr_pmos tap 0 r_pmos vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15

Vr_pmos_refp r_pmos_refp 0 {vtap - vds}
Xr_pmos_refp tap 0 r_pmos_refp vrefp sky130_fd_pr__pfet_01v8 w=1 l=0.15

Vr_gate r_gate 0 {vtap - vds}
Xr_gate_n tap vdda r_gate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xr_gate_p tap 0 r_gate vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15

* SETTLING
Xs_nmos tap vdda s_nmos 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Cs_nmos s_nmos 0 {cref}

Xs_pmos tap 0 s_pmos vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cs_pmos s_pmos 0 {cref}

Xs_pmos_refp tap 0 s_pmos_refp vrefp sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cs_pmos_refp s_pmos_refp 0 {cref}

Xs_gate_n tap vdda s_gate 0 sky130_fd_pr__nfet_01v8 w=1 l=0.15
Xs_gate_p tap 0 s_gate vdda sky130_fd_pr__pfet_01v8 w=1 l=0.15
Cs_gate s_gate 0 {cref}

.ic v(s_nmos)={vstart} v(s_pmos)={vstart} v(s_pmos_refp)={vstart} v(s_gate)={vstart}

.control
set num_threads=1

* ON-RESISTANCE AND THRESHOLD
op
let r_nmos = (v(tap) - v(r_nmos)) / i(vr_nmos)
let r_pmos = (v(tap) - v(r_pmos)) / i(vr_pmos)
let r_pmos_refp = (v(tap) - v(r_pmos_refp)) / i(vr_pmos_refp)
let r_gate = (v(tap) - v(r_gate)) / i(vr_gate)
let vth_nmos = abs(@m.xr_nmos.msky130_fd_pr__nfet_01v8[vth])
let vth_pmos = abs(@m.xr_pmos.msky130_fd_pr__pfet_01v8[vth])
let vth_pmos_refp = abs(@m.xr_pmos_refp.msky130_fd_pr__pfet_01v8[vth])
echo "r_nmos = $&r_nmos"
echo "r_pmos = $&r_pmos"
echo "r_pmos_refp = $&r_pmos_refp"
echo "r_gate = $&r_gate"
echo "vth_nmos = $&vth_nmos"
echo "vth_pmos = $&vth_pmos"
echo "vth_pmos_refp = $&vth_pmos_refp"

* SETTLING TO 1 MV
tran 10p 200n
meas tran settle_pmos when v(s_pmos)=v(band) rise=1
meas tran settle_pmos_refp when v(s_pmos_refp)=v(band) rise=1
meas tran settle_gate when v(s_gate)=v(band) rise=1
echo "settle_pmos = $&settle_pmos"
echo "settle_pmos_refp = $&settle_pmos_refp"
echo "settle_gate = $&settle_gate"

* Rerun over 10 ms when the NMOS is still short of the tap after 200 ns.
* At the slow cold corner it conducts only in subthreshold.
let end_nmos = v(s_nmos)[length(v(s_nmos)) - 1]
if end_nmos < v(band)[0]
  tran 100n 10m 0 100n
end
meas tran settle_nmos when v(s_nmos)=v(band) rise=1
echo "settle_nmos = $&settle_nmos"
.endc

.end
