v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Feedback DAC with the loop's load on D: switch resistances, edges and shoot-through} -200 -360 0 0 0.4 0.4 {}
C {vsource.sym} -200 -200 0 0 {name=Vdd value="\{analog\}"}
C {lab_pin.sym} -200 -230 3 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -170 1 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -80 -200 0 0 {name=Vdrive value="\{vdd\}"}
C {lab_pin.sym} -80 -230 3 0 {name=l3 sig_type=std_logic lab=vdrive}
C {lab_pin.sym} -80 -170 1 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 40 -200 0 0 {name=Vrp value="pwl(0 \{p_start\} 25.5n \{p_start\} 27.5n \{p_end\})"}
C {lab_pin.sym} 40 -230 3 0 {name=l5 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 40 -170 1 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 160 -200 0 0 {name=Vrn value="pwl(0 \{n_start\} 20.5n \{n_start\} 22.5n \{n_end\})"}
C {lab_pin.sym} 160 -230 3 0 {name=l7 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 160 -170 1 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 280 -200 0 0 {name=Vx value="dc 0.9 ac 0"}
C {lab_pin.sym} 280 -230 3 0 {name=l9 sig_type=std_logic lab=x}
C {lab_pin.sym} 280 -170 1 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 400 -200 0 0 {name=Vin value="dc 0 pulse(\{in_low\} \{in_high\} 1n 50p 50p 4.95n 10n)"}
C {lab_pin.sym} 400 -230 3 0 {name=l11 sig_type=std_logic lab=in}
C {lab_pin.sym} 400 -170 1 0 {name=l12 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -160 20 0 0 {name=Mdrivep L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -10 3 0 {name=l13 sig_type=std_logic lab=vdrive}
C {lab_pin.sym} -180 20 0 0 {name=l14 sig_type=std_logic lab=in}
C {lab_pin.sym} -140 50 1 0 {name=l15 sig_type=std_logic lab=qd}
C {lab_pin.sym} -140 20 0 1 {name=l16 sig_type=std_logic lab=vdrive}
C {sky130_fd_pr/nfet_01v8.sym} -160 140 0 0 {name=Mdriven L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 110 3 0 {name=l17 sig_type=std_logic lab=qd}
C {lab_pin.sym} -180 140 0 0 {name=l18 sig_type=std_logic lab=in}
C {lab_pin.sym} -140 170 1 0 {name=l19 sig_type=std_logic lab=0}
C {lab_pin.sym} -140 140 0 1 {name=l20 sig_type=std_logic lab=0}
C {ammeter.sym} -40 80 0 0 {name=Vq savecurrent=false}
C {lab_pin.sym} -40 50 3 0 {name=l21 sig_type=std_logic lab=qd}
C {lab_pin.sym} -40 110 1 0 {name=l22 sig_type=std_logic lab=q}
C {dac.sym} 200 80 0 0 {name=xdac}
C {lab_pin.sym} 100 80 0 0 {name=l23 sig_type=std_logic lab=q}
C {lab_pin.sym} 300 80 0 1 {name=l24 sig_type=std_logic lab=d}
C {lab_pin.sym} 180 -20 3 0 {name=l25 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 180 180 1 0 {name=l26 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 220 -20 3 0 {name=l27 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 220 180 1 0 {name=l28 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 460 80 0 0 {name=Rfb L=67.48 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 460 50 3 0 {name=l29 sig_type=std_logic lab=d}
C {lab_pin.sym} 460 110 1 0 {name=l30 sig_type=std_logic lab=far}
C {lab_pin.sym} 440 80 0 0 {name=l31 sig_type=std_logic lab=0}
C {res.sym} 580 80 0 0 {name=Rlink value="\{link\}" m=1}
C {lab_pin.sym} 580 50 3 0 {name=l32 sig_type=std_logic lab=far}
C {lab_pin.sym} 580 110 1 0 {name=l33 sig_type=std_logic lab=x}
C {sky130_fd_pr/cap_mim_m3_1.sym} 700 80 0 0 {name=Cff model=cap_mim_m3_1 W=2.2 L=2.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 700 50 3 0 {name=l34 sig_type=std_logic lab=d}
C {lab_pin.sym} 700 110 1 0 {name=l35 sig_type=std_logic lab=x}
C {capa.sym} 820 80 0 0 {name=Cwire value=10f m=1}
C {lab_pin.sym} 820 50 3 0 {name=l36 sig_type=std_logic lab=d}
C {lab_pin.sym} 820 110 1 0 {name=l37 sig_type=std_logic lab=0}
C {code_shown.sym} -200 300 0 0 {name=control only_toplevel=false value="* X is the integrator's virtual ground, held at VCM. Q comes from a kit inverter of 2 and 1 um, a
* stand-in for the latch's output stage, on its own supply so that VDDA carries the DAC alone. Vin
* rises at 1 ns and every 10 ns after it, and Q falls with it; Q rises 5 ns later. Rlink joins the far
* end of Rfb to X. The references hold 1.4 and 0.4 V unless the shoot-through runs below move them.
.param link=1m p_start=1.4 p_end=1.4 n_start=0.4 n_end=0.4 in_low=0 in_high=\{vdd\} analog=\{vdd\}

.control
set num_threads=1

* OPERATING POINT, Q HIGH
op
let supply_now = v(vdda)
let full_scale_now = (v(vrefp) - v(vrefn))/2
let middle_now = (v(vrefp) + v(vrefn))/2
let rfb_now = (v(d) - v(x))/i(vx)
set supply = $&supply_now
set full_scale = $&full_scale_now
set middle = $&middle_now
set rfb = $&rfb_now
set op_plot = $curplot
setplot const
destroy $op_plot

* SWITCH RESISTANCES
* An AC volt at X drives the closed switch through Rfb at 1 kHz, where the capacitors carry nothing.
* The reference source of that switch carries all of its current, so v(d)/i(source) is the switch
* alone, at the operating point that the loop gives it. Q high closes the PMOS switch onto VREFP,
* and Vin held at VDDA puts Q low and closes the NMOS switch onto VREFN.
alter vx acmag = 1
ac lin 1 1k 1k
let ron_now = abs(v(d))/abs(i(vrp))
set ron_p = $&ron_now
set ac_plot = $curplot
setplot const
destroy $ac_plot
alter vin dc = $supply
ac lin 1 1k 1k
let ron_now = abs(v(d))/abs(i(vrn))
set ron_n = $&ron_now
set ac_plot = $curplot
setplot const
destroy $ac_plot
alter vin dc = 0
alter vx acmag = 0
let ron_p_ohm = $ron_p
let ron_n_ohm = $ron_n
let ron_mismatch_ohm = ron_p_ohm - ron_n_ohm
let rfb_kohm = $rfb/1000
let offset_mv = 1000*$full_scale*ron_mismatch_ohm/(2*$rfb)

* EDGES, THREE PERIODS OF 10 ns
* The third period holds Q falling at 21 ns and rising at 26 ns. Delays run from Q at VDDA/2 to D at
* the middle of VREFP and VREFN, and the dead time of an edge from the gate of the opening switch to
* the gate of the closing one, both at VDDA/2. The edge of D runs from 10 to 90 % of its swing, which
* sets the kick at X that the OTA sees. VDDA gives only the DAC's own charge over the period,
* and the charge that the stand-in puts into Q on its rising edge, over VDDA, is the load on Q.
tran 1p 31n 0 2p
let half = $supply/2
let middle = $middle
let low_tenth = $middle - 0.4*2*$full_scale
let high_tenth = $middle + 0.4*2*$full_scale
meas tran q_rise when v(q)=half rise=3
meas tran q_fall when v(q)=half fall=3
meas tran d_rise when v(d)=middle rise=3
meas tran d_fall when v(d)=middle fall=3
meas tran gn_fall when v(xdac.gn)=half fall=3
meas tran gp_fall when v(xdac.gp)=half fall=3
meas tran gp_rise when v(xdac.gp)=half rise=3
meas tran gn_rise when v(xdac.gn)=half rise=3
meas tran d_rise_low when v(d)=low_tenth rise=3
meas tran d_rise_high when v(d)=high_tenth rise=3
meas tran d_fall_high when v(d)=high_tenth fall=3
meas tran d_fall_low when v(d)=low_tenth fall=3
meas tran vdda_charge integ i(vdd) from=20n to=30n
meas tran q_charge integ i(vq) from=25n to=30n
let rise_now = 1e9*(d_rise - q_rise)
let fall_now = 1e9*(d_fall - q_fall)
let dead_rise_now = 1e12*(gp_fall - gn_fall)
let dead_fall_now = 1e12*(gn_rise - gp_rise)
let edge_rise_now = 1e12*(d_rise_high - d_rise_low)
let edge_fall_now = 1e12*(d_fall_low - d_fall_high)
let vdda_now = -1e15*vdda_charge
let load_now = 1e15*q_charge/$supply
set delay_rise = $&rise_now
set delay_fall = $&fall_now
set dead_rise = $&dead_rise_now
set dead_fall = $&dead_fall_now
set edge_rise = $&edge_rise_now
set edge_fall = $&edge_fall_now
set vdda_fc = $&vdda_now
set load_ff = $&load_now
set tran_plot = $curplot
setplot const
destroy $tran_plot
let delay_rise_ns = $delay_rise
let delay_fall_ns = $delay_fall
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let skew_ps = 1000*abs(delay_rise_ns - delay_fall_ns)
let dead_rise_ps = $dead_rise
let dead_fall_ps = $dead_fall
let dead_ps = min(dead_rise_ps, dead_fall_ps)
let edge_rise_ps = $edge_rise
let edge_fall_ps = $edge_fall
let vdda_charge_fc = $vdda_fc
let q_load_ff = $load_ff

* SHOOT-THROUGH
* Rlink lifts the far end of Rfb off X, so that D keeps its capacitive load but has no DC path other
* than the two switches. When Q rises, the NMOS switch opens and then D rises, so the charge that VREFN
* takes in over the edge is the feedthrough of the opening switch, the charge that D's move couples
* into VREFN, and the shoot-through. A run with VREFP at the level of VREFN has the same gate waveforms
* (the drivers are on VDDA), but nothing can conduct from VREFP, and D only takes the gates' kick. A
* run with Q held high and VREFP ramped from where D ended in that run to 1.4 V then gives the rest of
* D's move. A capacitor's charge depends only on the voltages at the ends of the window, so the first
* charge less these two is the shoot-through of the edge, to within leakage over the window. The
* falling edge is measured the same way on VREFP, whose n-well sees D's fall, with VREFN at the level
* of VREFP and then Q held low and VREFN ramped to 0.4 V. In that last run VDDA is raised to 3 V, so
* that the NMOS switch holds D on VREFN from the start of the ramp; the PMOS switch stays off, and its
* gate is constant over the window, so its level does not enter the charge. Each window runs from 0.5 ns before the edge
* of Vin to 2 ns after it, and the ramps lie inside them. The charge VREFP gives over a whole period of
* the first run is D's load, charged from VREFP and emptied into VREFN, printed as the reference charge.
alterparam link = 1e12
reset
tran 1p 31n 0 2p
meas tran n_rise integ i(vrn) from=25.5n to=28n
meas tran p_fall integ i(vrp) from=20.5n to=23n
meas tran p_period integ i(vrp) from=20n to=30n
let n_rise_now = 1e15*n_rise
let p_fall_now = -1e15*p_fall
let period_now = -1e15*p_period
set n_rise = $&n_rise_now
set p_fall = $&p_fall_now
set period = $&period_now
set tran_plot = $curplot
setplot const
destroy $tran_plot

* the closing switch blocked
alterparam p_start = 0.4
alterparam p_end = 0.4
reset
tran 1p 31n 0 2p
meas tran n_rise_blocked integ i(vrn) from=25.5n to=28n
meas tran d_bottom find v(d) at=28n
let blocked_now = 1e15*n_rise_blocked
set n_rise_blocked = $&blocked_now
set d_bottom = $&d_bottom
set tran_plot = $curplot
setplot const
destroy $tran_plot
alterparam p_start = 1.4
alterparam p_end = 1.4
alterparam n_start = 1.4
alterparam n_end = 1.4
reset
tran 1p 31n 0 2p
meas tran p_fall_blocked integ i(vrp) from=20.5n to=23n
meas tran d_top find v(d) at=23n
let blocked_now = -1e15*p_fall_blocked
set p_fall_blocked = $&blocked_now
set d_top = $&d_top
set tran_plot = $curplot
setplot const
destroy $tran_plot

* the rest of D's move, with no switch changing
alterparam n_start = 0.4
alterparam n_end = 0.4
alterparam p_start = $d_bottom
alterparam in_high = 0
reset
tran 1p 31n 0 2p
meas tran n_rise_move integ i(vrn) from=25.5n to=28n
let move_now = 1e15*n_rise_move
set n_rise_move = $&move_now
set tran_plot = $curplot
setplot const
destroy $tran_plot
alterparam p_start = 1.4
alterparam n_start = $d_top
alterparam in_high = $supply
alterparam in_low = $supply
alterparam analog = 3
reset
tran 1p 31n 0 2p
meas tran p_fall_move integ i(vrp) from=20.5n to=23n
let move_now = -1e15*p_fall_move
set p_fall_move = $&move_now
set tran_plot = $curplot
setplot const
destroy $tran_plot
alterparam analog = $supply
let shoot_rise_fc = $n_rise - $n_rise_blocked - $n_rise_move
let shoot_fall_fc = $p_fall - $p_fall_blocked - $p_fall_move
let shoot_fc = max(shoot_rise_fc, shoot_fall_fc)
let reference_charge_fc = $period

print ron_p_ohm ron_n_ohm ron_mismatch_ohm rfb_kohm offset_mv
print delay_rise_ns delay_fall_ns delay_ns skew_ps dead_rise_ps dead_fall_ps dead_ps
print edge_rise_ps edge_fall_ps vdda_charge_fc q_load_ff shoot_rise_fc shoot_fall_fc shoot_fc reference_charge_fc
.endc
"}
