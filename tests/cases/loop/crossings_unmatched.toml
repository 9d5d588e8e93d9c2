[[corner]]
name = "ss_low_passives_cold"
process = "ss"
vdd = 1.62
temp = -40
res = "low"
cap = "low"

[[corner]]
name = "ss_low_passives_hot"
process = "ss"
vdd = 1.62
temp = 100
res = "low"
cap = "low"

[[corner]]
name = "ff_high_passives_hot"
process = "ff"
vdd = 1.62
temp = 125
res = "high"
cap = "high"
