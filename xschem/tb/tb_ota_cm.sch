v {xschem version=3.4.5 file_version=1.2}
G {}
K {}
V {}
S {}
E {}
T {OTA input common-mode and output sweeps, output held by a level shift in the DC feedback} -200 -360 0 0 0.4 0.4 {}
C {vsource.sym} -200 -200 0 0 {name=Vdd value="\{vdd\}"}
C {lab_pin.sym} -200 -230 3 0 {name=l1 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -200 -170 1 0 {name=l2 sig_type=std_logic lab=0}
C {bsource.sym} -60 -200 0 0 {name=Bbias VAR=I FUNC="2.5u*(temper+273.15)/300.15" m=1}
C {lab_pin.sym} -60 -230 3 0 {name=l3 sig_type=std_logic lab=vdda}
C {lab_pin.sym} -60 -170 1 0 {name=l4 sig_type=std_logic lab=ibias}
C {vsource.sym} 80 -200 0 0 {name=Vcm value="\{common\}"}
C {lab_pin.sym} 80 -230 3 0 {name=l5 sig_type=std_logic lab=inp}
C {lab_pin.sym} 80 -170 1 0 {name=l6 sig_type=std_logic lab=0}
C {vsource.sym} 200 -200 0 0 {name=Vhold value="\{hold\}"}
C {lab_pin.sym} 200 -230 3 0 {name=l7 sig_type=std_logic lab=hold}
C {lab_pin.sym} 200 -170 1 0 {name=l8 sig_type=std_logic lab=0}
C {vsource.sym} 320 -200 0 0 {name=Vmid value="\{vdd/2\}"}
C {lab_pin.sym} 320 -230 3 0 {name=l9 sig_type=std_logic lab=mid}
C {lab_pin.sym} 320 -170 1 0 {name=l10 sig_type=std_logic lab=0}
C {vsource.sym} 440 -200 0 0 {name=Vac value="dc 0 ac 1"}
C {lab_pin.sym} 440 -230 3 0 {name=l11 sig_type=std_logic lab=ac}
C {lab_pin.sym} 440 -170 1 0 {name=l12 sig_type=std_logic lab=0}
C {ota.sym} 0 40 0 0 {name=xu}
C {lab_pin.sym} -80 20 0 0 {name=l13 sig_type=std_logic lab=inp}
C {lab_pin.sym} -80 60 0 0 {name=l14 sig_type=std_logic lab=inn}
C {lab_pin.sym} 100 40 0 1 {name=l15 sig_type=std_logic lab=out}
C {lab_pin.sym} -20 120 1 0 {name=l16 sig_type=std_logic lab=ibias}
C {lab_pin.sym} 0 -40 3 0 {name=l17 sig_type=std_logic lab=vdda}
C {lab_pin.sym} 0 120 1 0 {name=l18 sig_type=std_logic lab=0}
C {bsource.sym} 300 20 0 0 {name=Bshift VAR=V FUNC="v(out)+v(inp)-v(hold)" m=1}
C {lab_pin.sym} 300 -10 3 0 {name=l19 sig_type=std_logic lab=shift}
C {lab_pin.sym} 300 50 1 0 {name=l20 sig_type=std_logic lab=0}
C {res.sym} 420 20 0 0 {name=Rservo value=1G m=1}
C {lab_pin.sym} 420 -10 3 0 {name=l21 sig_type=std_logic lab=shift}
C {lab_pin.sym} 420 50 1 0 {name=l22 sig_type=std_logic lab=inn}
C {capa.sym} 540 20 0 0 {name=Cac value=1 m=1}
C {lab_pin.sym} 540 -10 3 0 {name=l23 sig_type=std_logic lab=inn}
C {lab_pin.sym} 540 50 1 0 {name=l24 sig_type=std_logic lab=ac}
C {capa.sym} 660 20 0 0 {name=Cload value=0.2p m=1}
C {lab_pin.sym} 660 -10 3 0 {name=l25 sig_type=std_logic lab=out}
C {lab_pin.sym} 660 50 1 0 {name=l26 sig_type=std_logic lab=0}
C {res.sym} 780 20 0 0 {name=Rload value="\{load\}" m=1}
C {lab_pin.sym} 780 -10 3 0 {name=l27 sig_type=std_logic lab=out}
C {lab_pin.sym} 780 50 1 0 {name=l28 sig_type=std_logic lab=mid}
C {code_shown.sym} -200 240 0 0 {name=control only_toplevel=false value="* Each point sets the parameters and resets the circuit, so that the nodesets start Newton at the held
* state, and Newton may take up to 1000 iterations. Without them it fails and ngspice steps gmin, where
* the kit's xhigh_po body, whose resistance falls with voltage and turns negative past about
* 9/(bq2 Efac) volts, lets an inner node run away and overflow, an error that voids the run. The servo
* is a resistor because, with an inductor there, ngspice can accept a solution that holds volts across
* the inductor.
.param common=0.9 hold=\{vdd/2\} load=1T
.nodeset v(out)=\{hold\} v(inn)=\{common\}
.option itl1=1000

.control
set num_threads=1

* SUPPLY AND HELD OUTPUT AT 0.9 V
op
let hold_error = 1000*abs(v(out) - v(hold))
let supply_op = v(vdda)
set supply = $&supply_op
set hold_error = $&hold_error
set op_plot = $curplot
setplot const
destroy $op_plot
let supply = $supply
let out_hold_mv = $hold_error

* INPUT COMMON-MODE POINTS
* From 0.9 V down to 100 mV below VSS, then from 0.9 V up to 100 mV above VDDA on a grid counted
* from VDDA, so that both rails are points at every supply.
let down_count = 21
let top_index = floor((supply - 0.9)/0.05 - 1e-6)
let up_count = top_index + 3
let point_count = down_count + up_count
let cm_points = vector(point_count)
let k = 0
while k < point_count
  if k < down_count
    let cm_points[k] = 0.9 - 0.05*k
  else
    let cm_points[k] = supply - 0.05*(top_index - (k - down_count))
  end
  let k = k + 1
end

* INPUT COMMON-MODE SWEEP
* DC gain at 1 kHz, and |A| at 1 MHz, which is gm/(2 pi Cc) above the dominant pole
let gain_low = vector(point_count)
let gain_high = vector(point_count)
let k = 0
while k < point_count
  let point = cm_points[k]
  alterparam common = $&point
  reset
  ac dec 1 1k 1meg
  let gain = v(out)/v(inn)
  let low = db(gain[0])
  let high = abs(gain[3])
  set low = $&low
  set high = $&high
  set sweep_plot = $curplot
  setplot const
  destroy $sweep_plot
  let gain_low[k] = $low
  let gain_high[k] = $high
  echo cm $&point $low $high
  let k = k + 1
end

* COMMON-MODE RANGE
* Counted from 0.9 V outwards, up to the first point whose DC gain is under 60 dB, the specification's
* stretch figure for the OTA gain. cm_below_rail_mv is
* how far the range reaches below VSS, negative when it ends above VSS, and cm_above_rail_mv is the
* same at VDDA. When 0.9 V itself fails, both ranges end there.
let cm_low = 0.9
let cm_high = 0.9
let open = 1
let k = 0
while k < down_count
  if open
    if gain_low[k] >= 60
      let cm_low = cm_points[k]
    else
      let open = 0
    end
  end
  let k = k + 1
end
let open = gain_low[0] >= 60
let k = down_count
while k < point_count
  if open
    if gain_low[k] >= 60
      let cm_high = cm_points[k]
    else
      let open = 0
    end
  end
  let k = k + 1
end
let cm_below_rail_mv = -1000*cm_low
let cm_above_rail_mv = 1000*(cm_high - supply)

* GAIN AND GM SPREAD FROM VSS TO VDDA
let cm_gain_min_db = gain_low[0]
let cm_gain_mid_db = gain_low[0]
let gm_largest = gain_high[0]
let gm_smallest = gain_high[0]
let k = 0
while k < point_count
  if cm_points[k] > -1e-6
    if cm_points[k] < supply + 1e-6
      let cm_gain_min_db = min(cm_gain_min_db, gain_low[k])
      let gm_largest = max(gm_largest, gain_high[k])
      let gm_smallest = min(gm_smallest, gain_high[k])
    end
  end
  let k = k + 1
end
let gm_ratio = gm_largest/gm_smallest

* OUTPUT SWEEP
* The level shift now holds the output at v(hold), with 100 kOhm to VDDA/2 as load. Two DC sweeps of
* v(hold) run from mid-supply to each rail in 25 mV steps, so each point starts from its neighbour. At
* DC the input difference is v(hold) - v(out), and the gain at a point is the central difference of
* v(out) over it, which needs tolerances far below the microvolts it resolves. out_low_mv is the last
* point above VSS, counted from mid-supply, with 40 dB or more, and out_high_mv is VDDA minus the last
* one below VDDA. When the points next to mid-supply fail, both read VDDA/2. An output that does not
* move over a point reads -240 dB there (1e-12 is added before the logarithm), and the sweep stops.
alterparam load = 100k
alterparam common = 0.9
let half = supply/2
alterparam hold = $&half
reset
option reltol=1e-7 vntol=1e-12 abstol=1e-16
let out_low = supply/2
let out_high = supply/2
let side = 0
while side < 2
  if side eq 0
    dc vhold $&half 0 -0.025
  else
    dc vhold $&half $&supply 0.025
  end
  let held = v(hold)
  let output = v(out)
  let difference = held - output
  let count = length(held)
  let k = 1
  while k < count - 1
    let point = held[k]
    let slope = abs((output[k + 1] - output[k - 1])/(difference[k + 1] - difference[k - 1]))
    let low = db(slope + 1e-12)
    set low = $&low
    echo out $&point $low
    if $low >= 40
      if side eq 0
        let const.out_low = point
      else
        let const.out_high = point
      end
    else
      break
    end
    let k = k + 1
  end
  set sweep_plot = $curplot
  setplot const
  destroy $sweep_plot
  let side = side + 1
end
let out_low_mv = 1000*out_low
let out_high_mv = 1000*(supply - out_high)

print cm_below_rail_mv cm_above_rail_mv gm_ratio cm_gain_min_db cm_gain_mid_db out_hold_mv
print out_low_mv out_high_mv
.endc
"}
