# Behavioural model

The behavioural model is the reference that the modulator's design numbers and circuit benches are held against. It simulates the loop of the ASDM event by event, with no time step, and reads every spectrum from the edge times of the two-level output.

## The loop

The loop is e = F ⊗ (v − B ⊗ p). A Schmitt trigger with thresholds ±Vth drives p to +1 when e rises through +Vth and to −1 when e falls through −Vth, and the decision is applied a delay d after the crossing. With B = 1 this is the ASDM of Analytical Expressions for the Distortion of Asynchronous Sigma Delta Modulators (Section II.A). With Vth = 0 it is the comparator loop of Third harmonic distortion calculation of a self-oscillating power amplifier (Section 1, F forward and B in the feedback path). B = 1 + s·τz is the feedforward capacitor Cff of our modulator, which steps e by 2·τz/RC at every switch.

- F and F·B are any proper rational functions. The input is a DC level plus any number of sines.
- The filter states, a generator for the input (a constant and a sine and cosine per tone) and the held p form one autonomous linear system. Between switching instants it is advanced by its matrix exponential, which is exact for integrators and repeated poles as well. The generator is reset to its exact value at every event, so rounding never accumulates.
- Each switching instant is bracketed on a grid that follows the last interval and is then solved by Brent's method. Where the distance to the threshold turns back between grid points, a bounded search looks for a crossing that left and returned within one step.
- A touch within 1e-13 of a threshold (e is normalised to full scale) is not taken as a crossing, because at v = 1 − Vth the passive loop otherwise switches on rounding noise.
- The model refuses an improper filter, an input above full scale, non-finite values, a feedforward step that is not inside the hysteresis window, a loop that stops switching, a state that runs away, and a plain comparator around a filter of relative degree one.

| function | returns |
|---|---|
| `simulate(loop, signal, stop, initial, hold)` | edge times of p, the initial level, and the exact e(t) on request |
| `simulate_ivp(loop, signal, stop)` | the same edges by scipy's `solve_ivp` (DOP853) with event location, the second method |
| `spectrum(edges, start, stop, frequencies, window)` | complex amplitudes of the ±1 waveform from its edge times |
| `sampled_spectrum(...)` | the same from a resampled waveform and an FFT, the second method |
| `measure.carrier`, `measure.duty`, `measure.tone` | mean carrier over whole periods, u, harmonic phasors |

## Spectrum from edge times

Between two edges p is constant, so the Fourier integral of the windowed waveform has a closed form on every segment. Rectangular, Hann and four-term Blackman-Harris windows are sums of cosines and are integrated exactly. A sine of amplitude a reads a at its frequency, so dBFS is relative to a full-scale sine of the ±1 waveform, and the phase is referred to t = 0. The circuit benches will use the same code on edge times read from ngspice.

The tone benches of the modulator span two input periods, so harmonics lie two bins apart. A Hann window is zero from two bins away. The four-term Blackman-Harris window passes −14.1 dB at two bins, so an HD2 of −45 dBc reads −59.1 dBc in the HD3 bin (second review, case 3). Both figures are recomputed by the spectrum tests from the window coefficients and from a naturally sampled PWM with a known HD2 and no HD3.

## Results

The table below was printed by `python -m liclayout.model.paper` at commit 2b213b4. The command exits non-zero when a row with a limit fails and is not a listed miss. Rows marked shown carry no limit, either because the references give none or because they only show a figure beside a checked one. The wall-time ratio differs from run to run.

| group             | quantity                                                       | paper                | closed form   | simulation    | error        | limit             | status                            |
|-------------------|----------------------------------------------------------------|----------------------|---------------|---------------|--------------|-------------------|-----------------------------------|
| first order       | fc, zero input, eq. (10)                                       | 500 MHz              | 500.00 MHz    | 498.33 MHz    | -0.3342 %    | 1 %               | pass                              |
| first order       | mean carrier, A = 0.7, eq. (24)                                | about 377 MHz        | 377.50 MHz    | 371.84 MHz    | -1.5005 %    | 3 %               | pass                              |
| first order       | d3, A = 0.7, 12.5 MHz, eq. (23)                                |                      | -51.07 dB     | -50.29 dB     | 0.7845 dB    | 1 dB              | pass                              |
| first order       | signed d3, A = 0.7, 12.5 MHz, eq. (23)                         |                      | -0.0028       | -0.003        |              |                   | shown                             |
| first order       | d3, A = 0.7, 12.5 MHz, eq. (25) as printed                     |                      | -44.01 dB     | -50.29 dB     | 6.2726 dB    |                   | shown                             |
| first order       | d3, A = 0.7, 12.5 MHz, eq. (25) / 4                            |                      | -56.05 dB     | -50.29 dB     | -5.7686 dB   |                   | shown                             |
| first order, DC   | u at v = 0, eq. (27)                                           |                      | 0             | 0             | 0            | 1e-12             | pass                              |
| first order, DC   | fc at v = +0.00, eq. (10) with u                               |                      | 500.00 MHz    | 498.33 MHz    | -0.3342 %    |                   | shown                             |
| first order, DC   | fc at v = +0.00, eq. (15)                                      |                      | 500.00 MHz    | 498.33 MHz    | -0.3342 %    |                   | shown                             |
| first order, DC   | u - v at v = +0.10, eq. (27)                                   |                      | 0.0006781     | 0.0006794     | 0.2015 %     | 2 %               | pass                              |
| first order, DC   | u - v at v = +0.10, eq. (28)                                   |                      | 0.0006734     | 0.0006794     | 0.8948 %     |                   | shown                             |
| first order, DC   | fc at v = +0.10, eq. (10) with u                               |                      | 494.93 MHz    | 493.26 MHz    | -0.3376 %    |                   | shown                             |
| first order, DC   | fc at v = +0.10, eq. (15)                                      |                      | 495.00 MHz    | 493.26 MHz    | -0.3514 %    |                   | shown                             |
| first order, DC   | u - v at v = -0.10, eq. (27)                                   |                      | -0.0006781    | -0.0006794    | 0.2015 %     | 2 %               | pass                              |
| first order, DC   | u - v at v = -0.10, eq. (28)                                   |                      | -0.0006734    | -0.0006794    | 0.8948 %     |                   | shown                             |
| first order, DC   | fc at v = -0.10, eq. (10) with u                               |                      | 494.93 MHz    | 493.26 MHz    | -0.3376 %    |                   | shown                             |
| first order, DC   | fc at v = -0.10, eq. (15)                                      |                      | 495.00 MHz    | 493.26 MHz    | -0.3514 %    |                   | shown                             |
| first order, DC   | u - v at v = +0.50, eq. (27)                                   |                      | 0.0045        | 0.0045        | 0.1486 %     | 2 %               | pass                              |
| first order, DC   | u - v at v = +0.50, eq. (28)                                   |                      | 0.0044        | 0.0045        | 1.6666 %     |                   | shown                             |
| first order, DC   | fc at v = +0.50, eq. (10) with u                               |                      | 372.73 MHz    | 371.06 MHz    | -0.4482 %    |                   | shown                             |
| first order, DC   | fc at v = +0.50, eq. (15)                                      |                      | 375.00 MHz    | 371.06 MHz    | -1.0507 %    |                   | shown                             |
| first order, DC   | u - v at v = -0.50, eq. (27)                                   |                      | -0.0045       | -0.0045       | 0.1486 %     | 2 %               | pass                              |
| first order, DC   | u - v at v = -0.50, eq. (28)                                   |                      | -0.0044       | -0.0045       | 1.6666 %     |                   | shown                             |
| first order, DC   | fc at v = -0.50, eq. (10) with u                               |                      | 372.73 MHz    | 371.06 MHz    | -0.4482 %    |                   | shown                             |
| first order, DC   | fc at v = -0.50, eq. (15)                                      |                      | 375.00 MHz    | 371.06 MHz    | -1.0507 %    |                   | shown                             |
| first order, DC   | u - v at v = +0.70, eq. (27)                                   |                      | 0.0095        | 0.0095        | -0.1505 %    | 2 %               | pass                              |
| first order, DC   | u - v at v = +0.70, eq. (28)                                   |                      | 0.0092        | 0.0095        | 3.9448 %     |                   | shown                             |
| first order, DC   | fc at v = +0.70, eq. (10) with u                               |                      | 248.30 MHz    | 246.63 MHz    | -0.6712 %    |                   | shown                             |
| first order, DC   | fc at v = +0.70, eq. (15)                                      |                      | 255.00 MHz    | 246.63 MHz    | -3.2822 %    |                   | shown                             |
| first order, DC   | u - v at v = -0.70, eq. (27)                                   |                      | -0.0095       | -0.0095       | -0.1505 %    | 2 %               | pass                              |
| first order, DC   | u - v at v = -0.70, eq. (28)                                   |                      | -0.0092       | -0.0095       | 3.9448 %     |                   | shown                             |
| first order, DC   | fc at v = -0.70, eq. (10) with u                               |                      | 248.30 MHz    | 246.63 MHz    | -0.6712 %    |                   | shown                             |
| first order, DC   | fc at v = -0.70, eq. (15)                                      |                      | 255.00 MHz    | 246.63 MHz    | -3.2822 %    |                   | shown                             |
| first order, DC   | u - v at v = +0.80, eq. (27)                                   |                      | 0.0163        | 0.0161        | -1.1041 %    | 2 %               | pass                              |
| first order, DC   | u - v at v = +0.80, eq. (28)                                   |                      | 0.0148        | 0.0161        | 8.8866 %     |                   | shown                             |
| first order, DC   | fc at v = +0.80, eq. (10) with u                               |                      | 166.96 MHz    | 165.31 MHz    | -0.9903 %    |                   | shown                             |
| first order, DC   | fc at v = +0.80, eq. (15)                                      |                      | 180.00 MHz    | 165.31 MHz    | -8.1603 %    |                   | shown                             |
| first order, DC   | u - v at v = -0.80, eq. (27)                                   |                      | -0.0163       | -0.0161       | -1.1041 %    | 2 %               | pass                              |
| first order, DC   | u - v at v = -0.80, eq. (28)                                   |                      | -0.0148       | -0.0161       | 8.8866 %     |                   | shown                             |
| first order, DC   | fc at v = -0.80, eq. (10) with u                               |                      | 166.96 MHz    | 165.31 MHz    | -0.9903 %    |                   | shown                             |
| first order, DC   | fc at v = -0.80, eq. (15)                                      |                      | 180.00 MHz    | 165.31 MHz    | -8.1603 %    |                   | shown                             |
| first order, DC   | u - v at v = +0.85, eq. (27)                                   |                      | 0.0249        | 0.024         | -3.4613 %    | 2 %               | miss (model_dc_transfer_edge)     |
| first order, DC   | u - v at v = +0.85, eq. (28)                                   |                      | 0.0204        | 0.024         | 17.52 %      |                   | shown                             |
| first order, DC   | fc at v = +0.85, eq. (10) with u                               |                      | 118.06 MHz    | 116.44 MHz    | -1.3768 %    |                   | shown                             |
| first order, DC   | fc at v = +0.85, eq. (15)                                      |                      | 138.75 MHz    | 116.44 MHz    | -16.08 %     |                   | shown                             |
| first order, DC   | u - v at v = -0.85, eq. (27)                                   |                      | -0.0249       | -0.024        | -3.4613 %    | 2 %               | miss (model_dc_transfer_edge)     |
| first order, DC   | u - v at v = -0.85, eq. (28)                                   |                      | -0.0204       | -0.024        | 17.52 %      |                   | shown                             |
| first order, DC   | fc at v = -0.85, eq. (10) with u                               |                      | 118.06 MHz    | 116.44 MHz    | -1.3768 %    |                   | shown                             |
| first order, DC   | fc at v = -0.85, eq. (15)                                      |                      | 138.75 MHz    | 116.44 MHz    | -16.08 %     |                   | shown                             |
| first order, DC   | u - v at v = +0.88, eq. (27)                                   |                      | 0.0399        | 0.035         | -12.28 %     | 2 %               | miss (model_dc_transfer_edge)     |
| first order, DC   | u - v at v = +0.88, eq. (28)                                   |                      | 0.026         | 0.035         | 34.45 %      |                   | shown                             |
| first order, DC   | fc at v = +0.88, eq. (10) with u                               |                      | 81.42 MHz     | 79.86 MHz     | -1.9184 %    |                   | shown                             |
| first order, DC   | fc at v = +0.88, eq. (15)                                      |                      | 112.80 MHz    | 79.86 MHz     | -29.20 %     |                   | shown                             |
| first order, DC   | u - v at v = -0.88, eq. (27)                                   |                      | -0.0399       | -0.035        | -12.28 %     | 2 %               | miss (model_dc_transfer_edge)     |
| first order, DC   | u - v at v = -0.88, eq. (28)                                   |                      | -0.026        | -0.035        | 34.45 %      |                   | shown                             |
| first order, DC   | fc at v = -0.88, eq. (10) with u                               |                      | 81.42 MHz     | 79.86 MHz     | -1.9184 %    |                   | shown                             |
| first order, DC   | fc at v = -0.88, eq. (15)                                      |                      | 112.80 MHz    | 79.86 MHz     | -29.20 %     |                   | shown                             |
| first order, DC   | u - v at v = +0.90, eq. (27)                                   |                      |               |               | none         | 2 %               | miss (model_dc_transfer_edge)     |
| first order, DC   | u - v at v = -0.90, eq. (27)                                   |                      |               |               | none         | 2 %               | miss (model_dc_transfer_edge)     |
| first order       | d3, A = 0.1, 12.5 MHz, eq. (23)                                |                      | -91.71 dB     | -91.63 dB     | 0.0767 dB    |                   | shown                             |
| first order       | mean carrier, A = 0.1, eq. (24)                                |                      | 497.50 MHz    | 495.78 MHz    | -0.3467 %    |                   | shown                             |
| first order       | d3, A = 0.3, 12.5 MHz, eq. (23)                                |                      | -71.72 dB     | -71.26 dB     | 0.4598 dB    |                   | shown                             |
| first order       | mean carrier, A = 0.3, eq. (24)                                |                      | 477.50 MHz    | 475.28 MHz    | -0.464 %     |                   | shown                             |
| first order       | d3, A = 0.5, 12.5 MHz, eq. (23)                                |                      | -60.80 dB     | -60.28 dB     | 0.5263 dB    |                   | shown                             |
| first order       | mean carrier, A = 0.5, eq. (24)                                |                      | 437.50 MHz    | 434.24 MHz    | -0.746 %     |                   | shown                             |
| first order       | d3, A = 0.8, 12.5 MHz, eq. (23)                                |                      | -45.44 dB     | -44.03 dB     | 1.408 dB     |                   | shown                             |
| first order       | mean carrier, A = 0.8, eq. (24)                                |                      | 340.00 MHz    | 332.70 MHz    | -2.1482 %    |                   | shown                             |
| first order       | d3, A = 0.9, 12.5 MHz, eq. (23)                                |                      | -37.80 dB     | -38.16 dB     | -0.3581 dB   |                   | shown                             |
| first order       | mean carrier, A = 0.9, eq. (24)                                |                      | 297.50 MHz    | 285.93 MHz    | -3.8889 %    |                   | shown                             |
| third order       | fc, zero input, eq. (10)                                       | 500 MHz              | 500.00 MHz    | 498.32 MHz    | -0.3356 %    | 1 %               | pass                              |
| third order       | d3, A = 0.7, 3.125 MHz, eq. (23)                               |                      | -81.37 dB     | -81.18 dB     | 0.1898 dB    |                   | shown                             |
| third order       | d3, A = 0.7, 3.125 MHz, eq. (25) / 4                           |                      | -111.42 dB    | -81.18 dB     | -30.24 dB    |                   | shown                             |
| third order       | d3, A = 0.7, 6.25 MHz, eq. (23)                                |                      | -65.17 dB     | -64.93 dB     | 0.2472 dB    |                   | shown                             |
| third order       | d3, A = 0.7, 6.25 MHz, eq. (25) / 4                            |                      | -93.60 dB     | -64.93 dB     | -28.68 dB    |                   | shown                             |
| third order       | d3, A = 0.7, 12.5 MHz, eq. (23)                                |                      | -52.08 dB     | -51.57 dB     | 0.5125 dB    | 2 dB              | pass                              |
| third order       | d3, A = 0.7, 12.5 MHz, eq. (25) / 4                            |                      | -76.46 dB     | -51.57 dB     | -24.89 dB    |                   | shown                             |
| third order       | d3, A = 0.7, 25 MHz, eq. (23)                                  |                      | -42.79 dB     | -42.73 dB     | 0.059 dB     |                   | shown                             |
| third order       | d3, A = 0.7, 25 MHz, eq. (25) / 4                              |                      | -61.32 dB     | -42.73 dB     | -18.59 dB    |                   | shown                             |
| third order       | mean error of eq. (25) / 4 over the tones                      | more than 20 dB      |               |               | 25.60 dB     | at least 20.00 dB | pass                              |
| Roza              | 3rd harmonic of sin^3 below its coefficient, eq. (26)          | 12 dB                | 12.04 dB      |               | 0.0012 dB    | 0.01 dB           | pass                              |
| Re{F} zeroed      | signed d3, 1/(s tau + 0.2), eq. (23)                           |                      | -0.000434     | -0.0004422    |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau + 0.2)                                  |                      |               | -65.37 dB     |              |                   | shown                             |
| Re{F} zeroed      | signed d3, 1/(s tau + 0), eq. (23)                             |                      | -0            | -1.603e-07    |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau + 0)                                    |                      |               | -70.32 dB     |              |                   | shown                             |
| Re{F} zeroed      | signed d3, 1/(s tau - 0.2), eq. (23)                           |                      | 0.000434      | 0.0004418     |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau - 0.2)                                  |                      |               | -65.37 dB     |              |                   | shown                             |
| Re{F} zeroed      | signed d3 follows the sign of Re{F}                            |                      |               |               | 1            | at least 1        | pass                              |
| Re{F} zeroed      | signed d3 at Re{F} = 0 below Re{F} > 0                         |                      |               |               | 68.81 dB     | at least 30.00 dB | pass                              |
| Re{F} zeroed      | d3 magnitude, 1/(s tau), 3.125 MHz                             |                      |               | -94.53 dB     |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau), 6.25 MHz                              |                      |               | -82.46 dB     |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau), 12.5 MHz                              |                      |               | -70.32 dB     |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau), 25 MHz                                |                      |               | -67.28 dB     |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau) + 0.05, eq. (23) with a constant Re{F} |                      | -31.58 dB     | -82.46 dB     |              |                   | shown                             |
| Re{F} zeroed      | d3 magnitude, 1/(s tau) - 0.05, eq. (23) with a constant Re{F} |                      | -31.58 dB     | -63.09 dB     |              |                   | shown                             |
| SOPA zeroth order | omega_LC, -180 degrees of F B                                  | 20 sqrt(3) pi Mrad/s | 108.83 Mrad/s | 107.29 Mrad/s | -1.4173 %    | 5 %               | pass                              |
| SOPA zeroth order | A_LC, 4 VDD abs(F B) / pi, eqs. (25) and (27)                  | 1/(2 pi) V           | 0.1592 V      | 0.1643 V      | 3.2519 %     | 5 %               | pass                              |
| SOPA zeroth order | A_LC, eq. (28) as printed                                      | 1/(2 pi) V           | 0.0796 V      | 0.1643 V      | 106.50 %     |                   | shown                             |
| SOPA zeroth order | A_out,s at 0.5 VDD, eq. (31)                                   |                      | 0.4077 V      | 0.4202 V      | 3.0473 %     |                   | shown                             |
| SOPA zeroth order | loop gain at omega_in, eq. (30)                                | about 3.9            | 3.9407        |               |              |                   | shown                             |
| SOPA zeroth order | HD3 at 0.5 VDD, eq. (34) as printed                            |                      | -30.14 dBc    | -44.47 dBc    | 14.33 dB     | 3 dB              | miss (model_sopa_eq34_printed)    |
| SOPA zeroth order | HD3 at 0.5 VDD, eq. (34) from eqs. (19), (29), (33)            |                      | -46.06 dBc    | -44.47 dBc    | -1.5865 dB   | 3 dB              | pass                              |
| SOPA first order  | omega_LC, -180 degrees of F B                                  | 20 sqrt(3) pi Mrad/s | 108.83 Mrad/s | 106.43 Mrad/s | -2.199 %     | 5 %               | pass                              |
| SOPA first order  | A_LC, 4 VDD abs(F B) / pi, eqs. (25) and (27)                  | 1/pi V               | 0.3183 V      | 0.3327 V      | 4.5217 %     | 5 %               | pass                              |
| SOPA first order  | A_LC, eq. (28) as printed                                      | 1/pi V               | 0.1592 V      | 0.3327 V      | 109.04 %     |                   | shown                             |
| SOPA first order  | A_out,s at 0.5 VDD, eq. (31)                                   |                      | 0.5042 V      | 0.5042 V      | 0.0008554 %  |                   | shown                             |
| SOPA first order  | loop gain at omega_in, eq. (30)                                | about 10.0           | 17.26         |               |              |                   | shown                             |
| SOPA first order  | HD3 at 0.5 VDD, eq. (34) as printed                            |                      | -26.54 dBc    | -46.66 dBc    | 20.12 dB     | 3 dB              | miss (model_sopa_eq34_printed)    |
| SOPA first order  | HD3 at 0.5 VDD, eq. (34) from eqs. (19), (29), (33)            |                      | -43.60 dBc    | -46.66 dBc    | 3.0542 dB    | 3 dB              | miss (model_sopa_first_order_hd3) |
| hand reference    | K3(0.7), eq. (21)                                              | -0.1907              | -0.1907       | -0.1907       | 2.776e-17    | 1e-09             | pass                              |
| hand reference    | Re{F(omega_c)}, 1/(s RC + 2/A0)                                | 1.08e-5              | 1.081e-05     |               | 7.593e-09    | 5e-08             | pass                              |
| hand reference    | magnitude of F(3 mu)                                           | 5.31                 | 5.3051        |               | -0.0049      | 0.005             | pass                              |
| hand reference    | d3, eq. (23)                                                   | -121 dBc             | -120.79 dBc   |               | 0.2096 dB    | 0.5 dB            | pass                              |
| design point      | fc, 1/(4 (RC Vth + d - tau_z)), d = 0 ns, tau_z = 0 ns         |                      | 22.73 MHz     | 22.73 MHz     | -7.17e-07 %  |                   | shown                             |
| design point      | HD3, A = 0.7, 200 kHz, d = 0 ns, tau_z = 0 ns                  |                      | -119.13 dBc   | -88.57 dBc    |              |                   | shown                             |
| design point      | HD5, A = 0.7, 200 kHz, d = 0 ns, tau_z = 0 ns                  |                      |               | -99.65 dBc    |              |                   | shown                             |
| design point      | fc, 1/(4 (RC Vth + d - tau_z)), d = 2.45 ns, tau_z = 2.2 ns    |                      | 22.22 MHz     | 22.22 MHz     | 0.0006157 %  |                   | shown                             |
| design point      | HD3, A = 0.7, 200 kHz, d = 2.45 ns, tau_z = 2.2 ns             |                      | -118.74 dBc   | -88.18 dBc    |              |                   | shown                             |
| design point      | HD5, A = 0.7, 200 kHz, d = 2.45 ns, tau_z = 2.2 ns             |                      |               | -99.26 dBc    |              |                   | shown                             |
| second method     | mean carrier, solve_ivp against event-exact                    |                      | 371.84 MHz    | 371.84 MHz    | -9.618e-14 % | 0.01 %            | pass                              |
| second method     | d3, solve_ivp against event-exact                              |                      | -50.29 dB     | -50.29 dB     | 1.87e-11 dB  | 0.01 dB           | pass                              |
| second method     | d3, resampled FFT against edge-time spectrum                   |                      | -50.29 dB     | -50.30 dB     | -0.0095 dB   | 0.05 dB           | pass                              |
| second method     | wall time, solve_ivp over event-exact                          |                      |               | 3.5147        |              |                   | shown                             |

30 pass, 0 fail, 9 listed misses (model_dc_transfer_edge, model_sopa_eq34_printed, model_sopa_first_order_hd3), 83 shown without a limit

What the table shows:

- The first-order example reproduces eq. (10) (498.3 against 500 MHz), eq. (24) (371.8 against 377.5 MHz) and eq. (23) at 12.5 MHz within 0.78 dB. The third-order example is within 0.51 dB of eq. (23) at 12.5 MHz and within 0.06 to 0.25 dB at the other tones.
- Roza's estimate read as a harmonic, eq. (25) divided by the 12.04 dB of eq. (26), is off by 18.6 to 30.2 dB for the third-order example, 25.6 dB on average.
- The DC transfer follows eq. (27) within 1.1 % of u − v up to |v| = 0.8. At 0.85 the error is 3.5 % and at 0.88 it is 12 %, because the carrier has fallen to 80 MHz, near the filter pole, where eq. (8) no longer holds. At |v| = 0.9 = 1 − Vth the output of the passive filter can no longer reach the far threshold, and the loop stops. These points are the listed miss model_dc_transfer_edge.
- For the self-oscillating amplifier, the limit cycle is within 2.2 % in frequency and 4.5 % in amplitude of the describing-function values 4·VDD·|FB|/π that the paper's worked examples use. Eq. (28) prints 2·VDD·|FB|/π, half of that, and eqs. (33) and (34) carry the same factor, so eq. (34) as printed reads 14.3 and 20.1 dB above the simulated HD3 (listed miss model_sopa_eq34_printed). Rebuilt from eqs. (19), (29) and (31) to (33) with the describing-function amplitude, it is 1.59 dB from the simulation for the zeroth order and 3.05 dB for the first order, just outside the 3 dB the paper reports (listed miss model_sopa_first_order_hd3). The paper quotes a first-order loop gain of about 10.0, while eq. (30) with its own parameters gives 17.3.
- Eq. (19) itself holds. A comparator driven by three sines, as in Section 3 of the paper, is read by the edge-time spectrum, and the tests of the SOPA closed forms hold its third harmonic to eqs. (19) and (20) within 1 % for A_in up to 0.7.

## The ideal integrator

With F = 1/(s·τ + ε), Re{F(ωc)} takes the sign of ε while Im{F} hardly moves. The component of the third harmonic that eq. (16) predicts, F(3µ)·U3 along sin 3µt, follows the sign of ε and falls by 69 dB when ε = 0. The test of the ideal integrator holds these two facts.

The magnitude of the third harmonic does not vanish with an ideal integrator. It is in quadrature with the eq. (16) term and grows as µ², from −94.5 dB at 3.125 MHz to −70.3 dB at 12.5 MHz for this example, a dynamic term that the quasi-static derivation of eq. (23) leaves out. A constant real part, F = 1/(s·τ) + r, gives no eq. (23) harmonic at all, as the plan states for Cff. Eq. (23) applied with Re{F} = r would predict −31.6 dB, while the simulation reads −82 dB for r = +0.05 and −63 dB for r = −0.05.

## What it means for the modulator

At the typical point of the plan (integrator with RC = 50 ns and a finite gain A0 = 3000, Vth = 0.22, d = 2.45 ns, τz = 2.2 ns, 200 kHz at A = 0.7, two input periods with a Hann window), the model gives:

- fc = 22.22 MHz, equal to 1/(4·(RC·Vth + d − τz)) of the plan to 6e-6, and 22.73 MHz without the delay and the zero;
- HD3 = −88.2 dBc and HD5 = −99.3 dBc, against −118.7 dBc from eq. (23).

The loop alone therefore gives an HD3 about 30 dB above eq. (23) and above the −121 dBc hand reference of the plan, which is kept as a check of eq. (23) only. It is still 33 dB below the specification's −55 dBc row, so the row is decided by the circuit (resistor voltage coefficient, OTA input stage, switch charge), as the plan expects.

## What the model leaves out

- noise, jitter and metastability of the trigger;
- a delay that depends on the slope or the overdrive, and different delays on the two edges;
- a crossing of the other threshold during the delay d, which the model does not look for;
- finite slew, output swing and supply of the integrator, offsets and hysteresis of real comparators;
- inputs other than DC plus sines.

The bracketing grid can in principle step over a crossing and its return when both fall between two grid points and the distance does not turn back at a grid point. The grazing search covers the case where it does.

On the first-order example the solve_ivp second method agrees with the event-exact model to 1e-13 % in the mean carrier and 2e-11 dB in d3, and the resampled FFT (2^22 samples) agrees with the edge-time spectrum to 0.01 dB at the third harmonic. The wall-time ratio of solve_ivp to the event-exact model is printed as a benchmark and is not held to any value.
