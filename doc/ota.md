# OTA

The integrator's amplifier: a two-stage rail-to-rail class-AB OTA built only from the primitive cells. `xschem/ota.sch` is the schematic, `liclayout/sizing/ota.py` the hand analysis that sizes it, `liclayout/layout/ota.py` holds its placement table for the shared placer, and `xschem/tb/` holds its three benches. `make asdm` writes `build/asdm/gds/ota.gds` and the netlist that xschem makes from the schematic, and `make benches` netlists the benches.

| port | direction | use |
|---|---|---|
| INP | in | non-inverting input, VCM in the modulator |
| INN | in | inverting input, the virtual ground X |
| OUT | out | output, the integrator node INT |
| IBIAS | in | 2.5 µA at 300 K sunk into the bias diode, rising as T/300 K |
| VDDA | supply | 1.62 to 1.98 V |
| VSS | supply | ground, and the p-tap guard ring |

## Circuit

- Bias. XBN mirrors IBIAS into the PMOS bias PB, the cascode biases PC and NC and the NMOS tail TN (four units). XBP, XTP, XNF and XRF are standard-threshold PMOS sources on PB.
- Input pairs. XIN is an nfet_01v8_lvt pair (8 fingers of 4/0.5 µm a side) and XIP a pfet_01v8_lvt pair (16 fingers of 4/0.35 µm a side), both common-centroid cells with two dummies at each end, in weak inversion at 5 µA a side at tt.
- Current switches. XSW1 (pfet_01v8_lvt, gate on PC) takes the PMOS tail current when the input nears VDDA and XSN mirrors it into the NMOS tail. XSW2 (nfet_01v8, gate on NC) takes the NMOS tail current when the input nears VSS and XSP mirrors it into the PMOS tail. So one pair carries both tails near each rail.
- Folded cascode. The NMOS pair folds into the PMOS sources of XBP (eight units a side) and lvt cascodes XPC1 and XPC2, the PMOS pair into the NMOS sink XNM and lvt cascodes XNC1 and XNC2. XNM is a cascoded mirror that turns the two sides into one output at Y2.
- Class-AB output. Y2 drives the output pfet XOP (2 fingers of 4/0.15 µm) directly. The output nfet XON (14 fingers of 1/0.25 µm) has its gate NG coupled to Y2 through the MiM pair XCCP, and NG is held at the gate voltage of the replica XRN (one finger of XON) through the xhigh_po resistor XRL (12 segments). XRF feeds the replica with one PMOS unit, so the quiescent output current is 14 units, 35 µA at tt.
- Compensation. The Miller capacitor XCC (one 9.75 µm MiM unit) in series with the nulling resistor XRZ (xhigh_po, 0.69 × 1.5 µm) from OUT to Y2.

Two changes from the plan, both from simulation of the drawn circuit:

- The replica sits on the nfet side. With the PMOS gate coupled and a pfet replica, the quiescent output current read 13 to 98 µA over the corners in the flat netlist; with the nfet replica it reads 26.8 to 52.6 µA after extraction.
- The folding sources, the tail sources and the bias mirrors are standard-threshold pfets at l = 1 µm. An lvt pfet at l = 1 µm as the folding source gave a mirror ratio of 60 % at its low Vds in the flat netlist.

## Sizing by hand analysis

`python -m liclayout.sizing.ota` prints the drawn sizes and the hand predictions per corner; `--derive` sizes from the targets first. The derivation works on the gm/Id tables (below) and takes these steps, each in `derive()`:

1. NMOS pair: gm/Id = 23.5 near weak inversion at 5 µA a side, rounded to a multiple of four fingers.
2. PMOS pair: the fewest fingers (in fours) whose hand gm ratio over the three input regions stays within 0.7 of the limit of 2 at every corner. The hand model sees a switch hand over its whole tail, which the common-mode bench showed it does not, hence the reserve.
3. Folding sources: twice the tail current, so that both tails fit at the top of the range with as much again for the cascodes.
4. Output pfet: the most fingers whose Vsg at ff_hot leaves the folding source and the cascode 40 mV above saturation.
5. Output nfet and Miller capacitor, iterated: the fewest output fingers that put p2 at 2.5 times the crossover, and the smallest Miller unit with a hand phase margin of 62° or more at every corner with both pairs on and with one handed off. The 7° over the 55° target is there because the extracted integrator bench read 3 to 7° under the hand figure.

A test holds `derive()` equal to the drawn sizes and every derived cell equal to the schematic's.

| instance | cell | role |
|---|---|---|
| XIN | lic_npair_01v8_lvt_w4p0_l0p5_nf8_dm2 | NMOS input pair |
| XIP | lic_ppair_01v8_lvt_w4p0_l0p35_nf16_dm2 | PMOS input pair |
| XBN | lic_nmirror_01v8_w1p0_l1p0_r1_o1_1_4_dm1 | bias mirror, NMOS tail (4 units) |
| XBP | lic_pmirror_01v8_w2p0_l1p0_r1_o8_8_dm1 | folding sources, 8 units a side |
| XTP | lic_pfet_01v8_w2p0_l1p0_nf8 | PMOS tail, 4 units |
| XNF, XRF | lic_pfet_01v8_w2p0_l1p0_nf2 | feeds of the NC diode and of the replica |
| XPCB | lic_pfet_01v8_lvt_w1p0_l1p5_nf1 | PC diode |
| XNCB | lic_nfet_01v8_lvt_w0p42_l2p0_nf1 | NC diode |
| XSW1 | lic_pfet_01v8_lvt_w1p0_l0p5_nf1 | switch of the PMOS tail |
| XSW2 | lic_nfet_01v8_w4p0_l0p5_nf1 | switch of the NMOS tail |
| XSN | lic_npair_01v8_w2p0_l1p0_nf4_dm1 | mirror of the switched PMOS tail into TN |
| XSP | lic_ppair_01v8_lvt_w4p0_l1p0_nf4_dm1 | mirror of the switched NMOS tail into TP |
| XPC1, XPC2 | lic_pfet_01v8_lvt_w2p0_l0p5_nf6 | PMOS cascodes |
| XNC1, XNC2 | lic_nfet_01v8_lvt_w2p0_l0p5_nf4 | NMOS cascodes |
| XNM | lic_npair_01v8_w3p0_l1p0_nf4_dm1 | folding sinks, mirror |
| XOP | lic_pfet_01v8_w4p0_l0p15_nf2 | output pfet |
| XON | lic_nfet_01v8_w1p0_l0p25_nf14 | output nfet |
| XRN | lic_nfet_01v8_w1p0_l0p25_nf1 | replica of one XON finger |
| XRL | lic_res_xhigh_po_w0p69_l26p5_s12_d1 | replica to NG |
| XCCP | lic_cap_mim_m3_1_w7p75_l7p75_r1_c2 | Y2 to NG coupling |
| XCC | lic_cap_mim_m3_1_w9p75_l9p75_r1_c1 | Miller capacitor |
| XRZ | lic_res_xhigh_po_w0p69_l1p5_s1_d1 | nulling resistor |

### gm/Id tables

`make tables` (`python -m liclayout.sizing.gmid`) sweeps nfet_01v8, pfet_01v8, nfet_01v8_lvt and pfet_01v8_lvt with ngspice at the five locked corners (w = 5 µm, |vds| = VDD/2, vsb = 0, l = 0.15, 0.5, 1 and 2 µm, 0.35 µm for the shortest lvt pfet) and writes the 20 files in `liclayout/sizing/tables`. A second set of the same devices at |vds| = 0.2 V gives one more column, gds_over_id_low, for devices near the edge of saturation; at the same gate voltage it is larger than the gds/Id at VDD/2 in every row of the 20 tables but three (pfet_01v8 at ff_cold, at most 0.3 % under). They are generated files, each stamped with its generator; the sweep checks the tabled gate capacitance against the AC gate current at 1 MHz within 3 %.

### Hand against simulation at tt

`tests/test_sizing_ota.py` compares the hand figures with the extracted OTA from the sign-off run (the case file `tests/cases/ota_tt_simulated.json`) and fails on a factor of 2 either way. The output stage current is there too, because sign-off takes that figure as printed by our own command bench.

| figure | hand | extracted | ratio |
|---|---|---|---|
| DC gain | 69.1 dB | 73.3 dB (ota_ac) | 0.62 |
| GBW into the integrator | 172.6 MHz | 160.1 MHz (ota_int) | 1.08 |
| phase margin at 0.9 V | 67.4° | 63.5° (ota_int) | 1.06 |
| Cx | 0.167 pF | 0.141 pF, C(1/β - 1) - Cff with β = 0.754 | 1.18 |
| quiescent current | 95.0 µA | 95.9 µA (ota_int) | 0.99 |
| output stage current | 35.0 µA | 37.4 µA (ota_iq, our own command bench) | 0.94 |

The first version of the hand analysis read every gds at |vds| = VDD/2 and gave 79.6 dB at tt, a factor of 2.08 over the extracted gain, so the test failed. An operating point of the sign-off deck ota_ac at tt showed why: the folding sinks XNM sit at vds = 0.18 V (64 mV above vdsat) with gm/gds = 22 against 174 in the table, and the folding sources at 0.25 V with 76 against 441. The analysis now reads those two at the tables' 0.2 V column. It then errs the other way at ss_hot (63.8 against 73.5 dB), where the sinks sit at 0.29 V and the sources at 0.30 V (operating point of the sign-off deck ota_ac at ss_hot), and lands within 1.1 dB at ss_cold, ff_cold and ff_hot.

## Predicted and extracted figures per corner

Hand figures from `python -m liclayout.sizing.ota`; extracted figures from `signoff run signoff/asdm.toml` (Magic extraction with parasitic capacitance, ngspice 45), its `build/signoff/asdm/spec/values.csv`. The bias current rises as T/300 K in every bench.

| figure | source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| DC gain (dB) | hand | 69.1 | 75.2 | 63.8 | 70.4 | 58.3 |
| | ota_ac | 73.3 | 75.0 | 73.5 | 69.3 | 58.6 |
| GBW into the integrator (MHz) | hand | 172.6 | 158.0 | 181.8 | 158.3 | 167.0 |
| | ota_int | 160.1 | 135.0 | 197.8 | 136.2 | 170.2 |
| loop crossover (MHz) | hand | 125.3 | 114.9 | 131.1 | 115.0 | 119.1 |
| | ota_int | 114.0 | 95.5 | 128.6 | 101.1 | 123.8 |
| OTA lag 1/(2π fc) (ns) | hand | 1.27 | 1.39 | 1.21 | 1.38 | 1.34 |
| | ota_int | 1.40 | 1.67 | 1.24 | 1.57 | 1.29 |
| feedback factor β | hand | 0.726 | 0.727 | 0.721 | 0.727 | 0.713 |
| | ota_int | 0.754 | 0.767 | 0.767 | 0.736 | 0.736 |
| phase margin at 0.9 V (°) | hand | 67.4 | 70.8 | 69.4 | 66.3 | 65.7 |
| | ota_int | 63.5 | 67.6 | 67.1 | 58.3 | 57.2 |
| phase margin, one pair handed off (°) | hand, worse of the two | 66.1 | 69.2 | 68.4 | 64.5 | 62.5 |
| | ota_int, PMOS pair off | 57.6 | 64.0 | 64.3 | 51.4 | 57.6 |
| | ota_int, NMOS pair off | 80.4 | 85.1 | 85.6 | 77.4 | 72.5 |
| gm ratio over the input range | hand | 1.31 | 1.36 | 1.24 | 1.37 | 1.37 |
| | ota_cm | 1.53 | 1.59 | 1.38 | 1.85 | 1.80 |
| quiescent current (µA) | hand | 95.0 | 73.8 | 126.0 | 73.8 | 126.0 |
| | ota_int | 95.9 | 69.5 | 125.8 | 76.4 | 134.0 |
| output stage current (µA) | hand | 35.0 | 27.2 | 46.4 | 27.2 | 46.4 |
| | ota_iq | 37.4 | 26.8 | 48.3 | 30.3 | 52.6 |

The rest of the extracted rows:

| row | limit | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| ota_dc_gain (stretch, dB) | ≥ 60 | 73.3 | 75.0 | 73.5 | 69.3 | **58.6** |
| ota_ugbw into 2 pF (stretch, MHz) | ≥ 100 | **83.5** | **71.0** | **85.9** | **79.5** | **89.9** |
| ota_cm_below_rail (mV below VSS) | ≥ 0 | 100 | 100 | 100 | 0 | **-900** |
| ota_cm_above_rail (mV above VDDA) | ≥ 0 | 100 | 100 | 100 | 100 | **-1080** |
| ota_cm_gain_min (dB, printed) | | 65.1 | 66.2 | 64.8 | 60.0 | 51.8 |
| ota_gm_ratio | ≤ 2 | 1.53 | 1.59 | 1.38 | 1.85 | 1.80 |
| ota_out_low (mV above VSS) | ≤ 200 | 50 | 60 | 60 | 65 | 190 |
| ota_out_high (mV below VDDA) | ≤ 200 | 75 | 60 | 110 | 65 | 90 |
| ota_pm (°) | ≥ 55 | 63.5 | 67.6 | 67.1 | 58.3 | 57.2 |
| ota_pm_top (°) | ≥ 55 | 57.6 | 64.0 | 64.3 | **51.4** | 57.6 |
| ota_pm_bottom (°) | ≥ 55 | 80.4 | 85.1 | 85.6 | 77.4 | 72.5 |
| ota_gain_margin (dB, printed) | ≥ 6 | 7.2 | 7.1 | **5.1** | 8.9 | 7.6 |
| ota_psrr at 1 MHz (dB) | ≥ 30 | 39.8 | 37.8 | 37.8 | 42.3 | 40.8 |
| ota_gbw_tt, _ss, _ff (MHz, printed) | 220, 180, 300 | **160.1** | **135.0** | 197.8 | **136.2** | **170.2** |
| ota_current_tt (µA, printed) | ≤ 70 | **95.9** | | | | |
| ota_dac_step at INT (mV, printed) | | 12.9 | 16.9 | 22.3 | 1.2 | 5.5 |
| ota_dac_kick at X (mV, printed) | | 79.7 | 95.1 | 94.9 | 63.4 | 65.9 |
| ota_dac_settle of X (ns, printed) | | 5.9 | 8.5 | 8.9 | 5.2 | 5.8 |

Bold figures miss their limit. Sign-off drc, lvs and pex pass on the ota cell, whose area is 9673.7 µm².

The DAC step at INT is the 44 mV that Cff injects less the turn of the ramp that the OTA lag gives: the bench toggles D by 1 V every 25 ns, INT ramps at Vfs/RC = 10.0 mV/ns at tt, and a lag t turns the extrapolated step into 2·Vfs·Cff/C - 2·(Vfs/RC)·t, that is 44.2 - 2 · 10.0 · 1.40 = 16.3 mV at tt against 12.9 mV from the bench. The step is therefore the net advance τz - t of the loop, in millivolts.

## Benches

Each bench is an xschem testbench in `xschem/tb`, netlisted by `make benches`, and run by sign-off on the extracted OTA at every locked corner. Each names its lengths and steps by count.

- ota_ac: open loop through a 1 GΩ servo and a 1 F coupling capacitor, 2 pF load, AC at 20 points a decade; prints dc_gain_db (at 10 Hz) and ugbw_mhz.
- ota_cm: unity gain with 0.2 pF; the input common mode from 0.9 V down to 100 mV below VSS and up to 100 mV above VDDA on a 50 mV grid. At each point the DC gain (1 kHz) and |A| at 1 MHz; the range rows count outwards from 0.9 V to the last point with 60 dB or more, and gm_ratio is the largest over the smallest |A| at 1 MHz over VSS to VDDA. The output is then held by a level shift with 100 kΩ to VDDA/2 and swept by two DC sweeps from mid-supply to each rail in 25 mV steps, and out_low and out_high are the last points with 40 dB or more.
- ota_int: the integrator (Rin = Rfb = 100 kΩ xhigh_po, C = 4 MiM units of 7.75 µm, Cff = 2 units of 2.2 µm from D to X, 20 fF at INT and X for the comparators). Loop gain by double injection at 0.9 V, at VDDA - 0.25 V and at 0.25 V; GBW, β and lag at the crossover; supply rejection at 1 MHz; and three periods of a 25 ns DAC toggle with a 0.1 ns edge for step, kick and settling.
- ota_iq: a command (`python3 -m liclayout.benches iq-out`) that runs the ota_int operating point and prints the output pfet's current.

## Crossings outside CI

`make crossings` runs ota_int and ota_cm on the extracted OTA at the five crossings that the locked corners leave out (`benches/ota/crossings.toml`, `signoff sim`, not a sign-off).

| figure | ss, 1.98 V, -40 °C, high passives | ff, 1.62 V, 125 °C, low passives | ss, 1.62 V, -40 °C, low passives | ss, 1.62 V, 125 °C, low passives | ff, 1.98 V, 125 °C, high passives |
|---|---|---|---|---|---|
| phase margin at 0.9 V (°) | 69.5 | 56.8 | **53.3** | **54.0** | 70.1 |
| phase margin, PMOS pair off (°) | 64.3 | 56.4 | **50.5** | **51.0** | 70.0 |
| phase margin, NMOS pair off (°) | 85.5 | 73.2 | 75.5 | 72.7 | 84.1 |
| gain margin (dB) | 6.7 | 7.7 | 7.2 | 6.3 | 6.3 |
| GBW (MHz) | 149.7 | 163.1 | 137.8 | 177.5 | 186.0 |
| lag (ns) | 1.53 | 1.34 | 1.58 | 1.26 | 1.26 |
| quiescent current (µA) | 74.1 | 128.8 | 69.5 | 125.8 | 134.0 |
| supply rejection (dB) | 39.0 | 40.7 | 40.6 | 40.6 | 38.0 |
| DC gain at 0.9 V, unity gain (dB) | 76.0 | 60.4 | 75.1 | 73.4 | **59.8** |
| input range below VSS / above VDDA (mV) | 100 / 100 | **-650 / -150** | 100 / 100 | 100 / 100 | **-900 / -1080** |
| gm ratio | 1.54 | **2.09** | 1.59 | 1.38 | 1.80 |
| output swing from VSS / VDDA (mV) | 65 / 65 | 135 / 85 | 60 / 60 | 60 / 110 | 190 / 90 |

## Attempts on the misses

Each attempt changed one cell in a copy of the tree, rebuilt and extracted the OTA, and ran the benches with `signoff sim` on the corners named.

| attempt | what moved | result |
|---|---|---|
| XRZ l = 1.0 µm | phase margin | worse everywhere: 56.9° at tt, 52.3° and 45.6° (PMOS pair off) at ff_cold |
| XRZ l = 1.75 µm | phase margin | 59.3 to 68.8° at 0.9 V at every corner and 55.6 and 55.8° at the low-passive crossings, but 53.8° with the PMOS pair off at ff_cold and a gain margin of 3.7 dB at ss_hot |
| XRZ l = 2.0 µm | phase margin | 46.2° and 2.4 dB of gain margin at ss_hot |
| XRZ l = 2.5 and 4 µm | phase margin | unstable at ss_hot (-0.4° and below) |
| XBP 9 units a side in place of 8 (5 µA more) | phase margin, PMOS pair off | 54.1° at ff_cold and 53.4° at the low-passive crossings; the DC gain at 0.9 V falls by 1.6 to 2.0 dB, out_low reads 240 mV at ff_hot against 200, and the input range ends 450 mV above VSS at ff_cold |
| XBP 10 units a side (10 µA more) | phase margin, PMOS pair off | 55.5° or more at every corner and crossing, but the DC gain at 0.9 V falls by 3.3 to 4.1 dB, out_low reads 290 mV at ff_hot, and the input range ends 500 mV above VSS at ff_cold |
| XNCB l = 3 µm (NC up by about 0.1 V, more vds for the folding sinks) | DC gain | 60.1 dB at 0.9 V at ff_hot, but the gm ratio reads 2.58 there and the input range ends 50 mV above VSS at ss_hot |

The nulling resistor shows why the phase margin cannot be bought with Rz here: above the zero the Miller path is resistive and the loop gain flattens at about gm_in·Rz·β, 0.7 at tt with the drawn 1.5 µm. A longer Rz lifts that plateau towards 1 and the gain margin falls; a shorter one loses the zero's phase. The drawn length keeps a gain margin of 5.1 dB or more at every corner.

The phase margin with the PMOS tail handed off falls for two reasons, seen in an operating point of the sign-off deck ota_int at ff_cold with the input at 0.9 V and at 1.73 V: the input gm rises from 197 to 218 µS, and the NMOS pair then draws 6.9 µA a side in place of 3.7 µA from the folding sources, which leaves the PMOS cascodes 8.3 µA in place of 11.5 µA and cuts their gm from 149 to 116 µS, so the folding pole comes down. More folding current holds it (the XBP attempts above), but it lowers the output resistance of the folding branch, and the gain, the input range at ff_cold and the output swing at ff_hot fail in its place.

## Misses and weaknesses

Each is a row in `signoff/pending`:

- liclayout:stretch:ota_dc_gain: 58.6 dB at ff_hot. The output pfet leaves the folding branch little headroom at 125 °C; two output fingers in place of eight raised ff_hot from 51 to 58.6 dB.
- liclayout:miss:ota_cm_range_ff_hot: with under 60 dB at 0.9 V, no input level at ff_hot holds the 60 dB of the range rows.
- liclayout:stretch:ota_ugbw: 71 to 90 MHz into 2 pF; the Miller capacitor is set for the integrator load.
- liclayout:miss:ota_pm_top_ff_cold: 51.4° with the PMOS tail handed to the NMOS pair at ff_cold.
- liclayout:miss:ota_gbw: the GBW targets of the delay budget are missed at every corner but ss_hot; the lag is 1.24 to 1.67 ns against 1.2, 1.45 and 0.9 ns. The loop table of the Schmitt trigger issue must take the simulated lags (liclayout:review:ota_lag_budget).
- liclayout:miss:ota_current_tt: 95.9 µA at tt against 70 µA.
- liclayout:miss:ota_crossings: the crossing figures in bold above.
- liclayout:miss:ota_fn2_trunk: a layout test holds the folding node FN2 to a trunk under 20 µm, and the drawn trunk is 24.3 µm.
- liclayout:review:dac_edge_kick: the 0.1 ns DAC edge kicks X by 62 to 99 mV.
- liclayout:miss:ota_gain_margin_ss_hot: 5.1 dB of gain margin at ss_hot, under the 6 to 9 dB of the OTA probe. The nulling resistor is xhigh_po and does not track the output stage's gm.

Also, without a pending row:

- The area is 9673.7 µm² against 4,500 µm² in the area budget of the plan.
- The benches' bias is an ideal source rising as T/300 K; the bias generator comes with the core.
- The offset Monte Carlo is not run (liclayout:bench:offset_mc).

## Layout

The shared placer (the note Placer) draws each instance's primitive cell and places the cells in four rows from the table in `liclayout/layout/ota.py`: bias and tail sources, input pairs and the sink mirror, cascodes and output devices, and the capacitors and resistors. A linear program sets the x of each cell to shorten the weighted span of each net, with the high-impedance nodes weighted four times. Every pin drops on met3 to a met4 trunk in a channel between the rows, and the MiM plates come down from met4. A p-tap guard ring on VSS closes around the block; the ring check of the primitives passes on it. The block is 103.9 × 92.8 µm.

Sign-off extracts the OTA with parasitic capacitance only (`parasitics = "c"`): on the integrator loop, extraction with resistance as well gave phase margins within 1.3° and crossovers within 3 % and ran eight times slower.

## Runs behind the figures

The extracted figures come from `signoff run signoff/asdm.toml` as `bash .ci/run` ran it on a clean clone of commit b256cdc with 2 cores and an empty HOME (build/signoff/asdm/spec/values.csv); the same command on the work tree of commit 817aae6 wrote the same file. Sign-off ended SIGNOFF OPEN: drc, lvs and pex passed on the ota cell, and every failing row is on the pending list. The whole CI run took 8 min 40 s, of which `make test` took 521 s. The crossings come from `make crossings` on the work tree that became commit 817aae6, whose OTA, benches and crossings configuration are those of b256cdc. The attempts ran on copies of that tree with the one cell changed. The operating points behind the hand gain and the handed-off phase margin are `op` runs of the sign-off decks ota_ac at tt and ss_hot and ota_int at ff_cold with `show m : id vds vdsat gm gds`.
