v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA open loop at 0.9 V common mode into 2 pF} -200 -360 0 0 0.4 0.4 {}
C {vsource.sym} -200 -200 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -230 3 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -170 1 0 {name=l2 sig_type=std_logic lab=0}
C {bsource.sym} -60 -200 0 0 {name=Bbias VAR=I FUNC="2.5u*(temper+273.15)/300.15" m=1}
C {lab_pin.sym} -60 -230 3 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -60 -170 1 0 {name=l4 sig_type=std_logic lab=ibias}
C {vsource.sym} 80 -200 0 0 {name=Vcm value=0.9}
C {lab_pin.sym} 80 -230 3 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 -170 1 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 200 -200 0 0 {name=Vac value="dc 0 ac 1"}
C {lab_pin.sym} 200 -230 3 0 {name=l7 sig_type=std_logic lab=ac}
C {lab_pin.sym} 200 -170 1 0 {name=l8 sig_type=std_logic lab=0}
C {ota.sym} 0 40 0 0 {name=xu}
C {lab_pin.sym} -80 20 0 0 {name=l9 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 60 0 0 {name=l10 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 40 0 1 {name=l11 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 120 1 0 {name=l12 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -40 3 0 {name=l13 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 120 1 0 {name=l14 sig_type=std_logic lab=0}
C {res.sym} 300 20 0 0 {name=Rservo value=1G m=1}
C {lab_pin.sym} 300 -10 3 0 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} 300 50 1 0 {name=l16 sig_type=std_logic lab=inn}
C {capa.sym} 420 20 0 0 {name=Cac value=1 m=1}
C {lab_pin.sym} 420 -10 3 0 {name=l17 sig_type=std_logic lab=inn}
C {lab_pin.sym} 420 50 1 0 {name=l18 sig_type=std_logic lab=ac}
C {capa.sym} 540 20 0 0 {name=Cload value=2p m=1}
C {lab_pin.sym} 540 -10 3 0 {name=l19 sig_type=std_logic lab=out}
C {lab_pin.sym} 540 50 1 0 {name=l20 sig_type=std_logic lab=0}
C {code_shown.sym} -200 240 0 0 {name=control only_toplevel=false value="* The nodesets start Newton at the held state, and it may take up to 1000 iterations. Without them it
* fails and ngspice steps gmin, where the kit's xhigh_po body, whose resistance falls with voltage and
* turns negative past about 9/(bq2 Efac) volts, lets an inner node run away and overflow, an error that
* voids the run. The servo is a resistor because, with an inductor there, ngspice can accept a solution
* that holds volts across the inductor.
.nodeset v(out)=0.9 v(inn)=0.9
.option itl1=1000

.control
set num_threads=1
op
let offset_now = 1000*(v(out) - v(inp))
set offset = $&offset_now

* OPEN-LOOP GAIN, 20 POINTS PER DECADE
ac dec 20 10 10g
let gain = v(out)/v(inn)
let gain_db = db(gain)
meas ac ugbw_hz when gain_db=0 fall=1
let dc_gain_db = gain_db[0]
let ugbw_mhz = ugbw_hz/1e6
let offset_mv = $offset
print dc_gain_db ugbw_mhz offset_mv
.endc
"}
