v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Schmitt trigger: thresholds from DC sweeps, delays on INT ramps, supply current} -200 -360 0 0 0.4 0.4 {}
C {vsource.sym} -200 -200 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -230 3 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -170 1 0 {name=l2 sig_type=std_logic lab=0}
C {bsource.sym} -60 -200 0 0 {name=Bbias VAR=I FUNC="2.5u*(temper+273.15)/300.15" m=1}
C {lab_pin.sym} -60 -230 3 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -60 -170 1 0 {name=l4 sig_type=std_logic lab=ibias}
C {ammeter.sym} 80 -200 0 0 {name=Vmeas savecurrent=false}
C {lab_pin.sym} 80 -230 3 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -170 1 0 {name=l6 sig_type=std_logic lab=vdda_dut}
C {vsource.sym} 200 -200 0 0 {name=Vrefp value=1.4}
C {lab_pin.sym} 200 -230 3 0 {name=l7 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} 200 -170 1 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 320 -200 0 0 {name=Vrefn value=0.4}
C {lab_pin.sym} 320 -230 3 0 {name=l9 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} 320 -170 1 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 440 -200 0 0 {name=Vint value="dc 0.9 ac 1 pwl(0.000n 0.73 20.000n 0.73 167.826n 1.07 177.826n 1.07 325.652n 0.73 335.652n 0.73 373.430n 1.07 383.430n 1.07 421.208n 0.73 431.208n 0.73 457.362n 1.07 467.362n 1.07 493.515n 0.73 503.515n 0.73 517.682n 1.07 527.682n 1.07 541.849n 0.73 551.849n 0.73)"}
C {lab_pin.sym} 440 -230 3 0 {name=l11 sig_type=std_logic lab=int}
C {lab_pin.sym} 440 -170 1 0 {name=l12 sig_type=std_logic lab=0}
C {schmitt.sym} 0 60 0 0 {name=xs}
C {lab_pin.sym} -80 60 0 0 {name=l13 sig_type=std_logic lab=int}
C {lab_pin.sym} -80 20 0 0 {name=l14 sig_type=std_logic lab=vrefp}
C {lab_pin.sym} -80 100 0 0 {name=l15 sig_type=std_logic lab=vrefn}
C {lab_pin.sym} -20 160 1 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 80 40 0 1 {name=l17 sig_type=std_logic lab=q}
C {lab_pin.sym} 80 80 0 1 {name=l18 sig_type=std_logic lab=qb}
C {lab_pin.sym} 0 -40 3 0 {name=l19 sig_type=std_logic lab=vdda_dut}
C {lab_pin.sym} 0 160 1 0 {name=l20 sig_type=std_logic lab=0}
C {capa.sym} 240 60 0 0 {name=Cq value=30f m=1}
C {lab_pin.sym} 240 30 3 0 {name=l21 sig_type=std_logic lab=q}
C {lab_pin.sym} 240 90 1 0 {name=l22 sig_type=std_logic lab=0}
C {capa.sym} 360 60 0 0 {name=Cqb value=15f m=1}
C {lab_pin.sym} 360 30 3 0 {name=l23 sig_type=std_logic lab=qb}
C {lab_pin.sym} 360 90 1 0 {name=l24 sig_type=std_logic lab=0}
C {code_shown.sym} -200 260 0 0 {name=control only_toplevel=false value="* The thresholds come from each comparator's own output in a DC sweep, because the latch has
* two states and a DC solution may land in either. The fast ramps start below the lower tap, so
* the latch is reset before every rising ramp.
.control
set num_threads=1

* QUIESCENT POINT, BOTH COMPARATORS IDLE
op
let iq_now = 1e6*i(vmeas)
let half_now = v(vdda)/2
set iq = $&iq_now
set half = $&half_now

* INT LOAD
ac lin 1 1meg 1meg
let cint_now = 1e15*abs(imag(i(vint)))/(2*pi*1meg)
set cint = $&cint_now

* THRESHOLDS
dc vint 0.73 1.07 0.5m
meas dc vth_high_v when v(xs.sb)=$half fall=1
meas dc vth_low_v when v(xs.rb)=$half rise=1
meas dc tap_high_v find v(xs.tapu) at=1.0
meas dc tap_low_v find v(xs.tapl) at=0.8
meas dc tail_low_v find v(xs.tl) at=vth_low_v
let offset_high_mv = 1000*(vth_high_v - tap_high_v)
let offset_low_mv = 1000*(tap_low_v - vth_low_v)
meas dc vrefp_v find v(vrefp) at=0.9
meas dc vrefn_v find v(vrefn) at=0.9
let vth_norm = (vth_high_v - vth_low_v)/(vrefp_v - vrefn_v)
print vth_high_v vth_low_v offset_high_mv offset_low_mv vth_norm tail_low_v

* DELAYS ON RAMPS OF 2.3, 9, 13 AND 24 V/US
tran 50p 551.849n
meas tran int_up1 when v(int)=v(xs.tapu) rise=1
meas tran q_up1 when v(q)=$half rise=1
meas tran int_down1 when v(int)=v(xs.tapl) fall=1
meas tran q_down1 when v(q)=$half fall=1
let delay_rise_2p3_ns = 1e9*(q_up1 - int_up1)
let delay_fall_2p3_ns = 1e9*(q_down1 - int_down1)
print delay_rise_2p3_ns delay_fall_2p3_ns
meas tran int_up2 when v(int)=v(xs.tapu) rise=2
meas tran q_up2 when v(q)=$half rise=2
meas tran int_down2 when v(int)=v(xs.tapl) fall=2
meas tran q_down2 when v(q)=$half fall=2
let delay_rise_9_ns = 1e9*(q_up2 - int_up2)
let delay_fall_9_ns = 1e9*(q_down2 - int_down2)
print delay_rise_9_ns delay_fall_9_ns
meas tran int_up3 when v(int)=v(xs.tapu) rise=3
meas tran q_up3 when v(q)=$half rise=3
meas tran int_down3 when v(int)=v(xs.tapl) fall=3
meas tran q_down3 when v(q)=$half fall=3
let delay_rise_13_ns = 1e9*(q_up3 - int_up3)
let delay_fall_13_ns = 1e9*(q_down3 - int_down3)
print delay_rise_13_ns delay_fall_13_ns
meas tran int_up4 when v(int)=v(xs.tapu) rise=4
meas tran q_up4 when v(q)=$half rise=4
meas tran int_down4 when v(int)=v(xs.tapl) fall=4
meas tran q_down4 when v(q)=$half fall=4
let delay_rise_24_ns = 1e9*(q_up4 - int_up4)
let delay_fall_24_ns = 1e9*(q_down4 - int_down4)
print delay_rise_24_ns delay_fall_24_ns
* QB follows Q on both edges, so that OUT keeps D's duty cycle
meas tran qb_down2 when v(qb)=$half fall=2
meas tran qb_up2 when v(qb)=$half rise=2
let q_qb_skew_ps = 1e12*((qb_down2 - q_up2) - (qb_up2 - q_down2))
print q_qb_skew_ps
meas tran supply_avg avg i(vmeas) from=20n to=551.849n
let supply_ua = 1e6*supply_avg
let iq_ua = $iq
let cint_ff = $cint
print iq_ua supply_ua cint_ff
.endc
"}
