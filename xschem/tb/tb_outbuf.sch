v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {Output buffer from the VDDA domain into 100 fF on VDDD: delays, and levels with the supplies at opposite ends} -200 -360 0 0 0.4 0.4 {}
C {vsource.sym} -200 -200 0 0 {name=Vdda value="\{analog\}"}
C {lab_pin.sym} -200 -230 3 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -170 1 0 {name=l2 sig_type=std_logic lab=0}
C {vsource.sym} -80 -200 0 0 {name=Vddd value="\{digital\}"}
C {lab_pin.sym} -80 -230 3 0 {name=l3 sig_type=std_logic lab=vddd}
C {lab_pin.sym} -80 -170 1 0 {name=l4 sig_type=std_logic lab=0}
C {vsource.sym} 40 -200 0 0 {name=Vin value="dc 0 pulse(0 \{analog\} 1n 50p 50p 4.95n 10n)"}
C {lab_pin.sym} 40 -230 3 0 {name=l5 sig_type=std_logic lab=in}
C {lab_pin.sym} 40 -170 1 0 {name=l6 sig_type=std_logic lab=0}
C {sky130_fd_pr/pfet_01v8.sym} -160 20 0 0 {name=Mdrivep L=0.15 W=2 nf=1 mult=1 model=pfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 -10 3 0 {name=l7 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -180 20 0 0 {name=l8 sig_type=std_logic lab=in}
C {lab_pin.sym} -140 50 1 0 {name=l9 sig_type=std_logic lab=a}
C {lab_pin.sym} -140 20 0 1 {name=l10 sig_type=std_logic lab=vdda}
C {sky130_fd_pr/nfet_01v8.sym} -160 140 0 0 {name=Mdriven L=0.15 W=1 nf=1 mult=1 model=nfet_01v8 spiceprefix=X}
C {lab_pin.sym} -140 110 3 0 {name=l11 sig_type=std_logic lab=a}
C {lab_pin.sym} -180 140 0 0 {name=l12 sig_type=std_logic lab=in}
C {lab_pin.sym} -140 170 1 0 {name=l13 sig_type=std_logic lab=0}
C {lab_pin.sym} -140 140 0 1 {name=l14 sig_type=std_logic lab=0}
C {outbuf.sym} 120 80 0 0 {name=xbuf}
C {lab_pin.sym} 40 80 0 0 {name=l15 sig_type=std_logic lab=a}
C {lab_pin.sym} 200 80 0 1 {name=l16 sig_type=std_logic lab=out}
C {lab_pin.sym} 120 20 3 0 {name=l17 sig_type=std_logic lab=vddd}
C {lab_pin.sym} 120 140 1 0 {name=l18 sig_type=std_logic lab=0}
C {capa.sym} 320 80 0 0 {name=Cload value=100f m=1}
C {lab_pin.sym} 320 50 3 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 320 110 1 0 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} -200 300 0 0 {name=control only_toplevel=false value="* A is QB of the latch, here a kit inverter of 2 and 1 um on VDDA, and Cload stands for the user's
* logic on OUT. Vin rises at 1 ns and every 10 ns after it, so A falls and OUT with it; both rise 5 ns
* later.
.param analog=\{vdd\} digital=\{vdd\}

.control
set num_threads=1

* DELAYS AT THE CORNER'S OWN SUPPLY, THREE PERIODS OF 10 ns
* From A at VDDA/2 to OUT at VDDD/2, on the edges of the third period (A falls at 21 ns, rises at 26 ns)
op
let supply_now = v(vdda)
set supply = $&supply_now
set op_plot = $curplot
setplot const
destroy $op_plot
tran 1p 31n 0 2p
let half = $supply/2
meas tran a_rise when v(a)=half rise=3
meas tran a_fall when v(a)=half fall=3
meas tran out_rise when v(out)=half rise=3
meas tran out_fall when v(out)=half fall=3
let rise_now = 1e9*(out_rise - a_rise)
let fall_now = 1e9*(out_fall - a_fall)
set delay_rise = $&rise_now
set delay_fall = $&fall_now
set tran_plot = $curplot
setplot const
destroy $tran_plot
let delay_rise_ns = $delay_rise
let delay_fall_ns = $delay_fall
let delay_ns = max(delay_rise_ns, delay_fall_ns)
let skew_ps = 1000*abs(delay_rise_ns - delay_fall_ns)

* LEVELS WITH THE SUPPLIES AT OPPOSITE ENDS, TWO PERIODS EACH
* OUT is read at the end of the second period's low half (15.9 ns) and high half (20.9 ns), just before
* the next edge, as VDDD less the high level and as the low level. Both are magnitudes, because a
* settled level can sit a few nanovolts past its rail. The operating point before each run has A
* high, and gives the VDDD current with OUT held high.
alterparam analog = 1.62
alterparam digital = 1.98
reset
op
let leak_now = -1e9*i(vddd)
set leak = $&leak_now
set op_plot = $curplot
setplot const
destroy $op_plot
tran 1p 21n 0 5p
meas tran low_now find v(out) at=15.9n
meas tran high_now find v(out) at=20.9n
let low_level = 1000*abs(low_now)
let high_drop = 1000*abs(1.98 - high_now)
set low = $&low_level
set high = $&high_drop
set tran_plot = $curplot
setplot const
destroy $tran_plot
let leak_na = $leak
let low_mv_vdda_low = $low
let high_mv_vdda_low = $high
alterparam analog = 1.98
alterparam digital = 1.62
reset
tran 1p 21n 0 5p
meas tran low_now find v(out) at=15.9n
meas tran high_now find v(out) at=20.9n
let low_level = 1000*abs(low_now)
let high_drop = 1000*abs(1.62 - high_now)
set low = $&low_level
set high = $&high_drop
set tran_plot = $curplot
setplot const
destroy $tran_plot
let low_mv_vdda_high = $low
let high_mv_vdda_high = $high

print delay_rise_ns delay_fall_ns delay_ns skew_ps
print high_mv_vdda_low low_mv_vdda_low high_mv_vdda_high low_mv_vdda_high leak_na
.endc
"}
