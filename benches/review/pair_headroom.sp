OTA input pair headroom over its tail sink at 10 uA per side

.lib $PDK_ROOT/sky130A/libs.tech/combined/sky130.lib.spice ss
.temp -40
.param vdda=1.62

.param ibias=10u
.param vtail=0.1
.param vdrain=0.9

* SUPPLIES
Vdda vdda 0 {vdda}
Vcm cm 0 0

* NMOS PAIR SIDE
Vdrain_n drain_n 0 {vdrain}
Vtail_n tail_n 0 {vtail}   ; lowest tail voltage
Xpair_n drain_n cm source_n 0 sky130_fd_pr__nfet_01v8 w=8 l=0.5 nf=4
Itail_n source_n 0 {ibias}

* PMOS PAIR SIDE
Vdrain_p drain_p 0 {vdda - vdrain}
Vtail_p tail_p 0 {vdda - vtail}   ; highest tail voltage
Xpair_p drain_p cm source_p vdda sky130_fd_pr__pfet_01v8 w=8 l=0.5 nf=4
Itail_p vdda source_p {ibias}

.control
set num_threads=1

* COMMON-MODE SWEEP
dc vcm 0 2 1m

* TAIL AT ITS LIMIT
meas dc vcm_min_n find v(cm) when v(source_n)=v(tail_n)
meas dc vcm_max_p find v(cm) when v(source_p)=v(tail_p)
let vgs_n = vcm_min_n - v(tail_n)[0]
let vsg_p = v(tail_p)[0] - vcm_max_p
let dead_zone = vcm_min_n - vcm_max_p
echo "vgs_n = $&vgs_n"
echo "vsg_p = $&vsg_p"
echo "vcm_min_n = $&vcm_min_n"
echo "vcm_max_p = $&vcm_max_p"
echo "dead_zone = $&dead_zone"
.endc

.end
