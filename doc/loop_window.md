## Loop window

The carrier of the modulator is set by RC·Vth, and the loop delay d lowers it while the feedforward zero τz = R·Cff raises it again. We estimate the zero-input carrier as

    fc = 1 / (4 (RC·Vth + d - τz))

and compare it with eq. (10), fc = 1/(4·RC·Vth), and the mean carrier fc·(1 - A²/2) at A = 0.7 with eq. (24). For an ideal integrator with a delay that is equal on both edges the estimate is exact, because the overshoot during d and the Cff step add the same span to both ramps. `python -m liclayout.sizing.loop` evaluates it at every locked corner and at the three crossings of slow transistors with low passives and fast transistors with high passives. It prints the tables below and every missed row, and exits non-zero on a miss unless it is given `--report`.

The inputs are:

- Vth = 4/18 = 0.2222 from the 7:4:7 threshold string, and Vfs = 0.5 V.
- R, C and Cff of the integrator's cells (lic_res_xhigh_po_w1p41_l9p64_s7_d1, lic_cap_mim_m3_1_w7p75_l7p75_r2_c2 and lic_cap_mim_m3_1_w2p2_l2p2_r1_c2), simulated with the kit's combined models at typical, high and low passives and at -40, 27 and 125 °C by `make passives`, which writes the committed table `liclayout/sizing/tables/passives.csv`.
- The loop delay d = OTA lag + comparator + latch, drivers, non-overlap and switch, from `liclayout/sizing/delays.toml`, where every value names its source.

| passives | R at 27 °C | C | Cff |
|---|---|---|---|
| typical | 99.97 kΩ | 0.4993 pF | 22.09 fF |
| high | 114.94 kΩ | 0.5702 pF | 26.66 fF |
| low | 85.00 kΩ | 0.4337 pF | 18.10 fF |

C and Cff agree with the architecture's figures to 0.14 % or better. R reads 0.21 to 0.27 % above them, which is more than their rounding, and we have not found the cause. The simulated R moves by less than 0.2 % between -40 and 125 °C, because ngspice drops the coefficient that the model declares on the xhigh_po body.

Each corner is given in two passive views:

- In the sign-off view R, C and Cff are taken as ngspice computes them at the corner's temperature, which is what signoff simulates.
- In the declared tc view R at 27 °C is multiplied by 1.17 at -40 °C and by 0.78 at 125 °C, the coefficient that the model declares, and RC and τz scale with it.

The delay file holds two sets of OTA lags. The first is ota_int.lag_ns of the extracted OTA in its sign-off run at 1a44dbc, with an ideal bias rising as T/300 K. The second is the same deck rerun with the bias of the planned beta multiplier (T/R of res_high_po), as given in the architecture's delay table. The comparator figures are from the comparator probe on kit devices, and the latch, driver, non-overlap and switch figures are the architecture's estimate. Neither has been simulated on our own Schmitt trigger yet, so the table must be rerun when its bench reports delays. A crossing takes the delays of the locked corner with its process and temperature, which is pessimistic for the slow-transistor crossings, because their low res_high_po raises the bias current.

### Rows

| row | limit | where it is held |
|---|---|---|
| fc | 10 to 40 MHz | every corner, view and delay set |
| fc_theory | eq. (10) error ≤ 25 % | every corner, view and delay set |
| fmean_theory | eq. (24) error ≤ 25 % at A = 0.7 | every corner, view and delay set |
| mim_halved | fc above 40 MHz with C halved | ff_cold and ff_hot, both views and delay sets |
| cff_step | 2·Vfs·Cff/C inside the window 2·Vh | every corner |

The limits of the first three rows are read from the specification's table. With the MiM array halved, Cff and τz stay as drawn and the OTA lag grows by a factor of 1.25, because β falls from 0.75 to 0.6. A row that has no point to check is a miss.

### Columns

| column | meaning |
|---|---|
| RC | R·C of the view |
| τz | R·Cff of the view |
| d | OTA lag plus comparator plus latch, drivers, non-overlap and switch |
| d - τz | the residual delay after the zero's advance |
| fc eq. (10) | 1/(4·RC·Vth) |
| fc | the estimate above |
| eq. (10) error | 100·abs(fc - fc eq. (10))/fc eq. (10) |
| eq. (24) error | the same for the mean carrier at A = 0.7 |
| MiM halved fc | the estimate with C/2, the same τz and 1.25 times the OTA lag |
| Cff step | 2·Vfs·Cff/C, the step of INT at each decision, against a window of 222.2 mV |

In this estimate the eq. (24) error equals the eq. (10) error, because both carriers carry the same factor 1 - A²/2. The two rows part only in the tone bench, where a delay that follows the ramp slope and the DAC kick move the mean carrier.

### Results

The tables were printed by `python -m liclayout.sizing.loop --model --report` at commit 9d7d084.

OTA lag with the T/300 K bias:

| corner | view | RC (ns) | τz (ns) | d (ns) | d - τz (ns) | fc eq. (10) (MHz) | fc (MHz) | eq. (10) error (%) | eq. (24) error (%) | MiM halved fc (MHz) | Cff step (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | sign-off | 49.91 | 2.21 | 2.65 | 0.44 | 22.5 | 21.7 | 3.8 | 3.8 | 39.4 | 44.2 |
| ss_cold | sign-off | 65.52 | 3.06 | 3.62 | 0.56 | 17.2 | 16.5 | 3.7 | 3.7 | 30.3 | 46.8 |
| ss_hot | sign-off | 65.43 | 3.06 | 3.19 | 0.13 | 17.2 | 17.0 | 0.9 | 0.9 | 32.4 | 46.8 |
| ff_cold | sign-off | 36.86 | 1.54 | 2.47 | 0.93 | 30.5 | 27.4 | 10.2 | 10.2 | 46.1 | 41.7 |
| ff_hot | sign-off | 36.80 | 1.54 | 2.19 | 0.65 | 30.6 | 28.3 | 7.4 | 7.4 | 49.4 | 41.7 |
| ss_low_passives_cold | sign-off | 36.86 | 1.54 | 3.62 | 2.08 | 30.5 | 24.3 | 20.3 | 20.3 | 37.9 | 41.7 |
| ss_low_passives_hot | sign-off | 36.80 | 1.54 | 3.19 | 1.65 | 30.6 | 25.4 | 16.8 | 16.8 | 41.3 | 41.7 |
| ff_high_passives_hot | sign-off | 65.43 | 3.06 | 2.19 | -0.87 | 17.2 | 18.3 | 6.4 | 6.4 | 37.2 | 46.8 |
| tt | declared tc | 49.91 | 2.21 | 2.65 | 0.44 | 22.5 | 21.7 | 3.8 | 3.8 | 39.4 | 44.2 |
| ss_cold | declared tc | 76.68 | 3.59 | 3.62 | 0.03 | 14.7 | 14.6 | 0.2 | 0.2 | 27.9 | 46.8 |
| ss_hot | declared tc | 51.12 | 2.39 | 3.19 | 0.80 | 22.0 | 20.6 | 6.6 | 6.6 | 36.8 | 46.8 |
| ff_cold | declared tc | 43.13 | 1.80 | 2.47 | 0.67 | 26.1 | 24.4 | 6.5 | 6.5 | 42.7 | 41.7 |
| ff_hot | declared tc | 28.76 | 1.20 | 2.19 | 0.99 | 39.1 | 33.9 | 13.4 | 13.4 | 55.5 | 41.7 |
| ss_low_passives_cold | declared tc | 43.13 | 1.80 | 3.62 | 1.82 | 26.1 | 21.9 | 16.0 | 16.0 | 35.6 | 41.7 |
| ss_low_passives_hot | declared tc | 28.76 | 1.20 | 3.19 | 1.99 | 39.1 | 29.8 | 23.7 | 23.7 | 45.5 | 41.7 |
| ff_high_passives_hot | declared tc | 51.12 | 2.39 | 2.19 | -0.20 | 22.0 | 22.4 | 1.8 | 1.8 | 43.1 | 46.8 |

OTA lag with the T/R bias:

| corner | view | RC (ns) | τz (ns) | d (ns) | d - τz (ns) | fc eq. (10) (MHz) | fc (MHz) | eq. (10) error (%) | eq. (24) error (%) | MiM halved fc (MHz) | Cff step (mV) |
|---|---|---|---|---|---|---|---|---|---|---|---|
| tt | sign-off | 49.91 | 2.21 | 2.65 | 0.44 | 22.5 | 21.7 | 3.8 | 3.8 | 39.4 | 44.2 |
| ss_cold | sign-off | 65.52 | 3.06 | 3.84 | 0.78 | 17.2 | 16.3 | 5.1 | 5.1 | 29.3 | 46.8 |
| ss_hot | sign-off | 65.43 | 3.06 | 3.58 | 0.52 | 17.2 | 16.6 | 3.5 | 3.5 | 30.5 | 46.8 |
| ff_cold | sign-off | 36.86 | 1.54 | 2.19 | 0.65 | 30.5 | 28.3 | 7.4 | 7.4 | 49.3 | 41.7 |
| ff_hot | sign-off | 36.80 | 1.54 | 2.05 | 0.51 | 30.6 | 28.8 | 5.9 | 5.9 | 51.1 | 41.7 |
| ss_low_passives_cold | sign-off | 36.86 | 1.54 | 3.84 | 2.30 | 30.5 | 23.8 | 21.9 | 21.9 | 36.4 | 41.7 |
| ss_low_passives_hot | sign-off | 36.80 | 1.54 | 3.58 | 2.04 | 30.6 | 24.5 | 20.0 | 20.0 | 38.2 | 41.7 |
| ff_high_passives_hot | sign-off | 65.43 | 3.06 | 2.05 | -1.01 | 17.2 | 18.5 | 7.5 | 7.5 | 38.2 | 46.8 |
| tt | declared tc | 49.91 | 2.21 | 2.65 | 0.44 | 22.5 | 21.7 | 3.8 | 3.8 | 39.4 | 44.2 |
| ss_cold | declared tc | 76.68 | 3.59 | 3.84 | 0.25 | 14.7 | 14.5 | 1.5 | 1.5 | 27.0 | 46.8 |
| ss_hot | declared tc | 51.12 | 2.39 | 3.58 | 1.19 | 22.0 | 19.9 | 9.5 | 9.5 | 34.4 | 46.8 |
| ff_cold | declared tc | 43.13 | 1.80 | 2.19 | 0.39 | 26.1 | 25.1 | 3.9 | 3.9 | 45.4 | 41.7 |
| ff_hot | declared tc | 28.76 | 1.20 | 2.05 | 0.85 | 39.1 | 34.5 | 11.7 | 11.7 | 57.7 | 41.7 |
| ss_low_passives_cold | declared tc | 43.13 | 1.80 | 3.84 | 2.04 | 26.1 | 21.5 | 17.5 | 17.5 | 34.2 | 41.7 |
| ss_low_passives_hot | declared tc | 28.76 | 1.20 | 3.58 | 2.38 | 39.1 | 28.5 | 27.1 | 27.1 | 41.8 | 41.7 |
| ff_high_passives_hot | declared tc | 51.12 | 2.39 | 2.05 | -0.34 | 22.0 | 22.7 | 3.1 | 3.1 | 44.4 | 46.8 |

Every row holds everywhere except at one point. At the ss, 125 °C crossing with low passives, with the declared coefficient and the T/R lags, fc reads 27.1 % from eq. (10) and from eq. (24), against 25 %. This is the listed miss liclayout:miss:loop_crossing_eq10, and its two test cases are kept as strict expected failures. With the T/300 K lags the same point reads 23.7 %. The comparator plus latch delay at ss is the lever, as the architecture states, so the miss must be read again once the Schmitt trigger's bench gives its delay.

The tightest other figures are the least fc of 14.5 MHz (ss_cold, declared tc), the greatest of 34.5 MHz (ff_hot, declared tc), and the least halved-MiM fc at a locked ff corner of 42.7 MHz (ff_cold, declared tc, T/300 K lags). The Cff step is 41.7 to 46.8 mV against the 222.2 mV window.

### Behavioural model

The table was compared once with the event-exact model of the behavioural reference, with an ideal integrator 1/(s·RC), the thresholds ±Vth, the delay d and the feedback 1 + s·τz. The carrier is counted over 40 periods after 2, and the mean carrier over two periods of a 200 kHz tone at A = 0.7 after one:

| corner | view | delays | fc table (MHz) | fc model (MHz) | difference (%) | mean carrier table (MHz) | mean carrier model (MHz) | difference (%) |
|---|---|---|---|---|---|---|---|---|
| tt | sign-off | T/300 K bias | 21.676 | 21.676 | -3.8e-13 | 16.366 | 16.349 | -0.1 |
| ss_low_passives_hot | sign-off | T/300 K bias | 25.425 | 25.425 | +3.3e-13 | 19.196 | 19.172 | -0.13 |
| tt | declared tc | T/300 K bias | 21.676 | 21.676 | -3.8e-13 | 16.366 | 16.349 | -0.1 |
| ss_low_passives_hot | declared tc | T/300 K bias | 29.833 | 29.833 | +5.8e-13 | 22.524 | 22.492 | -0.14 |
| tt | sign-off | T/R bias | 21.676 | 21.676 | -3.8e-13 | 16.366 | 16.349 | -0.1 |
| ss_low_passives_hot | sign-off | T/R bias | 24.455 | 24.455 | +3.1e-13 | 18.464 | 18.422 | -0.23 |
| tt | declared tc | T/R bias | 21.676 | 21.676 | -3.8e-13 | 16.366 | 16.349 | -0.1 |
| ss_low_passives_hot | declared tc | T/R bias | 28.506 | 28.506 | +3.3e-13 | 21.522 | 21.491 | -0.14 |

The carrier agrees to rounding because the estimate is exact for this loop, so the comparison checks that R, C, Vth, d and τz enter the table with the right factors and signs. The tests hold the carrier within 0.5 % at tt and at the ss, 125 °C crossing in both views and delay sets, and the halved carrier at ff_hot, and at tt they show that a sign error of τz or a factor of 2 in fc lies more than ten times outside that tolerance. The mean carrier is held within 1 % at tt in the sign-off view and at the crossing in the declared tc view, both with the T/R lags. The model leaves out the finite OTA gain, a delay that follows the ramp slope, the DAC kick at X and the comparators' offsets.
