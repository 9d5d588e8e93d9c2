# Primitives

## MOS devices

`draw_mos(polarity, w, l, fingers)` draws a multi-finger `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8` with `klayout.db`. The gates run vertically over one diffusion strip and share every source and drain. Each source and drain stripe is contacted over its whole width with licon at the densest pitch, strapped in li1 and met1.

- Source stripes drop to a met1 bus below the device.
- Drain stripes rise over the gate strap to a met1 bus at the top.
- The gates are joined by a contacted poly bar above the diffusion, strapped in li1, with a met1 pad at the left.
- The body tap is a strip under the source bus: p-tap for the nfet, n-tap in the device's n-well for the pfet.

Every cell writes one GDS and one SPICE file. The SPICE subcircuit holds one kit device with the total width, the length and `nf`, so `w` in the netlist is `w` per finger times `fingers`.

| port | layer | place |
|---|---|---|
| D | met1 | bus along the top |
| G | met1 | pad at the top left |
| S | met1 | bus below the diffusion |
| B | met1 | strap over the body tap, at the bottom |

| parameter | range |
|---|---|
| w (per finger) | 0.42 to 100 µm, on the 5 nm grid |
| l | 0.15 to 100 µm, on the 5 nm grid |
| fingers | 1 or more |

The source and drain contact is 0.29 µm long between gates, so the finger pitch is l + 0.29 µm.

### Cells in sign-off

`signoff run signoff/primitives.toml` builds nothing itself. `make` writes the cells into `build/primitives`, and sign-off runs the kit's DRC (KLayout and Magic), netgen LVS, extraction and the benches on each of them at tt, ss_cold and ff_hot. The areas below are sign-off's figures from the CI run on commit 196aa08.

| cell | area (µm²) |
|---|---|
| lic_nfet_01v8_w1p0_l0p15_nf1 | 4.27 |
| lic_nfet_01v8_w2p0_l0p5_nf4 | 16.3 |
| lic_nfet_01v8_w5p0_l1p0_nf8 | 78.2 |
| lic_nfet_01v8_w0p42_l0p15_nf2 | 4.43 |
| lic_pfet_01v8_w1p0_l0p15_nf1 | 4.67 |
| lic_pfet_01v8_w2p0_l0p5_nf4 | 17.0 |
| lic_pfet_01v8_w5p0_l1p0_nf8 | 79.6 |
| lic_pfet_01v8_w0p42_l0p15_nf2 | 4.79 |
| lic_cap_mim_m3_1_w7p75_l7p75_r2_c2 | 1260 |
| lic_cap_mim_m3_1_w2p2_l2p2_r1_c2 | 132 |
| lic_res_xhigh_po_w1p41_l9p64_s7_d1 | 286 |
| lic_res_xhigh_po_w0p69_l3p965_s4_d2 | 106 |
| lic_pnp_05v5_w3p4_l3p4_3x3 | 1121 |
| lic_pnp_05v5_w3p4_l3p4_5x5 | 2170 |
| lic_nfet_01v8_w1p0_l0p15_nf1_in_ptap_ring | 17.7 |
| lic_nfet_01v8_w5p0_l1p0_nf8_in_ptap_ring | 120 |
| lic_nfet_01v8_w1p0_l0p15_nf1_in_nwell_ring | 20.9 |
| lic_nfet_01v8_w5p0_l1p0_nf8_in_nwell_ring | 129 |
| lic_dnwell_nfet_01v8_w1p0_l0p15_nf1 | 29.5 |
| lic_dnwell_nfet_01v8_w2p0_l0p5_nf4 | 53.7 |
| lic_npair_01v8_w2p0_l0p5_nf4_dm1 | 89.8 |
| lic_npair_01v8_w4p0_l1p0_nf8_dm2 | 290 |
| lic_npair_01v8_w0p42_l0p15_nf4_dm1 | 47.6 |
| lic_ppair_01v8_w2p0_l0p5_nf4_dm1 | 89.8 |
| lic_ppair_01v8_w4p0_l1p0_nf8_dm2 | 290 |
| lic_ppair_01v8_w0p42_l0p15_nf4_dm1 | 47.6 |
| lic_nmirror_01v8_w2p0_l1p0_r1_o1_2_4_dm1 | 160 |
| lic_nmirror_01v8_w4p0_l0p5_r2_o2_4_8_dm2 | 253 |
| lic_nmirror_01v8_w0p42_l0p15_r1_o1_1_dm1 | 20.2 |
| lic_pmirror_01v8_w2p0_l1p0_r1_o1_2_4_dm1 | 162 |
| lic_pmirror_01v8_w4p0_l0p5_r2_o2_4_8_dm2 | 255 |
| lic_pmirror_01v8_w0p42_l0p15_r1_o1_1_dm1 | 20.7 |

### Drive after extraction

The drive bench (`benches/primitives/drive.sp`) sets |Vgs| = |Vds| = VDD on each extracted cell and on a kit device of the same size beside it, and prints the ratio of their drain currents. The loss is the series resistance of the contacts and straps. The project holds every cell to a ratio of 0.9 or more.

| cell | tt | ss_cold | ff_hot |
|---|---|---|---|
| nfet, 1 × 1 / 0.15 | 0.947 | 0.946 | 0.949 |
| nfet, 2 × 0.42 / 0.15 | 0.937 | 0.901 | 0.960 |
| nfet, 4 × 2 / 0.5 | 0.942 | 0.933 | 0.953 |
| nfet, 8 × 5 / 1 | 0.943 | 0.936 | 0.953 |
| pfet, 1 × 1 / 0.15 | 0.931 | 0.939 | 0.931 |
| pfet, 2 × 0.42 / 0.15 | 0.914 | 0.904 | 0.907 |
| pfet, 4 × 2 / 0.5 | 0.952 | 0.957 | 0.951 |
| pfet, 8 × 5 / 1 | 0.965 | 0.969 | 0.965 |

These figures come from `signoff run signoff/primitives.toml` on the tree of commit c48b65a, read from `build/signoff/primitives/spec/values.csv`.

The minimum-width cells lose the most, because a 0.42 µm stripe holds a single licon. Magic extracts 185 Ω for a licon on n-diffusion and 585 Ω on p-diffusion, so the pfet of two 0.42 µm fingers sits 0.5 % above the 0.9 limit at ss_cold and the nfet 0.1 %. A switch or mirror that runs near full drive should use wider fingers.

### Hand check of the drive ratio

For the nfet of one 1 µm finger at tt, Magic extracts 82.9 Ω in the source and 83.1 Ω in the drain. The kit device at 1.8 V alone gives Id = 476 µA, gm = 531 µS, gmbs = 82 µS and gds = 51 µS (ngspice op). The source resistance lowers both Vgs and Vbs by Id·Rs, and both resistors lower Vds, so

    ratio = 1 / (1 + (gm + gmbs)·Rs + gds·(Rs + Rd)) = 1 / (1 + 0.0509 + 0.0085) = 0.944

against 0.947 from the bench. The estimate counts 5.6 % of loss where the bench shows 5.3 %, so a doubled resistance or a missing contact row would stand out.

## Low-threshold variants

Every MOS generator, the pair and the mirror take `vt="lvt"` and then draw `sky130_fd_pr__nfet_01v8_lvt` or `sky130_fd_pr__pfet_01v8_lvt`: the same geometry under an lvtn layer (125/44) that encloses every gate by 0.18 µm (lvtn.4b), with the n-well of a pfet grown to enclose the lvtn by 0.38 µm (lvtn.10). The cell names carry `01v8_lvt` in place of `01v8`. The pfet_01v8_lvt takes l ≥ 0.35 µm (poly.1b), which is also where its model starts.

The lvt cells in sign-off, with their areas and bench figures from `signoff run signoff/primitives.toml` as `bash .ci/run` ran it on a clean clone of commit b256cdc with 2 cores (build/signoff/primitives/spec/values.csv):

| cell | area (µm²) | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| lic_nfet_01v8_lvt_w1p0_l0p15_nf2 | 5.70 | drive ratio | 0.945 | 0.935 | 0.953 |
| lic_nfet_01v8_lvt_w2p0_l0p5_nf4 | 16.5 | drive ratio | 0.941 | 0.932 | 0.952 |
| lic_pfet_01v8_lvt_w1p0_l0p35_nf2 | 8.26 | drive ratio | 0.951 | 0.944 | 0.952 |
| lic_pfet_01v8_lvt_w2p0_l0p5_nf4 | 18.5 | drive ratio | 0.933 | 0.930 | 0.935 |
| lic_npair_01v8_lvt_w4p0_l0p5_nf8_dm2 | 195 | offset (µV) | -0.14 | -0.14 | -0.14 |
| lic_ppair_01v8_lvt_w4p0_l0p5_nf8_dm2 | 195 | offset (µV) | 0.16 | 0.17 | 0.16 |
| lic_pmirror_01v8_lvt_w2p0_l0p5_r2_o2_4_dm1 | 97.1 | ratio error O1, O2 (%) | -0.008, 0.096 | -0.010, 0.116 | -0.007, 0.080 |

The same run passed drc, lvs and pex on all 39 cells of the library, held all 43 bench rows, and ended SIGNOFF PASS.

## Model bins that ngspice refuses

Sign-off runs ngspice with `ng_nomodcheck`, so a device whose model bin carries a parameter that BSIM4 rejects (a negative Pclm, or no bin at all for its size) simulates without a word. `python -m liclayout.checks.bins` runs every kit device that the generators draw over a grid of lengths, finger widths and finger counts (up to 8 µm, 8 µm and 16 fingers, with the points on each side of every bin edge), at the five locked corners with ngbehavior=hsa and without `ng_nomodcheck`, and writes the failing cells into `liclayout/layout/bad_bins.csv`, a generated file stamped with its generator. The MOS, pair and mirror generators read that table and refuse a device inside one of its cells, with the corners and the message.

What the committed table holds:

- pfet_01v8 with l from 5.56 µm up and fingers of 1 to 1.035 µm (ss) or 0.51 to 0.545 µm (ff), and from 7.985 µm up with fingers near 7 µm (ff): Pclm is not positive.
- pfet_01v8_lvt with l from 0.895 µm up and fingers of 0.545 µm, at the ff corners: Pclm is not positive.
- Any of the four devices with 5 fingers of 0.42 µm or 10 fingers of 0.42 µm: ngspice finds no model bin at all.

The table is made with ngbehavior=hsa, as sign-off and every bench here run; `--ngbehavior none` scans without it into a table of its own, which is not committed. A rescan of pfet_01v8_lvt alone (`--device sky130_fd_pr__pfet_01v8_lvt`) took 135 s on one core at the five corners and wrote the same 18 rows as the committed table.

## Differential pairs

`draw_pair(polarity, w, l, fingers, dummies)` draws a common-centroid pair of `sky130_fd_pr__nfet_01v8` or `sky130_fd_pr__pfet_01v8`. Each side is built from two-finger units, in which both gates share one drain stripe and have the common source on the outside. Half of each side's units sit in each of two rows, and the rows share one body tap between them.

- The upper row alternates A and B units (ABAB), and the lower row is its complement (BABA), so the A and B gates share one centroid in both directions.
- The lower row is the upper one flipped about the tap, with its buses in reverse order.
- Every source and drain stripe has a met1 riser to the far bus of its row, with one via to its own bus. D1 and D2 therefore carry the same met1, met2 and via count, and so do G1 and G2.
- Met1 jumpers beside the rows join the buses of the two rows, D1 and G1 on the left, D2 and G2 on the right and S on both sides.
- `dummies` dummy gates close each end of each row. Their gates go to the tap (B) through a poly strap below the buses, and their source and drain stripes are on S.

We use two rows because an end unit shares its outer source contact with a dummy, which carries no current. In one ABBA row the A side held both ends, and after extraction a pair of 0.42 µm fingers showed 0.36 mV (nfet) and 1.06 mV (pfet) of systematic offset at 10 µA a side. Rows that each end on one unit of each side bring it under 0.3 µV (table below).

| port | layer | place |
|---|---|---|
| D1 | met2 | bus below the upper row, nearest the row |
| D2 | met2 | bus below the upper row, nearest the tap |
| G1 | met2 | bus above the upper row, nearest the row |
| G2 | met2 | bus above the upper row, outermost |
| S | met2 | middle bus below the upper row |
| B | met1 | strap over the shared tap |

| parameter | range |
|---|---|
| w (per finger), l | as for the MOS devices |
| fingers (per side) | a multiple of 4 |
| dummies (each end of each row) | 1 or more |

The SPICE subcircuit holds the two sides with the total width and `nf = fingers`, and one device from S to S with its gate on B for all dummies. LVS keeps that dummy, because its gate is not on S.

The pair bench (`benches/primitives/pair.sp`) sweeps the differential input of each extracted pair at 10 µA a side, with the drains held at a rail, and prints the input where the drain currents are equal. The project holds this systematic offset within ±5 µV.

| pair | tt (µV) | ss_cold (µV) | ff_hot (µV) |
|---|---|---|---|
| nfet, 2/0.5, 4 fingers a side | -0.23 | -0.23 | -0.23 |
| nfet, 4/1, 8 fingers a side | -0.23 | -0.24 | -0.23 |
| nfet, 0.42/0.15, 4 fingers a side | -0.09 | -0.08 | -0.10 |
| pfet, 2/0.5, 4 fingers a side | 0.27 | 0.26 | 0.27 |
| pfet, 4/1, 8 fingers a side | 0.28 | 0.28 | 0.28 |
| pfet, 0.42/0.15, 4 fingers a side | 0.01 | 0.00 | 0.02 |

## Current mirrors

`draw_mirror(polarity, w, l, reference, outputs, dummies)` draws a ratioed mirror from two-finger units on one diffusion strip. The `reference` units are diode-connected in the cell, and each entry of `outputs` is the unit count of one output drain. All gates are strapped above the strip to one met2 bus, which a met2 strap at the left end joins to the R bus.

Units are placed in mirrored pairs about the centre, and each net's pairs are spread evenly from the middle out. A net with an odd count has one unit left over, and these sit in the middle with the smallest counts nearest the centre. With reference 1 and outputs (1, 2, 4) the order is O3 O2 O3 O1 R O3 O2 O3.

| port | layer | place |
|---|---|---|
| R | met2 | bus below the strip, nearest it |
| S | met2 | second bus |
| O1, O2, ... | met2 | the following buses, in order |
| B | met1 | strap over the body tap |

The mirror bench (`benches/primitives/mirror.sp`) feeds each reference 10 µA and holds every output at the reference's voltage, so the drain-source voltages match. It prints the error of each output against its unit-count ratio, which the project holds within ±2 %.

| mirror | output (units) | tt (%) | ss_cold (%) | ff_hot (%) |
|---|---|---|---|---|
| nfet 2/1, R 1 | O1 (1) | -0.000 | -0.000 | -0.000 |
| | O2 (2) | -0.078 | -0.090 | -0.067 |
| | O3 (4) | +0.013 | +0.015 | +0.011 |
| nfet 4/0.5, R 2 | O1 (2) | -0.031 | -0.035 | -0.025 |
| | O2 (4) | +0.008 | +0.009 | +0.006 |
| | O3 (8) | +0.038 | +0.044 | +0.031 |
| nfet 0.42/0.15, R 1 | O1 (1) | +0.754 | +0.852 | +0.689 |
| | O2 (1) | +1.076 | +1.217 | +0.982 |
| pfet 2/1, R 1 | O1 (1) | -0.000 | -0.000 | -0.000 |
| | O2 (2) | -0.044 | -0.049 | -0.040 |
| | O3 (4) | +0.094 | +0.103 | +0.084 |
| pfet 4/0.5, R 2 | O1 (2) | -0.023 | -0.027 | -0.019 |
| | O2 (4) | +0.006 | +0.007 | +0.005 |
| | O3 (8) | +0.060 | +0.071 | +0.051 |
| pfet 0.42/0.15, R 1 | O1 (1) | +1.222 | +1.285 | +1.104 |
| | O2 (1) | +1.796 | +1.890 | +1.621 |

The 0.42 µm mirror is close to the limit. Its end units share their outer source stripe with a dummy, and a 0.42 µm stripe holds a single licon, so the two single-unit outputs at the ends gain up to 1.9 %. A mirror should use fingers of 1 µm or more, where the error stays under 0.11 %. In the same cell O1 reads 0.3 to 0.6 % below O2 although the layout is symmetric apart from the diode strap and the bus each via lands on. Flipping the layout swaps the two figures. The cause has not been found.

## MiM capacitor arrays

`draw_mim_array(w, l, rows, columns)` draws `rows` by `columns` units of `sky130_fd_pr__cap_mim_m3_1` (w along x, l along y) inside one ring of dummy units of the same size and pitch.

- Each unit is a capm plate with a full via3 array and a met4 plate of the same size. Units sit 1.2 µm apart (capm.2b).
- One met3 bottom plate runs under the whole array, 0.45 µm past the outer capm.
- The active units share one met4 top plate, which also covers the gaps between them.
- Each dummy's met4 has a tab down to two via3 on the met3 plate, so its plates are shorted to BOT. The SPICE leaves the dummies out, and netgen drops shorted devices on both sides.

| port | layer | place |
|---|---|---|
| TOP | met4 | the active units' plate |
| BOT | met3 | strip along the bottom of the plate, clear of every capm |

| parameter | range |
|---|---|
| w, l | 2.0 to 30.0 µm, on the 5 nm grid |
| rows, columns | 1 or more |

TOP is closed in by the dummies' met4, so a route reaches it from met5 or in met4 through a 1.2 µm gap between two dummies.

The generator's value is the kit's model plus the wiring of the top plate. At tt the model gives 2 fF/µm² × (w + 0.15 µm)(l + 0.15 µm) a unit. The top plate adds 84.03 aF/µm² where it lies over met3 outside the capm, and 70.52 aF/µm along its edge over met3, as in the extraction rules of the kit's Magic technology file. Magic also counts met4 over met3 where the capm lies between them (84.03 aF/µm²), which the capm shields in silicon, so the extracted arrays read high by that much (4.0 % for the 2 by 2 array below and 3.5 % for the 1 by 2).

## xhigh_po resistor arrays

`draw_xhigh_po_array(w, length, segments, dummies)` draws a serpentine of `sky130_fd_pr__res_xhigh_po` bodies in one row. Each segment is one straight body of width w and body length `length`, joined to the next in met1 at alternate ends. `dummies` bodies of the same size stand at each end of the row, and a p-tap ring surrounds it, strapped in met1 on its left and right sides. Both heads of every dummy are tied to those straps, so the dummies sit on SUB and LVS drops them.

| port | layer | place |
|---|---|---|
| A | met1 | pad on the bottom head of the first segment |
| B | met1 | pad on the free end of the last segment (top for an odd count, bottom for an even one) |
| SUB | met1 | left strap of the p-tap ring, the kit subcircuit's substrate terminal |

| parameter | range |
|---|---|
| w | 0.35, 0.69, 1.41, 2.85 or 5.73 µm |
| length | 0.51 µm or more, on the 5 nm grid |
| segments, dummies | 1 or more |

The SPICE holds one `sky130_fd_pr__res_xhigh_po_<w>` device per segment with its `l`, as Magic extracts it. The shortest body is 0.51 µm rather than the kit's 0.50 µm, because Magic reads the body 0.08 µm short at each head and then needs 0.35 µm.

The generator's value follows the tt model of the kit's combined library: 2000 Ω/sq over (l - 0.0592 µm)/(w - 0.056 µm) for the body and 188.2/(w + 1.41) Ω for each of the two heads of a segment. The 100 kΩ cell (Rin and Rfb of the modulator) has 7 segments of 9.64 µm at w = 1.41 µm, which is 7 × (14151.85 + 2 × 68.09) = 100016 Ω. ngspice does not apply the body's temperature coefficient, because the body's resistance is an expression of its voltage, so the value does not move with temperature in sign-off. Magic adds a contact resistance at every head that the model's head resistance already holds, about 11.5 Ω a join at 1.41 µm and 23 Ω at 0.69 µm, so a short or narrow chain reads a little high after extraction.

## Vertical pnp arrays

`draw_pnp_array(rows, columns)` draws a common-centroid array of `sky130_fd_pr__pnp_05v5_W3p40L3p40` units. The core is rows by columns units, both odd. The unit at the centre is E1 and every other core unit joins EN, so the ratio is 1:(rows·columns - 1). One ring of dummy units surrounds the core, each with its emitter tied to the base.

- Every unit has a 3.40 by 3.40 µm p+ emitter in its own n-well, ringed by an n-tap base contact. Magic picks the W3p40L3p40 model by the emitter area, so the emitter size is fixed.
- The collector is the substrate. A p-tap grid runs between the wells, strapped in li, with met1 along the bottom and up both sides.
- The base rings are joined in a met1 mesh that leaves at the top.
- EN emitters rise to vertical met2 strips joined by buses at the top and bottom. E1 leaves on met3 over the top.
- The pnp marker (82/44) covers the whole array. The unit pitch is 6.55 µm.

| port | layer | place |
|---|---|---|
| E1 | met3 | riser over the top, centre |
| EN | met2 | bus along the bottom |
| B | met1 | bus along the top |
| C | met1 | strap along the bottom and both sides |

| parameter | range |
|---|---|
| rows, columns | odd, 3 to 9 |

The SPICE holds one kit device per unit, dummies included, with the kit's terminal order (C B E). The kit subcircuit ignores its `mult` parameter, so a testbench must use `m` or separate instances.

The inner p-tap stripes are strapped in li only, because the base mesh crosses them in met1, so collector current runs through li and the substrate to the met1 at the edges. The metal around E1 differs from that around EN, so their wiring capacitance differs too.

The pnp bench (`benches/primitives/dvbe.sp`) feeds 1 µA into E1 and into EN with base and collector grounded, and prints delta Vbe over kT/q·ln N and over the delta Vbe of kit devices alone.

| array | figure | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| 1:8 | over kT/q ln 8 | 1.012 | 1.012 | 1.013 |
| 1:8 | over kit devices | 1.000 | 1.000 | 1.000 |
| 1:24 | over kT/q ln 24 | 1.012 | 1.013 | 1.013 |
| 1:24 | over kit devices | 1.000 | 1.000 | 1.000 |

At 27 °C, kT/q·ln 8 is 53.78 mV. The 1.2 % excess is in the kit's model (emission coefficient 1.0009 and a base current with ne = 1.64), since kit devices alone give the same delta Vbe.

## Guard rings and deep n-well

`draw_ptap_ring(width, height)` and `draw_nwell_ring(width, height)` draw rings closed on all four sides around a clear box of width by height. The tap is 0.41 µm wide, li1 and met1 0.33 µm, and licon and mcon run along every side at the densest pitch. The n-well ring has its n-tap in an n-well band, so the box inside stays p-substrate.

| ring | port | smallest box | rule that sets it |
|---|---|---|---|
| p-tap | B (met1) | 0.38 µm | psdm spacing across the box |
| n-well | W (met1) | 1.27 µm | n-well spacing across the box |

A ring alone holds no device, and sign-off refuses an analog schematic without one. Each ring is therefore signed off around an nfet primitive: `draw_ringed_nfet(ring, w, l, fingers)` places the nfet 0.38 µm inside the ring's box (the psdm spacing from the nfet's own tap to the ring), with the ring as a cell of its own. In the p-tap ring the ring and the nfet's tap are one substrate net, B. The n-well ring adds the port W.

`draw_dnwell_nfet(w, l, fingers)` places an nfet primitive in a deep n-well. The n-well ring runs from 0.4 µm outside to 1.03 µm inside the deep n-well edge, so the nfet's p-well is isolated. The ports are the nfet's D, G, S and B (its isolated p-well) and W, the ring and deep n-well.

## Own layout checks

### Guard-ring closure

`python -m liclayout.checks.rings FILE.gds ...` finds every placement of a ring cell (by the names `lic_ptap_ring_*`, `lic_nwell_ring_*` and `lic_dnwell_*`) and checks each one in the top cell's coordinates.

- The tap, implant, li1 and met1 (and the n-well of an n-well ring) are each one polygon with exactly one hole.
- Along every side, no gap between licon or mcon cuts is wide enough for one more cut at the densest pitch.
- The deep n-well is one plate, under the whole box, and the n-well covers its edge from 0.4 µm outside to 1.03 µm inside.
- Nothing else in the parent lies over the ring below mcon. Routes from mcon up may cross a ring, and a met1 strap onto the ring is how a parent ties it.

It prints one line per ring and exits non-zero if any ring is open, a file cannot be read, or a file holds no ring. `make check-rings` runs it on every built ring cell, and the planted fault `guard_ring_gap` (a p-tap ring without its bottom side) must make it fail.

The check finds rings only by cell name, so a ring drawn flat in another cell is not seen.

### Passive values

Sign-off does not compare resistor bodies. `make check-passives` extracts every resistor and MiM array with `signoff extract`, simulates each extracted netlist in ngspice at tt (0.1 V DC for a resistor, 1 MHz AC for a capacitor, the current read at the far port) and compares the value with the generator's. A resistor must agree within 2 % and a capacitor within 5 %. A cell that fails and has a `liclayout:miss:value_CELL` row in the pending list is printed as a listed miss, and a listed miss that passes fails the check.

| cell | extracted | generator | difference |
|---|---|---|---|
| 2 × 2 MiM units of 7.75 µm | 529.42 fF | 507.24 fF | +4.37 % |
| 1 × 2 MiM units of 2.2 µm | 24.64 fF | 23.41 fF | +5.23 % (listed miss) |
| xhigh_po, 7 × 9.64 µm at 1.41 µm | 100.093 kΩ | 100.016 kΩ | +0.08 % |
| xhigh_po, 4 × 3.965 µm at 0.69 µm | 50.132 kΩ | 50.021 kΩ | +0.22 % |

The small MiM array misses the 5 % because of the met4 that Magic counts over the capm (0.81 fF, 3.5 %). Before the generator's value took in the top plate's wiring, the two arrays read 6.0 % and 11.5 % high.

## xschem symbols

`make symbols` writes one symbol per kind of primitive into `xschem/`, with the pins in the order of the cell's subcircuit. Each symbol is a `primitive` whose `cell` attribute names the sized cell, so an instance netlists as `X1 D G S B lic_nfet_01v8_w1p0_l0p15_nf1`. The MOS kinds are drawn as transistors and the rest as boxes. A test netlists every cell through its symbol with xschem in batch and compares the lines with the subcircuits.

## Runs behind the figures

Every figure in the tables above, except the MOS drive table, comes from `bash .ci/run` on a clean clone of commit 196aa08 with 2 cores: the sign-off figures from `build/signoff/primitives/spec/values.csv` and the passive values from the output of `make check-passives`. Sign-off passed drc, lvs and pex on all 32 cells, every bench row held, and the planted ring fault was caught.
