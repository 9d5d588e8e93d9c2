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

`signoff run signoff/primitives.toml` builds nothing itself. `make` writes the cells into `build/primitives`, and sign-off runs the kit's DRC (KLayout and Magic), netgen LVS, RC extraction and the drive bench on each of them at tt, ss_cold and ff_hot.

| cell | area (µm²) |
|---|---|
| lic_nfet_01v8_w1p0_l0p15_nf1 | 4.27 |
| lic_nfet_01v8_w0p42_l0p15_nf2 | 4.43 |
| lic_nfet_01v8_w2p0_l0p5_nf4 | 16.3 |
| lic_nfet_01v8_w5p0_l1p0_nf8 | 78.2 |
| lic_pfet_01v8_w1p0_l0p15_nf1 | 4.67 |
| lic_pfet_01v8_w0p42_l0p15_nf2 | 4.79 |
| lic_pfet_01v8_w2p0_l0p5_nf4 | 17.0 |
| lic_pfet_01v8_w5p0_l1p0_nf8 | 79.6 |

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
