* rdac8 replica feedback divider, three times the main resistance
.subckt fb_replica out fb vss

* Rf = Rg = 30 kOhm, three of the main units in series each
xrf_0 out f1 vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xrf_1 f1 f2 vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xrf_2 f2 fb vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xrg_0 fb g1 vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xrg_1 g1 g2 vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xrg_2 g2 vss vss sky130_fd_pr__res_high_po w=2.85 l=86.55

.ends fb_replica
