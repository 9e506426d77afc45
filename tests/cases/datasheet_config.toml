include = "signoff/demo.limits.toml"

[[spec]]
name = "review_switch_ron_h"
figure = "ladder_dc.ron_h_ohm"
max = 17
unit = "Ohm"
about = "largest on-resistance of a switch to VREFH"
