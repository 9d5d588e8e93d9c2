# Schmitt trigger

The modulator's decision element is two continuous-time comparators on the taps of a resistor string and an SR latch, as in a 555 timer. The upper comparator sets the latch when INT rises through the upper tap, and the lower one resets it when INT falls through the lower tap. Without mismatch the hysteresis is the tap difference, so Vth is a resistor ratio. Mismatch in the comparators' minimum-size loads and mirrors moves each trip point by a large fraction of the window, so Vth differs widely from chip to chip. `xschem/schmitt.sch` is the schematic, `liclayout/sizing/schmitt.py` the hand analysis, `liclayout/layout/schmitt.py` the placement table for the shared placer, and `xschem/tb/tb_schmitt.sch` the bench. The feedback DAC and the output buffer that follow it are described in the note DAC and output buffer.

| port | direction | use |
|---|---|---|
| INT | in | integrator output, 0.79 to 1.01 V in normal operation |
| VREFP | in | top of the threshold string, 1.4 V |
| VREFN | in | bottom of the threshold string, 0.4 V |
| IBIAS | in | 2.5 µA at 300 K sunk into the tail mirror's diode, rising as T/300 K |
| Q | out | high after INT rose through the upper tap, so D goes to VREFP; drives the DAC |
| QB | out | its complement; drives the output buffer |
| VDDA | supply | 1.62 to 1.98 V |
| VSS | supply | ground and the p-tap guard ring |

## Circuit

- Threshold string. XRB, XRM and XRT are xhigh_po serpentines of 7, 4 and 7 segments of 0.69 × 9 µm (511 kΩ, 1.96 µA from the references). The taps sit at 7/18 and 11/18 of VREFP - VREFN, 0.789 and 1.011 V, so Vth = 4/18 = 0.222. Each tap is bypassed to VSS by a 5 × 5 MiM array of 4 µm units (0.86 pF).
- Tails. XBN mirrors IBIAS into two tails of four units (10 µA at tt), one per comparator.
- Comparators. Each has an nfet_01v8_lvt pair of four 1 × 0.5 µm fingers a side (XPU, XPL) with single-finger 0.42 × 0.15 µm pfet diode loads. XM5 mirrors the N1 diode four times into O. XM6 mirrors the N2 diode once into the nfet diode XM7 on N3, and XM8 mirrors N3 four times back into O. The upper comparator takes INT on the N1 side and its tap on the N2 side, and the lower one the other way round, so both make O rise at their decision.
- Detectors. O is a high-gain node whose balance is at the voltage of the N3 diode. XM9, two units of the N3 diode's size with its gate on O, pulls SB down against XM10, two units of the N2 diode's size. At the balance both carry the same current, so SB trips where O crosses N3, and no inverter threshold enters the trip point. A first version with an inverter on O tripped 7 mV early at ss_cold and 12 mV late at ff_hot in our schematic probe, as the inverter's threshold follows VDDA. Without mismatch, the detector holds the extracted trip within 2.2 mV of its tap at every corner.
- Latch and buffers. SB and RB drive a NAND latch of 2 µm devices. Q is QBI through an inverter, and QB is Q through a second inverter (each 0.84 µm nfet, 1.68 µm pfet), so that both edges of QB, and so of OUT, follow Q and the DAC by the same inverter. Taken from QI, QB led Q by one NAND on one edge and lagged it on the other, which shortened OUT's high time against D's by 177 ps at tt in the design review's closed loop.

No switch ever passes a tap voltage. Each tap reaches only its own comparator's gate, the string and its bypass array, which `tests/test_decision_blocks.py` checks on the netlist.

Two changes from the plan, both from simulation of the drawn circuit:

- The mirrors and detectors are single minimum devices, not the two-finger units of the mirror primitive. With the primitive's units the diode nodes carried twice the capacitance, and the schematic's delay at tt read 1.55 ns against 1.27 ns with single devices.
- The idle current is set by the tail and the N3 branch only. When INT is away from a tap, O sits at a rail and XM5 or XM8 carries no current, so the four-unit output mirrors cost current only around a decision. Four units in place of two, with the larger latch, cut the extracted delay at tt from 3.67 to 3.06 ns. The idle current rose from 41.8 to 48.2 µA, and how the 6.4 µA divide among the devices was not measured.

## Sizing by hand analysis

`python -m liclayout.sizing.schmitt` prints the drawn sizes and the hand predictions per corner, and `--derive` sizes from the targets first. A test holds `derive()` equal to the drawn sizes and every derived cell equal to the schematic's.

1. String: the fewest equal units, bottom and top alike, whose middle share is within 1.5 % of Vth = 0.22. That is 7:4:7.
2. Segment: the shortest whole-micron 0.69 µm segment whose string draws no more than 2 µA from 1 V, which is 9 µm.
3. Bypass: a comparator's kick of 20 fF per volt of tail swing (0.2 V) must stay under 5 % of Vh, which needs 0.72 pF. The square array of whole-micron units with the least area that reaches it is 5 × 5 units of 4 µm (1303 µm² with its dummy ring), and the kick reads 4.65 mV, 4.2 % of Vh.
4. Tail: the most bias units whose idle current (both tails and both N3 branches) stays under the supply budget's ff_hot share of 57 µA, which is four. The delay targets are not met by any tail that the budget allows, so the budget sets it.
5. Pair: the narrowest pair of four fingers a side that keeps gm/Id at 14/V or more at every corner, because a wider pair adds drain capacitance on N1 and N2 and gate load on INT faster than it adds gm. That is 1 µm fingers at L = 0.5 µm (W/L = 8 a side).

The delay model adds, for INT crossing a tap on a 9 V/µs ramp: the lag of N1 and N3 (C/gm of their diodes), the lag of O (its C over the output conductance of the pull-up and pull-down units), the detector swinging SB by half the supply with its units' current, and three gate delays for the latch and buffer. Node capacitances come from the extracted layout (12 fF on the diode nodes, 9 fF on O, 10 fF on SB, 25 fF on the latch nodes).

| corner | tail (µA) | pair gm/Id (1/V) | tail drain at the lower trip, hand (V) | headroom, hand (mV) | idle current, hand (µA) | delay at 9 V/µs, hand (ns) |
|---|---|---|---|---|---|---|
| tt | 10.00 | 19.0 | 0.242 | 116 | 40.0 | 1.93 |
| ss_cold | 7.77 | 22.8 | 0.187 | 84 | 31.1 | 2.30 |
| ss_hot | 13.27 | 14.8 | 0.248 | 86 | 53.1 | 1.79 |
| ff_cold | 7.77 | 22.9 | 0.239 | 136 | 31.1 | 2.18 |
| ff_hot | 13.27 | 15.0 | 0.302 | 142 | 53.1 | 1.67 |

The hand headroom of the lower comparator's tail at ss_cold, 84 mV, is under the 100 mV that the plan asks for. The bench shows the lower threshold at 0.7886 V there, 0.3 mV from its tap, so the tail still holds the pair's current.

## Figures after extraction

`signoff sim signoff/asdm.toml schmitt` on the extracted cell (Magic, C only) at the five locked corners, at commit 0cfc169, with Q loaded by 30 fF (the DAC's input with its wiring, as the DAC bench reads it) and QB by 15 fF. The bias is the ideal T/300 K source of the OTA's benches.

| figure | tt | ss_cold | ss_hot | ff_cold | ff_hot | row |
|---|---|---|---|---|---|---|
| upper threshold (V) | 1.0107 | 1.0115 | 1.0114 | 1.0095 | 1.0090 | 1.001 to 1.021 |
| lower threshold (V) | 0.7894 | 0.7886 | 0.7887 | 0.7906 | 0.7911 | 0.779 to 0.799 |
| offset, upper / lower (mV) | -0.47 / -0.49 | 0.33 / 0.31 | 0.27 / 0.23 | -1.57 / -1.61 | -2.15 / -2.20 | ±5 |
| Vth | 0.2213 | 0.2229 | 0.2227 | 0.2190 | 0.2179 | 0.2111 to 0.2333 |
| delay rising, 2.3 V/µs (ns) | 4.36 | 5.69 | 4.61 | 4.13 | 3.12 | ≤ 3.1 |
| delay falling, 2.3 V/µs (ns) | 4.66 | 5.90 | 5.01 | 3.99 | 2.46 | ≤ 3.1 |
| delay rising, 9 V/µs (ns) | 2.94 | 3.74 | 3.23 | 2.63 | 2.28 | ≤ 1.55 |
| delay falling, 9 V/µs (ns) | 3.27 | 4.06 | 3.63 | 2.86 | 2.56 | ≤ 1.55 |
| delay rising, 13 V/µs (ns) | 2.72 | 3.43 | 2.99 | 2.42 | 2.12 | ≤ 1.55 |
| delay falling, 13 V/µs (ns) | 3.06 | 3.85 | 3.39 | 2.68 | 2.41 | ≤ 1.55 |
| delay rising, 24 V/µs (ns) | 2.40 | 3.03 | 2.66 | 2.13 | 1.90 | ≤ 1.55 |
| delay falling, 24 V/µs (ns) | 2.82 | 3.62 | 3.08 | 2.52 | 2.21 | ≤ 1.55 |
| QB after Q, one edge less the other (ps) | -2.2 | -10.6 | 28.1 | -19.8 | 10.7 | ±25 |
| idle current (µA) | 48.2 | 31.1 | 65.0 | 40.1 | 81.5 | ≤ 57 |
| average current over the ramps (µA) | 57.9 | 38.5 | 73.8 | 50.3 | 94.8 | printed |
| INT load (fF) | 38.6 | 38.7 | 39.2 | 37.9 | 38.6 | printed |
| lower tail node at its trip (V) | 0.197 | 0.141 | 0.200 | 0.198 | 0.258 | printed |

Delays are taken from INT crossing the tap, so a trip offset moves them. The falling decision is 0.2 to 0.4 ns slower than the rising one at the zero-input ramps. Its detector node RB carries 22 fF against 6 fF on SB, because RB's route crosses the latch. The placement and routing move these figures by a few tenths of a nanosecond: taking QB from Q at first slowed the falling delay at tt from 3.29 to 3.84 ns through new routes of QBI and RB, and swapping the two buffers in the placement table brought it back to 3.27 ns.

The hand delay reads 0.55 to 0.83 of the extracted rising delay at 9 V/µs, and the hand idle current 0.65 to 1.0 of the bench's. The O lag is the weakest term: the tables' gds/Id of 5 µm devices gives three times the output conductance that the extracted node shows. `tests/test_sizing_schmitt.py` holds the tt figures within a factor of 2 and the hand thresholds within 10 mV of the bench's.

### Attempts on the delay

The delay budget of the plan (1.05, 1.55 and 0.75 ns at tt, ss and ff) came from a probe without wiring or drain junctions. Our own probe of the same circuit without them gave 1.1 to 1.8 ns at tt for the variants below, and the extracted layout adds 10 fF on every node. Each attempt was run on the extracted layout at tt unless it says otherwise.

| attempt | rising at 9 V/µs, tt | idle current at tt | outcome |
|---|---|---|---|
| two-unit output mirrors, two-finger mirror units of the primitive | 3.67 ns | 41.8 µA | first layout |
| four-unit output mirrors, 2 µm latch, tail mirror moved out of the latch | 2.73 ns | 48.2 µA | drawn, then QB taken from Q (2.94 ns) |
| detectors of four units | 2.73 ns | 48.2 µA | no gain, the O node carries their gates |
| tail of eight units | 2.11 ns | 96.0 µA | twice the current for 23 % |
| a 50 to 200 kΩ resistor from O to N3 (probe with 10 fF nodes) | 3.53 to 3.79 ns against 4.37 | | offsets grow to 12 mV at ff_hot |
| a pfet that adds one pull-up unit to O once SB falls (probe) | 4.39 ns against 4.37 | | no gain |
| the opposite polarity, where O rests at VDDA and idles at the tail current (probe) | | | trip offsets of 11 to 58 mV |

The delay rows therefore stand as listed misses. The loop cancels most of the delay with a larger Cff, as the next section shows.

## Loop window

The carrier of the modulator is set by RC·Vth, and the loop delay d lowers it while the feedforward zero τz = R·Cff raises it again. We estimate the zero-input carrier as

    fc = 1 / (4 (RC·Vth + d - τz))

and compare it with eq. (10), fc = 1/(4·RC·Vth), and the mean carrier fc·(1 - A²/2) at A = 0.7 with eq. (24). For an ideal integrator with a delay that is equal on both edges the estimate is exact. With unequal delays the duty cycle stays exact and the carrier takes the mean of the two. `python -m liclayout.sizing.loop` (or `make loop`) evaluates it at every locked corner and at the three crossings of slow transistors with low passives and fast transistors with high passives, prints the tables, picks Cff and exits non-zero on a miss unless it is given `--report`.

The inputs are:

- Vth = 4/18 = 0.2222 from the string, and Vfs = 0.5 V.
- R, C and Cff of the integrator's cells, simulated with the kit's combined models at typical, high and low passives and at -40, 27 and 125 °C by `make passives`, which writes the committed table `liclayout/sizing/tables/passives.csv`.
- The loop delay d = OTA lag + Schmitt trigger (tap to Q) + DAC (Q to D), from `liclayout/sizing/delays.toml`, where every value names its source. The Schmitt trigger figure is the mean of its rising and falling delays at the corner's zero-input ramp (9 V/µs at tt and ss, 13 V/µs at ff) from the extracted run above, and the DAC figure the mean of its two edges from the DAC bench on the extracted DAC.

| passives | R at 27 °C | C | Cff of 2 units |
|---|---|---|---|
| typical | 99.97 kΩ | 0.4993 pF | 22.09 fF |
| high | 114.94 kΩ | 0.5702 pF | 26.66 fF |
| low | 85.00 kΩ | 0.4337 pF | 18.10 fF |

Each corner is given in two passive views. In the sign-off view R, C and Cff are taken as ngspice computes them at the corner's temperature, which is what signoff simulates. In the declared tc view R at 27 °C is multiplied by 1.17 at -40 °C and by 0.78 at 125 °C, the coefficient that the model declares. The delay file also holds two sets of OTA lags, the extracted OTA with the ideal T/300 K bias and the same deck with the bias of the planned beta multiplier (T/R of res_high_po). A crossing takes the delays of the locked corner with its process and temperature, which is pessimistic for the slow-transistor crossings, because their low res_high_po raises the bias current.

### Cff

The code takes the Cff, in 2.2 µm units, whose greatest eq. (10) error over every point (both views, both lag sets) is least. A larger Cff advances the slow transistors with low passives and over-advances the fast ones with high passives.

| Cff units | 1 | 2 | 3 | 4 | 5 | 6 |
|---|---|---|---|---|---|---|
| greatest eq. (10) error (%) | 43.5 | 40.3 | 36.7 | 32.7 | 37.9 | 61.4 |

Four units (44 fF, τz = 4.4 ns at tt) are least, against the two units (22 fF) of the plan. The review's closed loop asks for more still, as below. The step of INT at a decision doubles to 84 to 94 mV, still inside the 222 mV window, and the charge that Cff throws into X doubles with it, which the integrator bench of the core must show the OTA absorbs. `tests/test_sizing_loop.py` holds the drawn Cff equal to the chosen one.

### Table with the T/300 K lags

| corner | view | RC (ns) | τz (ns) | d (ns) | d - τz (ns) | fc eq. (10) (MHz) | fc (MHz) | eq. (10) error (%) | MiM halved fc (MHz) | Cff step (mV) |
|---|---|---|---|---|---|---|---|---|---|---|
| tt | sign-off | 49.91 | 4.42 | 4.81 | 0.39 | 22.5 | 21.8 | 3.4 | 39.8 | 88.5 |
| ss_cold | sign-off | 65.52 | 6.13 | 6.06 | -0.07 | 17.2 | 17.3 | 0.5 | 32.8 | 93.5 |
| ss_hot | sign-off | 65.43 | 6.12 | 5.12 | -1.00 | 17.2 | 18.5 | 7.4 | 38.0 | 93.5 |
| ff_cold | sign-off | 36.86 | 3.08 | 4.34 | 1.26 | 30.5 | 26.4 | 13.4 | 43.5 | 83.5 |
| ff_hot | sign-off | 36.80 | 3.07 | 3.79 | 0.72 | 30.6 | 28.1 | 8.1 | 48.7 | 83.5 |
| ss_low_passives_cold | sign-off | 36.86 | 3.08 | 6.06 | 2.98 | 30.5 | 22.4 | 26.7 | 33.4 | 83.5 |
| ss_low_passives_hot | sign-off | 36.80 | 3.07 | 5.12 | 2.05 | 30.6 | 24.4 | 20.0 | 38.8 | 83.5 |
| ff_high_passives_hot | sign-off | 65.43 | 6.12 | 3.79 | -2.33 | 17.2 | 20.5 | 19.1 | 47.5 | 93.5 |
| tt | declared tc | 49.91 | 4.42 | 4.81 | 0.39 | 22.5 | 21.8 | 3.4 | 39.8 | 88.5 |
| ss_cold | declared tc | 76.68 | 7.17 | 6.06 | -1.11 | 14.7 | 15.7 | 7.0 | 31.9 | 93.5 |
| ss_hot | declared tc | 51.12 | 4.78 | 5.12 | 0.34 | 22.0 | 21.4 | 2.9 | 39.5 | 93.5 |
| ff_cold | declared tc | 43.13 | 3.60 | 4.34 | 0.74 | 26.1 | 24.2 | 7.2 | 42.2 | 83.5 |
| ff_hot | declared tc | 28.76 | 2.40 | 3.79 | 1.39 | 39.1 | 32.1 | 17.9 | 50.9 | 83.5 |
| ss_low_passives_cold | declared tc | 43.13 | 3.60 | 6.06 | 2.46 | 26.1 | 20.8 | 20.4 | 32.6 | 83.5 |
| ss_low_passives_hot | declared tc | 28.76 | 2.40 | 5.12 | 2.72 | 39.1 | 27.4 | 29.9 | 40.2 | 83.5 |
| ff_high_passives_hot | declared tc | 51.12 | 4.78 | 3.79 | -0.99 | 22.0 | 24.1 | 9.6 | 49.9 | 93.5 |

In this estimate the eq. (24) error equals the eq. (10) error. The table with the T/R lags is printed by the command. Every locked corner holds every row in both views and both lag sets: the eq. (10) error is 13.4 % at most, and with the MiM array halved fc reaches 42.2 MHz or more at both ff corners, so the planted fault is caught. The slow-transistor crossings with low passives miss the eq. (10) and eq. (24) rows: 26.7 % (sign-off view) and 29.9 % (declared coefficient) with the T/300 K lags, and 28.1 % and 32.7 % with the T/R lags. They stand as the listed miss liclayout:miss:loop_crossing_eq10. The comparator at ss is the lever, as the plan says, and it is 3.9 ns against the 1.5 ns that would close it.

The fresh review of the decision path ran the four extracted blocks in a closed loop and found that Cff advances the decisions by only about 0.8·R·Cff, because the kick at X lets Rin and Rfb carry part of its charge. In that loop 44 fF reads -10.6 % at tt where the table reads 3 %, and about 59 fF (56.5 to 64 fF) closes every case with the T/R bias, none with the T/300 K bias. The first-order table therefore picks Cff low. The core must take Cff from its own closed-loop carrier bench on the drawn bias (liclayout:review:cff_closed_loop).

The rows are held just inside and just outside each limit by the tests, and the table is compared with the event-exact behavioural model run with the same delay and zero at tt and at the ss, 125 °C crossing (fc within 0.5 %, the mean carrier within 1 %). The model leaves out the finite OTA gain, a delay that follows the ramp slope, the DAC kick at X and the comparators' offsets.

## Crossings and power-up, outside CI

`make decision` runs the Schmitt trigger, DAC and buffer benches on the extracted layouts at seven crossings, and the DAC's power-up at the five locked corners (`benches/decision/decision.toml`, `signoff sim`, not a sign-off). Figures below are from that run at the tree of commit bfadd62, before QB was taken from Q, which moves the delays by up to a few tenths of a nanosecond as at the locked corners.

| crossing | Vth | lower threshold (V) | offsets (mV) | delay at 9 V/µs, rising / falling (ns) |
|---|---|---|---|---|
| ss, 1.98 V, -40 °C, high passives | 0.2216 | 0.7893 | -0.30 / -0.31 | 3.15 / 3.73 |
| ff, 1.62 V, 125 °C, low passives | 0.2206 | 0.7898 | -0.80 / -0.83 | 2.30 / 2.77 |
| ss, 1.62 V, -40 °C, low passives | 0.2229 | 0.7886 | 0.33 / 0.31 | 3.57 / 4.04 |
| ss, 1.62 V, 125 °C, low passives | 0.2227 | 0.7887 | 0.27 / 0.23 | 3.07 / 3.53 |
| ff, 1.98 V, 125 °C, high passives | 0.2179 | 0.7912 | -2.15 / -2.20 | 2.06 / 2.61 |
| tt, 1.62 V | 0.2221 | 0.7890 | -0.03 / -0.05 | 2.97 / 3.44 |
| tt, 1.98 V | 0.2205 | 0.7898 | -0.86 / -0.89 | 2.65 / 3.19 |

At the crossing of slow transistors with low passives at -40 °C and 1.62 V the lower comparator trips 0.3 mV from its tap, so its headroom holds. The passives move the string and the bypass only, so the delays there equal those of ss_cold, as the loop table assumes. The DAC and buffer figures at the crossings and the power-up runs are in the note DAC and output buffer.

## What was run

- The extracted figures: `signoff sim signoff/asdm.toml schmitt` at the five locked corners at commit 0cfc169.
- The loop table: `python -m liclayout.sizing.loop --report` with the delays of that run.
- The crossings: `signoff sim benches/decision/decision.toml schmitt dac outbuf` at the seven crossings, same tree.
- The attempts: `signoff sim` at tt on the tree of each attempt, and our own probe decks with lumped node capacitance, which are not committed.
- The closed-loop figures of the fresh review: its own decks, in its run folder, not committed.
- Not run: the Schmitt trigger on the drawn bias, which does not exist yet.
- Under mismatch the trip offsets fail the fc row. In mismatch samples fc falls below 10 MHz at ss_cold and rises above 40 MHz at ff_cold and ff_hot (asdm:spec:fc). Those samples were run outside the committed benches, which hold no Monte Carlo yet (liclayout:bench:offset_mc).
