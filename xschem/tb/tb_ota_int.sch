v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA in the modulator's integrator: loop gain, supply rejection and DAC steps} -200 -360 0 0 0.4 0.4 {}
C {vsource.sym} -200 -200 0 0 {name=Vdd value="dc \{vdd\} ac 0"}
C {lab_pin.sym} -200 -230 3 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -170 1 0 {name=l2 sig_type=std_logic lab=0}
C {bsource.sym} -60 -200 0 0 {name=Bbias VAR=I FUNC="2.5u*(temper+273.15)/300.15" m=1}
C {lab_pin.sym} -60 -230 3 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -60 -170 1 0 {name=l4 sig_type=std_logic lab=ibias}
C {ammeter.sym} 80 -200 0 0 {name=Vmeas savecurrent=false}
C {lab_pin.sym} 80 -230 3 0 {name=l5 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 80 -170 1 0 {name=l6 sig_type=std_logic lab=vdda_ota}
C {vsource.sym} 200 -200 0 0 {name=Vcm value="dc \{level\} ac 0"}
C {lab_pin.sym} 200 -230 3 0 {name=l7 sig_type=std_logic lab=inp}
C {lab_pin.sym} 200 -170 1 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 320 -200 0 0 {name=Vin value="\{level\}"}
C {lab_pin.sym} 320 -230 3 0 {name=l9 sig_type=std_logic lab=vin}
C {lab_pin.sym} 320 -170 1 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 440 -200 0 0 {name=Vd value="dc \{level\} pwl(0 0.9 5n 0.9 5.1n 1.4 17.5n 1.4 17.6n 0.4 42.5n 0.4 42.6n 1.4 67.5n 1.4 67.6n 0.4 92.5n 0.4 92.6n 1.4 117.5n 1.4 117.6n 0.4 142.5n 0.4 142.6n 1.4)"}
C {lab_pin.sym} 440 -230 3 0 {name=l11 sig_type=std_logic lab=d}
C {lab_pin.sym} 440 -170 1 0 {name=l12 sig_type=std_logic lab=0}
C {ota.sym} 0 60 0 0 {name=xu}
C {lab_pin.sym} -80 40 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 80 0 0 {name=l14 sig_type=std_logic lab=x}
C {lab_pin.sym} 100 60 0 1 {name=l15 sig_type=std_logic lab=oa}
C {lab_pin.sym} -20 140 1 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -20 3 0 {name=l17 sig_type=std_logic lab=vdda_ota}
C {lab_pin.sym} 0 140 1 0 {name=l18 sig_type=std_logic lab=0}
C {vsource.sym} 200 60 0 0 {name=Vz value="dc 0 ac 1"}
C {lab_pin.sym} 200 30 3 0 {name=l19 sig_type=std_logic lab=oa}
C {lab_pin.sym} 200 90 1 0 {name=l20 sig_type=std_logic lab=int}
C {isource.sym} 320 60 0 0 {name=Iz value="dc 0 ac 0"}
C {lab_pin.sym} 320 30 3 0 {name=l21 sig_type=std_logic lab=0}
C {lab_pin.sym} 320 90 1 0 {name=l22 sig_type=std_logic lab=int}
C {capa.sym} 440 60 0 0 {name=Ccmp value=20f m=1}
C {lab_pin.sym} 440 30 3 0 {name=l23 sig_type=std_logic lab=int}
C {lab_pin.sym} 440 90 1 0 {name=l24 sig_type=std_logic lab=0}
C {vcvs.sym} 800 260 0 0 {name=Eservo value=1}
C {lab_pin.sym} 800 230 3 0 {name=l25 sig_type=std_logic lab=sense}
C {lab_pin.sym} 800 290 1 0 {name=l26 sig_type=std_logic lab=0}
C {lab_pin.sym} 760 240 0 0 {name=l27 sig_type=std_logic lab=int}
C {lab_pin.sym} 760 280 0 0 {name=l28 sig_type=std_logic lab=x}
C {res.sym} 920 260 0 0 {name=Rservo value=1 m=1}
C {lab_pin.sym} 920 230 3 0 {name=l29 sig_type=std_logic lab=sense}
C {lab_pin.sym} 920 290 1 0 {name=l30 sig_type=std_logic lab=slow}
C {capa.sym} 1040 260 0 0 {name=Cservo value=1Meg m=1}
C {lab_pin.sym} 1040 230 3 0 {name=l31 sig_type=std_logic lab=slow}
C {lab_pin.sym} 1040 290 1 0 {name=l32 sig_type=std_logic lab=0}
C {vccs.sym} 560 60 0 0 {name=Gservo value=1}
C {lab_pin.sym} 560 30 3 0 {name=l33 sig_type=std_logic lab=int}
C {lab_pin.sym} 560 90 1 0 {name=l34 sig_type=std_logic lab=x}
C {lab_pin.sym} 520 40 0 0 {name=l35 sig_type=std_logic lab=slow}
C {lab_pin.sym} 520 80 0 0 {name=l36 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 680 60 0 0 {name=C1 model=cap_mim_m3_1 W=7.75 L=7.75 MF=4 spiceprefix=X}
C {lab_pin.sym} 680 30 3 0 {name=l37 sig_type=std_logic lab=int}
C {lab_pin.sym} 680 90 1 0 {name=l38 sig_type=std_logic lab=x}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 260 260 0 0 {name=Rin L=67.48 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 260 230 3 0 {name=l39 sig_type=std_logic lab=vin}
C {lab_pin.sym} 260 290 1 0 {name=l40 sig_type=std_logic lab=x}
C {lab_pin.sym} 240 260 0 0 {name=l41 sig_type=std_logic lab=0}
C {sky130_fd_pr/res_xhigh_po_1p41.sym} 400 260 0 0 {name=Rfb L=67.48 model=res_xhigh_po_1p41 spiceprefix=X mult=1}
C {lab_pin.sym} 400 230 3 0 {name=l42 sig_type=std_logic lab=d}
C {lab_pin.sym} 400 290 1 0 {name=l43 sig_type=std_logic lab=x}
C {lab_pin.sym} 380 260 0 0 {name=l44 sig_type=std_logic lab=0}
C {sky130_fd_pr/cap_mim_m3_1.sym} 540 260 0 0 {name=Cff model=cap_mim_m3_1 W=2.2 L=2.2 MF=2 spiceprefix=X}
C {lab_pin.sym} 540 230 3 0 {name=l45 sig_type=std_logic lab=d}
C {lab_pin.sym} 540 290 1 0 {name=l46 sig_type=std_logic lab=x}
C {code_shown.sym} -200 420 0 0 {name=control only_toplevel=false value="* Each common mode sets the parameter and resets the circuit, so that the nodesets start Newton at the
* held state, and Newton may take up to 1000 iterations. Without them it fails and ngspice steps gmin,
* where the kit's xhigh_po body, whose resistance falls with voltage and turns negative past about
* 9/(bq2 Efac) volts, lets an inner node run away and overflow, an error that voids the run. The servo
* is a 1 S conductance from INT to X behind a 1e-7 Hz low pass, which acts as a 1 MH inductor. With an
* inductor itself, ngspice can accept a solution that holds volts across the inductor.
.param level=0.9
.nodeset v(x)=\{level\} v(int)=\{level\} v(oa)=\{level\}
.option itl1=1000

.control
set num_threads=1

* QUIESCENT POINT
* Vmeas carries the OTA's own supply current. The bias current is drawn on the supply side of it.
op
let iq_now = 1e6*i(vmeas)
let supply_now = v(vdda)
set iq = $&iq_now
set supply = $&supply_now
setplot const
let iq_ua = $iq
let supply = $supply

* LOOP GAIN BY DOUBLE INJECTION
* At each common mode, the servo holds v(x) at VCM within the OTA's offset. offset_worst_mv is the
* largest departure, and an operating point with the output at a rail shows there.
* Vz in series and Iz into INT, one at a time, combined after Middlebrook and Tian:
* Tv = -v(oa)/v(int), Ti = -i(vz)/(i(vz) + iz), T = (Tv Ti - 1)/(Tv + Ti + 2), with i(vz) from oa to int.
* T is positive at low frequency for negative feedback, so the margin is 180 degrees plus its phase.
let levels = vector(3)
let levels[0] = 0.9
let levels[1] = supply - 0.25
let levels[2] = 0.25
let margins = vector(3)
let offset_worst_mv = 0
let k = 0
while k < 3
  let level_now = levels[k]
  alterparam level = $&level_now
  reset
  op
  let offset_now = 1000*abs(v(x) - level_now)
  set offset = $&offset_now
  set op_plot = $curplot
  setplot const
  destroy $op_plot
  let offset_worst_mv = max(offset_worst_mv, $offset)
  alter vz acmag = 1
  alter iz acmag = 0
  ac dec 40 10k 10g
  let tv = -v(oa)/v(int)
  let feedback = v(x)/v(int)
  set voltage_plot = $curplot
  alter vz acmag = 0
  alter iz acmag = 1
  ac dec 40 10k 10g
  set current_plot = $curplot
  let ti = -i(vz)/(i(vz) + 1)
  let tv = \{$voltage_plot\}.tv
  let feedback = \{$voltage_plot\}.feedback
  let loop = (tv*ti - 1)/(tv + ti + 2)
  let loop_db = db(loop)
  let loop_deg = 180/pi*cph(loop)
  let amp_db = db(loop/feedback)
  let feedback_mag = abs(feedback)
  meas ac fc when loop_db=0 fall=last
  meas ac phase_fc find loop_deg at=fc
  meas ac beta_fc find feedback_mag at=fc
  let margin = 180 + phase_fc
  set margin = $&margin
  if k eq 0
    meas ac f180 when loop_deg=-180 fall=1
    meas ac gain_f180 find loop_db at=f180
    meas ac gbw when amp_db=0 fall=1
    set fc = $&fc
    set beta_fc = $&beta_fc
    set gain_f180 = $&gain_f180
    set gbw = $&gbw
  end
  setplot const
  destroy $voltage_plot
  destroy $current_plot
  let margins[k] = $margin
  if k eq 0
    let fc_loop_mhz = $fc/1e6
    let beta = $beta_fc
    let gm_margin_db = -$gain_f180
    let gbw_mhz = $gbw/1e6
    let lag_ns = 1e9/(2*pi*$fc)
  end
  let k = k + 1
end
let pm_deg = margins[0]
let pm_top_deg = margins[1]
let pm_bottom_deg = margins[2]
alterparam level = 0.9
reset
alter vz acmag = 0

* SUPPLY REJECTION AT 1 MHz
* The same integrator, once with AC on INP and once with AC on VDDA, both read at INT
alter vcm acmag = 1
ac lin 1 1meg 1meg
let input_gain = abs(v(int))
set input_gain = $&input_gain
set psrr_plot = $curplot
setplot const
destroy $psrr_plot
alter vcm acmag = 0
alter vdd acmag = 1
ac lin 1 1meg 1meg
let supply_gain = abs(v(int))
set supply_gain = $&supply_gain
set psrr_plot = $curplot
setplot const
destroy $psrr_plot
alter vdd acmag = 0
let psrr_db = 20*log10($input_gain/$supply_gain)

* DAC STEPS
* Vd starts at VCM, so that the servo carries no current, and then toggles between VREFN and VREFP
* every 25 ns. Three periods follow the 17.5 ns start, at 1000 steps a period, and the two edges of the
* third are measured. The INT step is the gap between the two ramps, each extrapolated to the middle of
* the 0.1 ns edge, where the resistor current changes over.
* settle_ns runs from an edge to the last time that v(x) is more than 2 mV from its value at the end of
* the half period. The OTA needs an input to ramp INT, of opposite sign on the two ramps, so v(x) never
* comes back to its value before the edge. track_mv is half that change of v(x).
tran 50p 167.5n 0 50p
let vx = v(x)
let edges = vector(2)
let edges[0] = 117.5n
let edges[1] = 142.5n
let steps = vector(2)
let kicks = vector(2)
let settles = vector(2)
let ends = vector(2)
let j = 0
while j < 2
  let edge = edges[j]
  let middle = edge + 0.05n
  let before_early = edge - 10n
  let before_late = edge - 0.2n
  let after_early = edge + 15n
  let after_late = edge + 24.8n
  meas tran int_before_early find v(int) at=$&before_early
  meas tran int_before_late find v(int) at=$&before_late
  meas tran int_after_early find v(int) at=$&after_early
  meas tran int_after_late find v(int) at=$&after_late
  meas tran x_end find v(x) at=$&after_late
  let slope_before = (int_before_late - int_before_early)/(before_late - before_early)
  let slope_after = (int_after_late - int_after_early)/(after_late - after_early)
  let steps[j] = (int_after_early - slope_after*(after_early - middle)) - (int_before_late + slope_before*(middle - before_late))
  let window = (time ge edge)*(time le after_late)
  let kicks[j] = vecmax(abs(vx - 0.9)*window)
  let outside = (abs(vx - x_end) gt 2m)*window
  let settles[j] = max(vecmax(outside*time) - edge, 0)
  let ends[j] = x_end
  let step_edge = 1000*steps[j]
  let kick_edge = 1000*kicks[j]
  let settle_edge = 1e9*settles[j]
  echo edge $&edge step $&step_edge mV kick $&kick_edge mV settle $&settle_edge ns
  let j = j + 1
end
let step_now = 1000*(abs(steps[0]) + abs(steps[1]))/2
let kick_now = 1000*max(kicks[0], kicks[1])
let settle_now = 1e9*max(settles[0], settles[1])
let track_now = 1000*abs(ends[0] - ends[1])/2
set step = $&step_now
set kick = $&kick_now
set settle = $&settle_now
set track = $&track_now
setplot const
let step_mv = $step
let kick_mv = $kick
let settle_ns = $settle
let track_mv = $track

print iq_ua pm_deg pm_top_deg pm_bottom_deg gm_margin_db fc_loop_mhz gbw_mhz lag_ns beta psrr_db offset_worst_mv
print step_mv kick_mv settle_ns track_mv
.endc
"}
