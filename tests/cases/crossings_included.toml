kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ff_hv_cold_rlow"
process = "ff"
vdd = 1.98
temp = -40
res = "low"
cap = "low"
params = { vrefl = 0.1, vrefh = 0.71 }

[[spec]]
name = "gain"
figure = "dc.gain_db"
min = 60
unit = "dB"
samples = 30
