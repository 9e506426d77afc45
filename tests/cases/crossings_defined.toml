include = "tests/cases/crossings_included.toml"

[[corner]]
name = "ss_lv_hot_rhigh"
process = "ss"
vdd = 1.62
temp = 85
res = "high"
cap = "high"
params = { vrefl = 0.1, vrefh = 0.71 }

[[spec]]
name = "range_low"
figure = "dc.swing_low_v"
max = 0.2
unit = "V"

[[spec]]
name = "review_switch_ron_h"
figure = "ladder_dc.ron_h_ohm"
max = 17
unit = "Ohm"

[[bench]]
name = "dc"
deck = "benches/dc.sp"
