kind = "models"
kit = "sky130"

[[corner]]
name = "tt"
process = "tt"
vdd = 1.8
temp = 27

[[corner]]
name = "ss_cold"
process = "ss"
vdd = 1.62
temp = -40

[[spec]]
name = "gain"
figure = "dc.gain_db"
min = 60
unit = "dB"
about = "effective DC gain"
corners = ["tt", "ss_cold"]
samples = 2

[[spec]]
name = "inl"
figure = "linearity.inl_lsb"
max = 0.5
unit = "LSB"
about = "largest |INL| over all codes"
corners = ["tt", "ss_cold"]
samples = 2

[[spec]]
name = "noise"
figure = "noise.out_nv"
max = 60
unit = "nV/rtHz"
at = { temp = 85 }

[[spec]]
name = "gain_stretch"
figure = "dc.gain_db"
min = 74
unit = "dB"
stretch = true
corners = ["tt", "ss_cold"]
samples = 2

[[spec]]
name = "sfdr"
figure = "model.sfdr_dbc"
min = 50
unit = "dBc"
stretch = true

[[spec]]
name = "model_settling"
figure = "model.settle_error_pct"
max = 15
unit = "%"
