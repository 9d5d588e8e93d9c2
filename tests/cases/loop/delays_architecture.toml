# Loop delay by part and locked corner. liclayout.sizing.loop refuses a value without its source.

# OTA LAG, BIAS RISING AS T/300 K
[ota_lag]
tt      = { ns = 1.40, source = "ota_int.lag_ns (row ota_loop_lag) on the extracted OTA, the OTA's sign-off run at 1a44dbc (signoff run signoff/asdm.toml), ideal bias rising as T/300 K" }
ss_cold = { ns = 1.67, source = "ota_int.lag_ns (row ota_loop_lag) on the extracted OTA, the OTA's sign-off run at 1a44dbc (signoff run signoff/asdm.toml), ideal bias rising as T/300 K" }
ss_hot  = { ns = 1.24, source = "ota_int.lag_ns (row ota_loop_lag) on the extracted OTA, the OTA's sign-off run at 1a44dbc (signoff run signoff/asdm.toml), ideal bias rising as T/300 K" }
ff_cold = { ns = 1.57, source = "ota_int.lag_ns (row ota_loop_lag) on the extracted OTA, the OTA's sign-off run at 1a44dbc (signoff run signoff/asdm.toml), ideal bias rising as T/300 K" }
ff_hot  = { ns = 1.29, source = "ota_int.lag_ns (row ota_loop_lag) on the extracted OTA, the OTA's sign-off run at 1a44dbc (signoff run signoff/asdm.toml), ideal bias rising as T/300 K" }

# OTA LAG, BIAS SCALED AS T/R OF RES_HIGH_PO
[ota_lag_t_over_r]
tt      = { ns = 1.40, source = "equal to ota_lag, because both bias laws give the same current at tt (liclayout architecture, Loop numbers)" }
ss_cold = { ns = 1.89, source = "the OTA's integrator deck on the extracted OTA rerun with 0.90 times the T/300 K bias, as the planned beta multiplier gives (Design review of the architecture, Review of the core, case 3)" }
ss_hot  = { ns = 1.63, source = "the OTA's integrator deck on the extracted OTA rerun with 0.83 times the T/300 K bias, as the planned beta multiplier gives (Design review of the architecture, Review of the core, case 3)" }
ff_cold = { ns = 1.29, source = "the OTA's integrator deck on the extracted OTA rerun with 1.21 times the T/300 K bias, as the planned beta multiplier gives (Design review of the architecture, Review of the core, case 3)" }
ff_hot  = { ns = 1.15, source = "the OTA's integrator deck on the extracted OTA rerun with 1.11 times the T/300 K bias, as the planned beta multiplier gives (Design review of the architecture, Review of the core, case 3)" }

# COMPARATOR OF THE PROBE, TAP CROSSING TO ITS OUTPUT
[schmitt]
tt      = { ns = 1.05, source = "middle of the 1.0 to 1.1 ns of the comparator probe on kit devices with ideal bias, 12 uA, zero-input ramp of 9 to 13 V/us (Design review of the architecture, Comparator probe)" }
ss_cold = { ns = 1.55, source = "middle of the 1.45 to 1.65 ns of the comparator probe on kit devices with ideal bias, 12 uA, zero-input ramp of 9 to 13 V/us (Design review of the architecture, Comparator probe)" }
ss_hot  = { ns = 1.55, source = "the ss_cold figure held for ss_hot, because the comparator probe reports ss at -40 C only; probe on kit devices with ideal bias, 12 uA, zero-input ramp of 9 to 13 V/us (Design review of the architecture, Comparator probe)" }
ff_cold = { ns = 0.75, source = "the 0.75 ns at ff, at no stated temperature, of the comparator probe on kit devices with ideal bias, 12 uA, zero-input ramp of 9 to 13 V/us (Design review of the architecture, Comparator probe)" }
ff_hot  = { ns = 0.75, source = "the 0.75 ns at ff, at no stated temperature, of the comparator probe on kit devices with ideal bias, 12 uA, zero-input ramp of 9 to 13 V/us (Design review of the architecture, Comparator probe)" }

# LATCH, DRIVERS, NON-OVERLAP AND SWITCH
[dac]
tt      = { ns = 0.20, source = "estimate of the delay table, not simulated (liclayout architecture, Loop numbers)" }
ss_cold = { ns = 0.40, source = "estimate of the delay table, not simulated (liclayout architecture, Loop numbers)" }
ss_hot  = { ns = 0.40, source = "estimate of the delay table, not simulated (liclayout architecture, Loop numbers)" }
ff_cold = { ns = 0.15, source = "estimate of the delay table, not simulated (liclayout architecture, Loop numbers)" }
ff_hot  = { ns = 0.15, source = "estimate of the delay table, not simulated (liclayout architecture, Loop numbers)" }
