[[spec]]
name = "fc"
figure = "carrier.fc_mhz"
min = 10e6
max = 40e6
unit = "Hz"

[[spec]]
name = "fc_theory"
figure = "carrier.fc_eq10_error_pct"
max = 25
unit = "%"

[[spec]]
name = "fmean_theory"
figure = "tone.fmean_eq24_error_pct"
max = 25
unit = "%"
