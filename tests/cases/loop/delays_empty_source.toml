[ota_lag]
tt = { ns = 1.0, source = "test case" }
ss_cold = { ns = 1.2, source = "test case" }
ss_hot = { ns = 1.1, source = "test case" }
ff_cold = { ns = 0.9, source = "test case" }
ff_hot = { ns = 0.8, source = "test case" }

[ota_lag_t_over_r]
tt = { ns = 1.0, source = "test case" }
ss_cold = { ns = 1.3, source = "test case" }
ss_hot = { ns = 1.2, source = "test case" }
ff_cold = { ns = 0.8, source = "test case" }
ff_hot = { ns = 0.7, source = "test case" }

[schmitt]
tt = { ns = 1.0, source = "test case" }
ss_cold = { ns = 1.5, source = "test case" }
ss_hot = { ns = 1.5, source = "test case" }
ff_cold = { ns = 0.7, source = "test case" }
ff_hot = { ns = 0.7, source = "test case" }

[dac]
tt = { ns = 0.2, source = "  " }
ss_cold = { ns = 0.4, source = "test case" }
ss_hot = { ns = 0.4, source = "test case" }
ff_cold = { ns = 0.1, source = "test case" }
ff_hot = { ns = 0.1, source = "test case" }
