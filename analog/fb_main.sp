* rdac8 main feedback divider, gain of two
.subckt fb_main out fb vss

* Rf = Rg = 10 kOhm, one res_high_po unit each (5 kOhm Thevenin at the input for the noise budget)
xrf out fb vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xrg fb vss vss sky130_fd_pr__res_high_po w=2.85 l=86.55

.ends fb_main
