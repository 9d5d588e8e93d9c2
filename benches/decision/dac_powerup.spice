* DAC power-up in both supply orders, outside CI
* VREFP, VREFN and VCM are the DAC's references and X its virtual ground, and Q comes from a kit
* inverter on VDDA, as the latch's output does. In the first order the references come up in 10 ns
* and VDDA ramps from 0 over 1 us; in the second VDDA comes up first and the references ramp over
* 1 us. Each order runs with Q held high and with Q held low.
.param refs_start=0 refs_rise=10n vdda_start=100n vdda_rise=1u q_input=0

Vdd vdda 0 pwl(0 0 {vdda_start} 0 {vdda_start + vdda_rise} {vdd})
Vrp vrefp 0 pwl(0 0 {refs_start} 0 {refs_start + refs_rise} 1.4)
Vrn vrefn 0 pwl(0 0 {refs_start} 0 {refs_start + refs_rise} 0.4)
Vx x 0 pwl(0 0 {refs_start} 0 {refs_start + refs_rise} 0.9)
Vin in 0 {q_input}
XMdrivep q in vdda vdda sky130_fd_pr__pfet_01v8 L=0.15 W=2 nf=1
XMdriven q in 0 0 sky130_fd_pr__nfet_01v8 L=0.15 W=1 nf=1
xdac q d vrefp vrefn vdda 0 dac
XRfb x d 0 sky130_fd_pr__res_xhigh_po_1p41 L=67.48 mult=1
XCff d x sky130_fd_pr__cap_mim_m3_1 W=2.2 L=2.2 MF=2 m=2
Cwire d 0 10f

.control
set num_threads=1

* FOUR RUNS
* feed_peak is the largest current into VDDA's source from the circuit while a reference can drive
* it: from the start to 800 ns in the first order, where VDDA is still below VREFP at every corner,
* and over the references' ramp in the second. feed_charge is the charge the references push into
* VDDA before it starts in the first order. The junctions are read as voltages, because the
* schematic cells carry no drain areas and so no junction diodes: the drain of the VREFP switch
* against its n-well on VREFP, that n-well against the substrate, every p+ drain of the drivers
* against their n-well on VDDA, and every n+ node against the substrate. A positive figure is a
* forward bias, and each worst starts far below any figure, because a reverse bias reads negative.
let feed_peak = vector(2)*0 - 1
let feed_charge = -1
let forward_switch = vector(2)*0 - 10
let forward_well = vector(2)*0 - 10
let forward_drivers = vector(2)*0 - 10
let forward_substrate = vector(2)*0 - 10
let k = 0
while k < 4
  let order = floor(k/2)
  if order eq 0
    alterparam refs_start = 0
    alterparam vdda_start = 100n
    alterparam refs_rise = 10n
    alterparam vdda_rise = 1u
  else
    alterparam refs_start = 100n
    alterparam vdda_start = 0
    alterparam refs_rise = 1u
    alterparam vdda_rise = 10n
  end
  if k - 2*order eq 0
    alterparam q_input = 0
  else
    alterparam q_input = 2
  end
  reset
  tran 1n 1.3u 0 1n
  if order eq 0
    meas tran peak max i(vdd) from=0 to=800n
    meas tran charge integ i(vdd) from=0 to=100n
    let feed_charge = max(feed_charge, charge)
  else
    meas tran peak max i(vdd) from=100n to=1.1u
  end
  let switch = vecmax(v(d) - v(vrefp))
  let well = vecmax(-v(vrefp))
  let drivers = vecmax(max(max(v(xdac.gp), v(xdac.nm)), max(max(v(xdac.gn), v(xdac.gnb)), v(xdac.gpb))) - v(vdda))
  let substrate = vecmax(-min(min(min(v(d), v(vrefn)), min(v(xdac.gn), v(xdac.gp))), min(min(v(xdac.gnb), v(xdac.gpb)), v(xdac.pm))))
  set peak = $&peak
  set switch = $&switch
  set well = $&well
  set drivers = $&drivers
  set substrate = $&substrate
  set order = $&order
  set charge = $&feed_charge
  set run_plot = $curplot
  setplot const
  destroy $run_plot
  echo run $&k peak $peak switch $switch well $well drivers $drivers substrate $substrate
  let feed_charge = $charge
  let feed_peak[$order] = max(feed_peak[$order], $peak)
  let forward_switch[$order] = max(forward_switch[$order], $switch)
  let forward_well[$order] = max(forward_well[$order], $well)
  let forward_drivers[$order] = max(forward_drivers[$order], $drivers)
  let forward_substrate[$order] = max(forward_substrate[$order], $substrate)
  let k = k + 1
end
let refs_first_feed_peak_na = 1e9*feed_peak[0]
let refs_first_feed_charge_fc = 1e15*feed_charge
let vdda_first_feed_peak_na = 1e9*feed_peak[1]
let refs_first_switch_mv = 1000*forward_switch[0]
let vdda_first_switch_mv = 1000*forward_switch[1]
let refs_first_well_mv = 1000*forward_well[0]
let vdda_first_well_mv = 1000*forward_well[1]
let refs_first_drivers_mv = 1000*forward_drivers[0]
let vdda_first_drivers_mv = 1000*forward_drivers[1]
let refs_first_substrate_mv = 1000*forward_substrate[0]
let vdda_first_substrate_mv = 1000*forward_substrate[1]
print refs_first_feed_peak_na refs_first_feed_charge_fc vdda_first_feed_peak_na
print refs_first_switch_mv vdda_first_switch_mv refs_first_well_mv vdda_first_well_mv
print refs_first_drivers_mv vdda_first_drivers_mv refs_first_substrate_mv vdda_first_substrate_mv
.endc
.end
