# Feedback DAC and output buffer

The DAC switches the feedback node D of the integrator between the external references VREFP and VREFN, under the latch output Q of the Schmitt trigger. The output buffer copies the latch's other output QB from the VDDA domain to the pin OUT on VDDD. Both are drawn in xschem from the primitive cells only (`xschem/dac.sch`, `xschem/outbuf.sch`), sized by `liclayout/sizing/dac.py`, placed and routed by the shared placer with the tables in `liclayout/layout/dac.py` and `liclayout/layout/outbuf.py`, and benched by `xschem/tb/tb_dac.sch` and `xschem/tb/tb_outbuf.sch`. Each sits in its own p-tap ring, and the VREFP switch has its own n-well on VREFP. Both pass the kit's DRC and LVS in sign-off (1002 µm² and 340 µm²).

## DAC circuit

- A pfet_01v8 switch XSP (10 fingers of 1 µm) connects D to VREFP. Its n-well and source are both on VREFP, so no junction of it can face an unpowered VDDA.
- An nfet_01v8_lvt switch XSN (3 fingers of 1 µm) connects D to VREFN, with its body on VSS. The low-threshold device was chosen because its on-resistance moves less with VDDA than the standard one.
- The gate GP of the PMOS switch is a NAND of Q and GNB, and the gate GN of the NMOS switch a NOR of Q and GPB. GNB and GPB come from two inverters that sense GN and GP. So GP can fall (PMOS closes) only after GN has fallen, and GN can rise (NMOS closes) only after GP has risen, and the two switches never conduct together.
- The sensing inverters are skewed toward the switch thresholds. XGNP is wide and XGNN minimum, so GNB rises as soon as GN leaves the high rail. XGPN is wide and XGPP minimum, so GPB falls as soon as GP leaves ground. The keepers XPK and XNK, driven by the late signals, are minimum size because they only hold a gate that is already there.
- Everything but the switches runs on VDDA and takes its logic from Q alone.

The make path of each edge is three gates (opening gate, sensing inverter, closing gate), which is the least a static CMOS break-before-make can use. The dead time is the last two of them.

| pin | direction | use |
|---|---|---|
| Q | in | latch output, VDDA levels. High puts D on VREFP |
| D | out | to Rfb (100 kΩ xhigh_po) and Cff (22 fF MiM) at the virtual ground X |
| VREFP | in | 1.4 V reference, also the n-well of XSP |
| VREFN | in | 0.4 V reference |
| VDDA | supply | gate drive |
| VSS | ground | |

## Output buffer circuit

Two inverters on VDDD, so OUT follows A. The input pfet XIP is 0.5 µm long. With A at the high level of the lowest VDDA (1.62 V) and VDDD at its highest (1.98 V) it sees 0.36 V of gate drive, and at 0.15 µm it passed 6.2 µA at ff_hot in a probe run, against 2 nA at 0.5 µm. The output stage XON and XOP drives the 100 fF that stands for the user's logic on OUT. Its pfet is narrower than an equal-edge inverter would need, which balances the slow rise of the long input pfet.

| pin | direction | use |
|---|---|---|
| A | in | QB of the latch, VDDA levels |
| OUT | out | to the user's logic, VDDD levels, high while D is at VREFN |
| VDDD | supply | both stages |
| VSS | ground | |

## Sizing

`python -m liclayout.sizing.dac` prints the drawn sizes and the hand predictions per corner, and `--derive` sizes from the targets first. A test holds `derive()` equal to the drawn sizes and every derived cell equal to the schematics' cells.

1. Switches. The on-resistance of a 1 µm finger at its reference comes from committed tables (`make tables`, `python -m liclayout.sizing.ron`), made with ngspice at the five corners like the gm/Id tables: the nfet with its source on VREFN and its body on VSS, the pfet with source and n-well on VREFP, at 1 mV across the channel. The PMOS switch sees |vgs| = 1.4 V at every supply, and the NMOS switch VDDA − 0.4 V, so only the NMOS moves with VDDA. The derivation takes the fewest fingers for which Ron stays under 750 Ω and the mismatch under 400 Ω at every corner with VDDA at 1.62 and at 1.98 V, and under 300 Ω at the corners' own supply.
2. Drivers. Each stage is given a delay at tt, and each driving device is sized for it with the loads of the others, repeated until the widths settle. The stage model is C·VDD/Ion, with Ion from the gm/Id tables at |vgs| = VDD and the gate capacitance from the same tables. The stage delays were set from a sweep of the driver widths on a prototype netlist of the same circuit at tt, ss_cold and ff_hot, and then by the attempts below.
3. Output buffer. The input pfet takes the shortest tabled length whose current at 0.36 V of gate drive at ff_hot stays under 100 nA, and each device then takes a stage delay at tt, as in the DAC.

| instance | cell | role |
|---|---|---|
| XSP | lic_pfet_01v8_w1p0_l0p15_nf10 | switch to VREFP, n-well on VREFP |
| XSN | lic_nfet_01v8_lvt_w1p0_l0p15_nf3 | switch to VREFN |
| XPB | lic_pfet_01v8_w4p25_l0p15_nf1 | pulls GP up when Q falls (PMOS opens) |
| XPK | lic_pfet_01v8_w0p42_l0p15_nf1 | holds GP up from GNB |
| XPM1, XPM2 | lic_nfet_01v8_lvt_w3p25_l0p15_nf1 | series pull-down of GP by Q and GNB (PMOS closes) |
| XNB | lic_nfet_01v8_lvt_w1p5_l0p15_nf1 | pulls GN down when Q rises (NMOS opens) |
| XNK | lic_nfet_01v8_lvt_w0p42_l0p15_nf1 | holds GN down from GPB |
| XNM1, XNM2 | lic_pfet_01v8_w4p0_l0p15_nf1 | series pull-up of GN by Q and GPB (NMOS closes) |
| XGNP, XGNN | lic_pfet_01v8_w2p5_l0p15_nf1, lic_nfet_01v8_lvt_w0p42_l0p15_nf1 | GNB from GN |
| XGPN, XGPP | lic_nfet_01v8_lvt_w2p0_l0p15_nf1, lic_pfet_01v8_w0p42_l0p15_nf1 | GPB from GP |
| XIN, XIP | lic_nfet_01v8_w0p5_l0p15_nf1, lic_pfet_01v8_w2p5_l0p5_nf1 | buffer input stage |
| XON, XOP | lic_nfet_01v8_w3p0_l0p15_nf1, lic_pfet_01v8_w4p0_l0p15_nf1 | buffer output stage |

## Benches

Both benches drive their input from a kit inverter of 2 and 1 µm on VDDA, which stands for the latch's output stage, and run three periods of 10 ns (two for the crossed supplies). The DAC bench loads D with Rfb (kit res_xhigh_po_1p41, 67.48 µm), Cff (two kit MiM units of 2.2 µm) and 10 fF of wiring, with X held at 0.9 V.

- Ron is the switch alone: an AC volt at X drives the closed switch through Rfb at 1 kHz, and the switch's reference source carries all of its current. The offset is Vfs·(Ron_p − Ron_n)/(2R), with R the bench's Rfb as biased.
- Delays run from Q at VDDA/2 to D at the middle of VREFP and VREFN, on both edges. The dead time of an edge runs from the opening gate to the closing gate, both at VDDA/2.
- Shoot-through is measured with Rfb's far end lifted, so that D has no DC path but the switches. For the rising edge, the charge VREFN takes in contains the opening switch's gate feedthrough, the charge that D's move couples into VREFN, and the shoot-through. A run with VREFP at the level of VREFN gives the feedthrough alone, because the drivers are on VDDA and their waveforms do not change, and a run with Q held high and VREFP ramped from where D ended to 1.4 V gives the rest of D's move. A capacitor's charge depends only on its end voltages, so the difference is the shoot-through, to within leakage over the 2.5 ns window. The falling edge is read the same way on VREFP. There the n-well of XSP couples about 2 fF of D's fall into VREFP, so the ramp run raises VDDA to 3 V, which lets the NMOS switch hold D on VREFN from the start of the ramp.
- The output buffer is read at its corner's supply for delays, and at (VDDA, VDDD) = (1.62, 1.98) and (1.98, 1.62) V for the levels, each read just before the next edge. The leakage is VDDD's current with A high at (1.62, 1.98) V.

`tests/test_dac_benches.py` runs both decks on behavioural stand-ins with known switch resistances, edge delays, dead times in both orders, a planted 50 ps overlap, and a switch or buffer that never switches, which must void the run.

## Rows

The rows are in the sign-off configuration. The DAC's delay is held at every corner to the largest share of the budget, and the shares by process are printed rows.

| row | limit | reason |
|---|---|---|
| dac_ron_p, dac_ron_n | ≤ 1000 Ω | the architecture's switch bound |
| dac_ron_mismatch | −400 to 400 Ω | the offset bound below |
| dac_offset | −1 to 1 mV | a fifth of the 5 mV offset row (stretch), which the OTA's 2·Vos mostly takes |
| dac_delay | ≤ 0.32 ns at every corner | 80 % of the 0.4 ns that the loop delay table gives latch, drivers, non-overlap and switch at ss, leaving one latch gate |
| dac_delay_tt, _ss, _ff (stretch) | ≤ 0.16, 0.32, 0.12 ns | the same 80 % of the 0.2, 0.4 and 0.15 ns shares by process |
| dac_dead_time | ≥ 10 ps | the break-before-make, with margin on the gate-midpoint definition |
| dac_shoot_through | −0.1 to 0.5 fC | 1 % of the 47 to 60 fC that D's load moves from VREFP to VREFN every period anyway. Below −0.1 fC the measurement is broken |
| dac_skew (stretch) | ≤ 25 ps | the edge difference moves the duty cycle of OUT against that of D by 2·Vfs·Δt·fc, 1 mV at 40 MHz |
| outbuf levels (four rows) | ≤ 50 mV from each rail | full swing into CMOS logic with the supplies at opposite ends |
| outbuf_delay | ≤ 1 ns | the ripple_vddd estimate of the architecture assumes edges of 1 ns |
| outbuf_skew | ≤ 25 ps | as dac_skew |
| outbuf_leak | ≤ 100 nA | 1 % of the 8 µA that the supply budget gives the DAC drivers and the buffer |

The edge rates, delays of each edge, the load on Q, VDDA's charge and the reference charge per period are printed (stretch, no limit).

## Predicted and simulated figures

Hand figures from `python -m liclayout.sizing.dac`, without drain junctions as the schematic cells have none. Bench figures from `signoff sim` of the dac and outbuf benches on the schematics at the five locked corners (ngspice 45), on the work tree that became commit 18570d3.

| figure | source | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|---|
| Ron_p (Ω) | hand | 517.5 | 652.3 | 560.1 | 473.8 | 424.1 |
| | bench | 519.3 | 645.9 | 557.3 | 481.9 | 427.7 |
| Ron_n (Ω) | hand | 348.5 | 429.4 | 686.4 | 209.7 | 333.6 |
| | bench | 349.3 | 421.8 | 677.6 | 211.8 | 337.6 |
| mismatch (Ω) | hand | 169.0 | 222.9 | −126.3 | 264.2 | 90.5 |
| | bench | 170.0 | 224.1 | −120.3 | 270.1 | 90.1 |
| offset (mV) | hand, R = 100 kΩ | 0.423 | 0.557 | −0.316 | 0.660 | 0.226 |
| | bench, R as biased | 0.427 | 0.489 | −0.262 | 0.797 | 0.266 |
| delay, Q rising (ns) | hand | 0.115 | 0.128 | 0.141 | 0.098 | 0.107 |
| | bench | 0.136 | 0.188 | 0.182 | 0.106 | 0.112 |
| delay, Q falling (ns) | hand | 0.143 | 0.203 | 0.185 | 0.113 | 0.113 |
| | bench | 0.156 | 0.252 | 0.249 | 0.103 | 0.114 |
| dead time, rising / falling (ps) | hand | 59 / 60 | 69 / 81 | 76 / 73 | 49 / 50 | 55 / 51 |
| | bench | 44 / 42 | 59 / 65 | 63 / 59 | 33 / 30 | 38 / 31 |
| skew (ps) | bench | 20.7 | **64.1** | **66.4** | 3.1 | 1.9 |
| shoot-through, worse edge (fC) | bench | −0.003 | 0.011 | 0.031 | −0.002 | 0.009 |
| D edge 10-90 %, rising / falling (ps) | bench | 74 / 62 | 114 / 105 | 88 / 126 | 65 / 35 | 54 / 46 |
| load on Q (fF) | hand | 14.9 | 12.6 | 14.3 | 15.6 | 15.6 |
| | bench | 16.1 | 14.7 | 16.1 | 16.4 | 17.6 |
| VDDA charge per period (fC) | hand | 62.8 | 48.6 | 54.6 | 71.9 | 72.0 |
| | bench | 75.5 | 63.0 | 70.1 | 82.8 | 99.9 |
| buffer delay, rising / falling (ns) | hand | 0.38 / 0.29 | 0.55 / 0.39 | 0.47 / 0.37 | 0.30 / 0.22 | 0.32 / 0.27 |
| | bench | 0.246 / 0.239 | 0.360 / 0.342 | 0.339 / 0.329 | 0.184 / 0.172 | 0.200 / 0.196 |
| buffer skew (ps) | bench | 7.5 | 17.8 | 10.5 | 11.4 | 4.2 |
| buffer levels, worst of four (mV) | bench | 0.0002 | 0.000001 | 0.004 | 0.00002 | 0.17 |
| buffer leakage (nA) | hand | 0.003 | 0.003 | 0.17 | 0.003 | 0.39 |
| | bench | 0.007 | 0.004 | 0.57 | 0.004 | 1.95 |

Bold figures miss their limit. Every binding row holds on the schematic at each locked corner. A `signoff run --only spec` of a configuration with the two cells and the rows (outside the repository) passed every row's schematic item, and failed the rows themselves only because neither cell has a layout.

The hand Ron matches the bench within 2 % because it reads the same models through the tables. The hand stage model reads the DAC's delays from 32 % under the bench (ss_cold, rising edge) to 10 % over (ff_cold, falling edge). At ss the closing switch reaches its threshold late in its gate's swing, which the ramp term underrates. The hand dead times are 17 to 67 % over, because the sensing inverters switch early on their skewed thresholds, which the stage model does not see. `tests/test_sizing_dac.py` holds the hand Ron and offset against the tt bench (the case file `tests/cases/dac_tt_simulated.json`) and fails on a factor of 2 or a swapped sign.

At 22 MHz the DAC takes 1.7 µA from VDDA at tt (75.5 fC per period), and 2.9 µA at ff_hot and 29 MHz. The buffer's 100 fF takes 4 µA from VDDD at tt.

## After extraction

`signoff sim signoff/asdm.toml dac outbuf` on the extracted cells (Magic, C only) at the five locked corners, at the tree of commit bfadd62. The extracted drains and wiring double the delays of the schematic, as the open points of the schematic design foresaw.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| Ron_p / Ron_n (Ω) | 519 / 349 | 656 / 431 | 562 / 690 | 476 / 210 | 426 / 334 |
| mismatch (Ω) | 170 | 224 | −129 | 266 | 91 |
| offset (mV) | 0.43 | 0.49 | −0.28 | 0.79 | 0.27 |
| delay, Q rising / falling (ns) | 0.290 / **0.327** | **0.421** / **0.555** | **0.397** / **0.501** | 0.221 / 0.220 | 0.233 / 0.228 |
| dead time, shorter edge (ps) | 120 | 183 | 166 | 86 | 87 |
| shoot-through, worse edge (fC) | −0.061 | −0.047 | −0.031 | −0.063 | −0.053 |
| skew (ps), stretch | 37 | 134 | 104 | 1 | 5 |
| load on Q (fF) | 28.9 | 27.3 | 28.8 | 29.1 | 30.4 |
| buffer delay, rising / falling (ns) | 0.342 / 0.376 | 0.503 / 0.588 | 0.488 / 0.515 | 0.248 / 0.266 | 0.274 / 0.291 |
| buffer skew (ps) | **33.6** | **85.5** | **27.0** | 18.0 | 17.2 |
| buffer levels, worst of four (mV) | 0.0002 | 0.000001 | 0.004 | 0.00002 | 0.17 |
| buffer leakage (nA) | 0.007 | 0.004 | 0.63 | 0.004 | 2.0 |

Bold figures miss the binding rows dac_delay (0.32 ns) and outbuf_skew (25 ps); against the shares by process the DAC misses at every corner (0.327 against 0.16 ns at tt, 0.555 against 0.32 ns at ss_cold, 0.233 against 0.12 ns at ff_hot). The load on Q reads 27 to 30 fF with the DAC's own wiring, and the Schmitt trigger's bench carries 30 fF on Q for it. The loop table takes the DAC's mean delay per corner from this run.

## Attempts on the delay rows

The first drawn set (XPB 3.75 µm, XNB 1.0 µm, XNM1 and XNM2 3.25 µm) missed dac_delay_tt at 0.164 ns and dac_delay_ff at 0.1206 ns (ff_hot). Each attempt changed the named widths in a copy of the schematic and ran the DAC bench at the five corners with `signoff sim`.

| attempt | change | tt | ss (worse) | ff (worse) | load on Q, ff_hot |
|---|---|---|---|---|---|
| 0 | first set | 0.164 | 0.266 | 0.1206 | 15.3 fF |
| 1 | XNM 4.0, XPB 4.25 µm | 0.154 | 0.249 | 0.1256 | 16.8 fF |
| 2 | as 1, with XPM 3.75, XGNP 3.0, XGPN 2.5 µm | 0.158 | 0.255 | 0.1242 | 17.6 fF |
| 3 (drawn) | as 1, with XNB 1.5 µm | 0.156 | 0.252 | 0.1138 | 17.6 fF |
| 4 | XNM 3.75, XPB 4.0, XNB 1.5, XGNP 3.0 µm | 0.163 | 0.263 | 0.1190 | 17.0 fF |

Attempt 1 speeds the falling edge but slows the rising one at ff, where the heavier Q edge of the stand-in shows. A wider XNB in attempt 3 opens the NMOS switch sooner and recovers it.

## Crossings outside CI

`make decision` runs the DAC and buffer benches, with the Schmitt trigger's, on the extracted cells at the crossings that the locked corners leave out (`benches/decision/decision.toml`, `signoff sim`, not a sign-off), at the tree of commit bfadd62. The DAC delay here is D's mid-swing less Q's, on each edge.

| figure | ss, 1.98 V, -40 °C | ff, 1.62 V, 125 °C | ss, 1.62 V, -40 °C, low passives | ss, 1.62 V, 125 °C, low passives | ff, 1.98 V, 125 °C, high passives | tt, 1.62 V | tt, 1.98 V |
|---|---|---|---|---|---|---|---|
| mismatch (Ω) | 381 | −37 | 225 | −129 | 91 | 80 | 219 |
| offset (mV) | 0.83 | −0.11 | 0.66 | −0.38 | 0.20 | 0.20 | 0.55 |
| DAC delay, worse edge (ns) | 0.316 | 0.326 | **0.537** | **0.483** | 0.239 | **0.424** | 0.268 |
| dead time, shorter edge (ps) | 120 | 116 | 184 | 166 | 87 | 148 | 102 |
| buffer delay, worse edge (ns) | 0.341 | 0.420 | 0.588 | 0.515 | 0.291 | 0.498 | 0.305 |
| buffer skew (ps) | 23.5 | **78.2** | **85.5** | **27.0** | 17.2 | **91.7** | 3.8 |

Bold figures miss the binding rows. The DAC and the buffer are slowest at 1.62 V, where the NMOS switch and the buffer's long input pfet see the least gate drive.

## Power-up

`benches/decision/dac_powerup.spice` powers the extracted DAC in both orders at the five locked corners (`make decision`, tree of commit bfadd62). In the first order VREFP, VREFN and VCM come up in 10 ns and VDDA ramps from 0 over 1 µs. In the second VDDA comes up first and the references ramp over 1 µs. Each order runs with Q held high and low. VDDD feeds only the buffer, which has no path to the DAC, so it is not in the deck. Junctions are read as voltages across them, a positive figure being a forward bias.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot |
|---|---|---|---|---|---|
| references first: peak current into VDDA (µA) | 0.96 | 0.95 | 1.69 | 0.98 | 2.15 |
| references first: charge into VDDA before it starts (fC) | 9.7 | 5.8 | 14.8 | 6.8 | 19.8 |
| VDDA first: peak current into VDDA over the references' ramp (nA) | 27.3 | 38.6 | 13.1 | 24.0 | none |
| D above the n-well of XSP (mV), references / VDDA first | 0 / 22.6 | 1.5 / 14.7 | 0 / 20.3 | 0 / 13.1 | 0 / 22.7 |
| n-well of XSP above the substrate (mV) | 0 | 0 | 0 | 0 | 0 |
| driver p+ drain above VDDA (mV), references / VDDA first | **446** / 7 | **416** / 13 | **398** / 1 | **449** / 4 | **321** / 12 |
| n+ node below VSS (mV), worse order | 30 | 53 | 23 | 39 | 18 |

At ff_hot VDDA supplies current over the whole ramp, so nothing flows into it. The bound we hold is 5 µA peak and 100 fC per power-up into VDDA, which even 1 pF on an unpowered VDDA would turn into under 0.1 V. The VREFP switch never forward-biases: D stays within 23 mV of VREFP, and its n-well sits on VREFP, above the substrate. The current into VDDA in the first order is displacement current through the PMOS switch's gate while VREFP steps up in 10 ns. The same step kicks GP, which floats on the unpowered drivers, up to 0.45 V above VDDA, so the drains of XPB and XPK (p+ in the VDDA n-well) are forward-biased by that much for a few nanoseconds. It is well inside the bound, under a diode's turn-on, and it shrinks as the references rise more slowly.

## Open points

- After extraction the DAC misses dac_delay at ss (0.555 and 0.501 ns) and the shares by process everywhere, and the buffer misses outbuf_skew at tt and ss. Both are listed in signoff/pending.
- dac_skew (stretch) reads 104 to 134 ps at ss: the falling edge waits on PMOS pull-ups and on the NMOS switch at 1.62 V. At the ss carrier of about 17 MHz that is about 2 mV of offset at OUT, and it varies as fc(v), so it adds a little even-order distortion.
- The forward-biased driver drain at power-up with a fast reference step.
- With its 52 to 177 ps edges, D switches slower than the 0.1 ns ideal edge of the OTA's integrator bench, which should lower the kick at X, but this was not measured. With Cff doubled to 44 fF by the loop table the kick must be measured again in the core.

## Runs behind the figures

The schematic figures come from `signoff sim` of a copy of the sign-off configuration outside the repository, with the two cells as schematics only, run with `--schematic -j 2` at the five corners on the work tree that became commit 18570d3. The attempts ran on copies of the DAC schematic with the named widths changed. The probe of the buffer's input pfet at 0.15 µm was a schematic run of a two-inverter prototype at ff_hot with (1.62, 1.98) V. The extracted figures, the crossings and the power-up come from `signoff sim` of `signoff/asdm.toml` and of `benches/decision/decision.toml` at the tree of commit bfadd62.
