[[spec]]
name = "fc"
figure = "carrier.fc_mhz"
min = 10
max = 40
unit = "MHz"

[[spec]]
name = "fmean_theory"
figure = "tone.fmean_eq24_error_pct"
max = 25
unit = "%"
