Design review
=============

The plan of the modulator went through two reviews before any of its circuit blocks was designed, each by reviewers who had only the specification and the plan. They worked concrete cases through it and reported the faults they could show. The first review's findings were folded into the plan. The second review's cases came in after the primitive library was started, and the two that concern single devices were simulated with the kit's models (``sh benches/review/run.sh``, ngspice 45).

A row whose test belongs to a block that is not built yet names that block and says "not run yet". The first review's rows 3 and 7 and the second review's row 1 now name the Schmitt trigger's and the DAC's runs.

First review
------------

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - A floating class-AB control with diode stacks needs two PMOS Vgs plus a sink, about 2.0 V, so it cannot bias at ss_cold with 1.62 V. Its gate-to-gate voltage would range from -0.07 V to +0.84 V over the corners.
     - high
     - Quasi-floating-gate output stage. As built, the folded cascode drives the PMOS gate, and the NMOS gate is coupled through a MiM capacitor and held at its DC level by a diode-connected NMOS replica through a large xhigh_po resistor, because a PMOS replica gave 13 to 98 µA over the corners.
     - ota_int and ota_iq at the five corners in sign-off, and ota_int at the five crossings (make crossings): it biases everywhere, output stage 26.8 to 52.6 µA, quiescent current 69.5 to 134 µA. The OTA note gives the figures.
   * - 2
     - The first fc table left out the ±15 % res corner of xhigh_po and counted on a temperature coefficient that ngspice drops. At ss, -40 °C with low passives, fc landed 25 to 34 % from eq. (10) and failed the fc_theory row.
     - high
     - Table rebuilt both for sign-off and for the kit's declared coefficient, with Vth = 0.22, RC = 55 ns and the loop delay itemised and held to 2.5 ns at ss. The crossing now reads 21 %.
     - Carrier bench printing r_kohm and c_pf per corner, the crossing run and the temperature-scaled run outside CI. Not run yet (modulator).
   * - 3
     - The hysteresis of a cross-coupled comparator follows Id/gm of its input pair, which spreads from 0.7 to 1.75 times tt under a constant-gm bias. At ff_hot Vh reaches 128 to 175 mV, and the halved MiM array then passes the fc row.
     - high
     - The Schmitt trigger's reference switches between two taps of a string across VREFP and VREFN, so Vth is a resistor ratio at every corner. Second-review case 1 below changes how a tap reaches the comparator.
     - The schmitt bench in sign-off: Vth 0.218 to 0.223 at every corner on the extracted cell. The carrier bench and the halved MiM fault are not run yet (modulator).
   * - 4
     - A constant-gm bias grows as 1/(µR²), 2 to 3.5 times tt at ff_hot. With the xhigh_po coefficient that ngspice drops, the total current would reach 320 to 410 µA on silicon while sign-off showed 240 µA.
     - high
     - Beta multiplier in weak inversion with a res_high_po resistor, whose current goes as T/R with a coefficient that ngspice applies. The tt total is budgeted at 108 µA.
     - supply_ua of the carrier bench at every corner, and the temperature-scaled run. Not run yet (modulator).
   * - 5
     - The planned bench lengths added up to 387 µs of simulated time, about 58 minutes on two cores at 150 extracted instances before DRC, LVS, extraction and faults.
     - high
     - Bench lengths cut and set by count. The class-AB fault is held to the current row, and the A0 instance is kept out of the transients.
     - CI wall time recorded at each landing. The window test is taken up by second-review case 3.
   * - 6
     - At VCM = 0.9 V the PMOS input pair conducts only at ff_hot. There the input gm steps up by about 1.8 times, and a Miller loop set for 55° elsewhere falls to about 39°.
     - medium
     - A tail-current switch hands the PMOS tail to the NMOS pair, and the phase margin must be 55° or more at every corner with the real integrator load.
     - ota_int in sign-off: 57.2 to 67.6° at 0.9 V and 72.5 to 85.6° with the NMOS pair off at every corner, but 51.4° with the PMOS pair off at ff_cold, and 50.5 to 54.0° at the crossings with low passives. Open: liclayout:miss:ota_pm_top_ff_cold and liclayout:miss:ota_crossings.
   * - 7
     - With VREFP at 1.4 V, the DAC's PMOS switch forward-biases into an n-well on VDDA while VDDA is down or rising. That back-powers VDDA, risks latch-up, and OUT toggles at random with VDDD up.
     - medium
     - The VREFP switch gets its own n-well tied to VREFP.
     - The DAC's power-up in both supply orders on the extracted DAC (make decision, outside CI): D stays within 23 mV of VREFP, and the n-well of the VREFP switch never leaves the substrate's side. With the references stepping up first, the drivers' p+ drains sit up to 0.45 V above an unpowered VDDA for a few nanoseconds, at most 20 fC (the note DAC and output buffer). The modulator's power-up is not run yet.
   * - 8
     - The 65 µm² input pair that the offset row needs loads X with about 0.17 pF, more than the 0.15 pF that Cx was given.
     - low
     - Cx is budgeted at 0.25 pF, with β = 0.69 and 0.17 pF at INT. The review of the revision raised the budget to 0.3 pF.
     - ota_int: β = 0.736 to 0.767, so Cx = 0.141 pF at tt by C(1/β - 1) - Cff, with the drawn pairs (the hand analysis gives 0.167 pF). The offset Monte Carlo is not run yet (liclayout:bench:offset_mc).
   * - 9
     - A fault entry that lands while its target row is still pending cannot turn a passing item into a failing one, so sign-off fails.
     - low
     - Each fault entry lands in the change that first makes its target pass. Its liclayout:fault row stays pending until then.
     - The faults check of sign-off, as each fault lands. No fault has landed yet.
   * - 10
     - The floor of eq. (23) was quoted as about -130 dBc. At the plan's point it is -121 dBc, so a hand check written to the old figure would fail a correct result by a factor of 3.
     - low
     - The hand reference is stated with its inputs: K3(0.7) = -0.1907, Re{F(ωc)} = 1.08e-5, \|F(3µ)\| = 5.31, giving -121 dBc.
     - A unit test of eq. (23) at that point, and hd3_eq23_dbc printed by the tone bench. Not run yet (behavioural model).

Second review
-------------

All four cases hold for the plan. Each case whose block is not built yet is carried in the pending row of that block with the rule it sets.

.. list-table::
   :header-rows: 1
   :widths: 5 35 8 30 22

   * - #
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - 1
     - At ss, -40 °C and 1.62 V, a tap switch must pass the upper threshold of 1.01 V. An NMOS switch (w = 1 µm, l = 0.15 µm) sees Vgs = 0.61 V against a threshold of 0.985 V and shows 666 MΩ. A PMOS with its well on VDDA shows 139 kΩ with a threshold of 1.04 V, and a transmission gate is no better than the PMOS. Into a 20 fF reference input the gate takes 21.6 ns to settle within 1 mV, against 1.95 ns at tt. That is a large part of a carrier half-period, about 36 ns at 14 MHz.
     - high
     - Each tap drives its own reference transistor in the comparator, and the DAC state selects one of them with a switch in its drain or tail path. No switch then passes a mid-supply voltage.
     - ``benches/review/tap_switch.sp`` at ss_cold, tt and ss_hot. As drawn, the Schmitt trigger has two comparators and no switch at all, each tap wired to its own comparator's gate (``tests/test_decision_blocks.py``). The schmitt bench at ss_cold finds the lower threshold 0.3 mV from its tap.
   * - 2
     - The OTA's input pairs leave a common-mode range with neither pair working. For 10 µA a side in w = 8 µm, l = 0.5 µm devices with 0.1 V for the tail, the NMOS pair needs at least 0.840 V and the PMOS pair works only below 0.302 V at ss_cold, so nothing works from 0.30 V to 0.84 V. The gap is 0.17 V wide at tt and 0.11 V at ff_cold, and only ff_hot overlaps. The modulator holds its inputs at 0.9 V, so no planned bench sees the gap, yet requirement 3 asks for a rail-to-rail OTA.
     - medium
     - An OTA bench that sweeps the input common mode and the output from rail to rail at every corner. The gap is closed at the OTA with nfet_01v8_lvt and pfet_01v8_lvt pairs, added as primitive variants.
     - ``benches/review/pair_headroom.sp`` at ss_cold, tt, ff_cold and ff_hot. ota_cm in sign-off: the range holds 60 dB from 100 mV below VSS to 100 mV above VDDA at tt, ss_cold and ss_hot, and from VSS at ff_cold; at ff_hot the DC gain stays under 60 dB everywhere (liclayout:miss:ota_cm_range_ff_hot). gm ratio 1.38 to 1.85.
   * - 3
     - With two input periods in the CI tone bench, the harmonics lie two bins apart. The four-term Blackman-Harris window passes a2/(2·a0) = 0.197 (-14.1 dB) at two bins, so HD2 and HD4 leak into the HD3 bin. An HD2 of -45 dBc leaks -59 dBc into HD3, and in antiphase a true HD3 of -53 dBc, which misses its row, reads -59 dBc and passes.
     - high
     - The tone bench uses a Hann window, which is zero from two bins away and still rejects the carrier far below the band. The spectrum code gets a test with a known HD2 and no HD3.
     - The spectrum tests of the behavioural model. Not run yet (behavioural model, tone bench).
   * - 4
     - Sign-off does not compare resistor bodies, and a check of the extracted value against the generator's value passes when the layout script asks the generator for the wrong value. With Rin drawn at 90 kΩ against 100 kΩ in the schematic, every row still passes, but full scale shrinks to ±0.45 V and an allowed input of 0.47 V stops the modulator.
     - medium
     - Each extracted resistor instance of the modulator is compared with its value in the xschem netlist, and a missing or unmatched instance fails.
     - The resistor check of the modulator. Not run yet (modulator).

Later reviews of the OTA
------------------------

The rows below are the cases of the later reviews in the design-review record that concern the OTA: the review of the revision (case 2), the review of the feedforward change (case 1) and the OTA probe. The last four rows are the cases of a review of the OTA as built, by a fresh reviewer with no part in its design, who worked cases through the drawn OTA and its benches.

.. list-table::
   :header-rows: 1
   :widths: 12 33 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Revision, 2
     - With a single tail-current switch the rail-to-rail gm is not near constant: below the NMOS floor only the PMOS pair works, and the middle-to-bottom gm ratio is 2.4 to 2.85. The two pairs also load X with 0.26 pF.
     - medium
     - A second current switch hands the NMOS tail to the PMOS pair near the bottom rail, and the PMOS pair is widened; Cx budgeted at 0.3 pF. The drawn OTA has both switches (XSW1 with XSN, XSW2 with XSP).
     - ota_cm gm_ratio 1.38 to 1.85 at the five corners in sign-off, 2.09 at the crossing ff at 1.62 V and 125 °C (liclayout:miss:ota_crossings). ota_int with each pair off.
   * - Feedforward change, 1
     - Rz in series with C puts a pole into the feedback factor just above the crossover, and an OTA with 55° falls to 25 to 33°.
     - high
     - Cff = 22 fF from D to X in place of Rz.
     - ota_int with Cff in place: phase margin 57.2 to 67.6° at 0.9 V at every corner. The loop table of the sizing code now picks Cff = 44 fF from the simulated delays (see the decision path below), and the integrator bench with that Cff is not run yet (core).
   * - OTA probe
     - With constant bias currents the weak-inversion pair loses the ff_hot GBW (274 against 300 MHz), and the probe's gain margin was 6 to 9 dB.
     - medium
     - Bias currents rising as T/300 K in every bench; the bias generator comes with the core.
     - ota_int: GBW 135 to 198 MHz, missing the 220, 180 and 300 MHz targets (liclayout:miss:ota_gbw). Gain margin 5.1 to 8.9 dB, 5.1 dB at ss_hot under the probe's 6 dB (liclayout:miss:ota_gain_margin_ss_hot).
   * - As built, 1
     - At ff_hot the output pfet's Vsg leaves the folding source and cascode out of saturation: with eight output fingers the DC gain was 51 dB.
     - high
     - The sizing code takes the widest output pfet that keeps 40 mV of headroom at ff_hot (two fingers). The DC gain rose to 58.6 dB, still under the 60 dB stretch row.
     - ota_ac dc_gain_db at ff_hot; liclayout:stretch:ota_dc_gain and liclayout:miss:ota_cm_range_ff_hot stay open.
   * - As built, 2
     - The simulated OTA lag is 1.24 to 1.67 ns against 1.2, 1.45 and 0.9 ns in the delay table, so τz = R·Cff set from the table leaves more residual delay than planned.
     - high
     - Not fixed in the OTA: τz must be set from the simulated lags when the loop table and the Schmitt trigger are built.
     - The loop table takes ota_int lag_ns at every corner and picks Cff from it (``tests/test_sizing_loop.py``). liclayout:review:ota_lag_budget stays open until the core draws that Cff.
   * - As built, 3
     - The unity-gain bandwidth into 2 pF is 71 to 90 MHz against the 100 MHz stretch row.
     - low
     - None: the Miller capacitor is set for the integrator load, and the modulator does not use the 2 pF figure.
     - ota_ac ugbw_mhz; liclayout:stretch:ota_ugbw stays open.
   * - As built, 4
     - A DAC edge of 0.1 ns kicks X by about 130 mV in the reviewer's deck, where the plan counted on about 25 mV, and X takes 5 to 9 ns to settle within 2 mV.
     - medium
     - Not fixed in the OTA: the core's DAC must be benched with its drawn edge, and the kick must stay inside the input pairs' linear range.
     - liclayout:review:dac_edge_kick. ota_int kick_mv 63 to 95 mV and settle_ns 5.2 to 8.9 ns in sign-off, 62 to 99 mV at the crossings.

Reviews of the decision path
----------------------------

The first rows are the cases of the design-review record that concern the Schmitt trigger and the DAC: the second review (case 5), the review of the revision (case 1) and the comparator probe. The four As-built rows are the cases of a review of the Schmitt trigger, DAC and output buffer as built, by a fresh reviewer with no part in their design. The reviewer ran the four extracted blocks in a closed loop with kit passives and an ideal bias (2.5 µA·T/300 K, and that current times the planned beta multiplier's T/R factor), at the five corners and the three crossings, and calculated what it did not run.

.. list-table::
   :header-rows: 1
   :widths: 12 33 8 27 20

   * - Case
     - Failing case
     - Severity
     - Fix, or reason for none
     - Test or run
   * - Second, 5
     - The comparator's input sits at the taps, 0.79 to 1.01 V. With standard-threshold NMOS and 0.1 V for the tail it needs 0.84 V at ss_cold, so it has no headroom at the lower tap.
     - high
     - nfet_01v8_lvt pairs of W/L = 8 a side in moderate inversion.
     - schmitt bench: the lower threshold is 0.7886 V at ss_cold and at the crossing with low passives, 0.3 mV from its tap. The hand analysis puts the tail 84 mV above saturation at ss_cold against 100 mV (liclayout:miss:schmitt_headroom); the reviewer's loop found the tail node at 0.146 V with its current 8.4 % short.
   * - Revision, 1
     - A comparator without regeneration cannot meet a 0.4 ns delay, and fc then misses eq. (10) by 21 to 29 %.
     - high
     - Two one-direction comparators with an SR latch, and the remaining delay compensated by Cff.
     - schmitt bench: 2.28 to 3.74 ns rising and 2.56 to 4.06 ns falling at 9 V/µs on the extracted cell, against 1.05 to 1.55 ns in the delay budget (the asdm:spec:schmitt_delay rows). The loop table picks Cff from these delays.
   * - Probe, 1
     - With realistic comparator delays the crossing misses the eq. (10) row by 28 % and the halved MiM array is a thin catch.
     - high
     - The zero τz = R·Cff. The probe's delays left out drain junctions and wiring, which add about 10 fF to every node of the drawn comparator, so the loop needs a larger Cff.
     - Loop table with the simulated delays: Cff = 44 fF, every locked corner within 13.4 %, the crossings 26.7 to 32.7 % (liclayout:miss:loop_crossing_eq10), the halved array at 42.2 MHz or more at the ff corners.
   * - As built, 1
     - The loop table assumes the full advance τz = R·Cff, but in the closed loop the 100 to 200 mV kick at X lets Rin and Rfb carry part of Cff's charge away, and the advance is about 0.8·R·Cff. With 44 fF the closed loop reads -10.6 % at tt against the table's 2.9 %, -22.7 % at a locked corner and -25.1 to -30.0 % at the slow crossings with low passives; with the plan's 22 fF, ff_cold and ff_hot miss in sign-off (-28.2 % and -25.8 %).
     - high
     - Not fixed here, because Cff belongs to the core: about 59 fF closes every case with the T/R bias (worst -23.9 % and +17.7 %, window about 56.5 to 64 fF), while with the T/300 K bias no Cff does. The core must take Cff from its closed-loop carrier bench, and its benches must run on the drawn bias.
     - liclayout:review:cff_closed_loop. The carrier bench of the core, not run yet.
   * - As built, 2
     - At ff_hot, 1.98 V, zero input and 59 fF, the closed loop draws 272.8 µA without the bias block (276.7 µA with the declared coefficient), of which the Schmitt trigger takes 109.9 µA against its 57 µA share. With the bias at its 19 µA estimate the total is 292 to 296 µA against 300 µA.
     - medium
     - Not fixed here: the tail of four units was sized for speed, and three units would lengthen every delay. The comparators' bias comes from the bias generator, which can give them a current that does not rise with temperature, or the tail takes three units.
     - liclayout:review:schmitt_current_ff_hot and asdm:spec:schmitt_current (81.5 µA idle at ff_hot). The carrier bench's supply_current row, not run yet.
   * - As built, 3
     - At the crossing of ss, -40 °C with low passives, 50 mV at 1 MHz on VDDD gives a tone of -50.9 dBFS at OUT against -50 dBFS, all of it from the buffer (88.6 ps of high-time swing), because the two edges of OUT depend on VDDD through different stages.
     - medium
     - Not fixed here: a buffer whose two edges see VDDD alike, such as a differential level shifter driven by Q and QB. The crossing is kept as a case of the core's ripple bench.
     - liclayout:review:outbuf_vddd_edges. The core's ripple_vddd bench at the crossings, not run yet.
   * - As built, 4
     - OUT came from QB, which inverted QI, and the DAC from Q, which inverts QBI, so each latch edge reached OUT one NAND earlier or later than D. OUT's high time was short by 177 ps at tt and about 309 ps at ss, an offset of -3.9 to -7.5 mV at OUT alone and HD2 of about -46 to -51 dBc.
     - low
     - QB now inverts Q, so both edges of OUT follow Q through the same inverter.
     - schmitt bench row schmitt_qb_skew: -19.8 to 10.7 ps at four corners and 28.1 ps at ss_hot against 25 ps (asdm:spec:schmitt_qb_skew).
   * - Mismatch, 1
     - Mismatch in the comparators' minimum-size loads and mirrors moves each trip point by much of the window, so in mismatch samples fc leaves 10 to 40 MHz.
     - high
     - Not fixed yet.
     - asdm:spec:fc, asdm:spec:supply_current.

The reviewer also found sound, from its runs: the Cff step of 88 to 125 mV inside the 222 mV window with no decision re-firing the other comparator; the kick at X of 103 to 200 mV with regular periods; HD3 from DC inputs at -70 to -74 dBc at tt and -61 to -63 dBc at ss_cold, a margin of 6 to 8 dB there rather than the 33 dB of the plan; fc of 13.0 to 36.0 MHz everywhere and the halved MiM array caught at 42.5 to 57.5 MHz at ff; SB and RB never low together once VDDA is above about 0.55 V, and power-up in both orders at tt; the VDDA ripple at -53.5 dBFS at tt and -51.9 dBFS at ss_cold; and the blocks' area, 19,330 µm² drawn and about 32,400 µm² for the modulator. The closed core cost 61 to 70 s per simulated µs at a 50 ps step and 21 s at 200 ps with the same fc, so the core's benches should use the 200 ps step.
