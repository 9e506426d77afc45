* rdac8 output core: main and replica amplifiers, coupling device, feedback networks, replica load
.subckt core vin out fbm inm fbr inr vbp vbn vdd vss

* main amplifier and its gain-of-two divider
xmain vin inm out vbp vbn vdd vss amp_main
xfbm out fbm vss fb_main

* replica at one third width, same gain, on its own 3 kOhm load to mid-supply
xrep vin inr rout rn1 vbp vbn vdd vss amp_replica
xfbr rout fbr vss fb_replica
xrlh vdd rout vss sky130_fd_pr__res_high_po w=2.85 l=51.43
xrll rout vss vss sky130_fd_pr__res_high_po w=2.85 l=51.43

* coupling device, three times M6r: injects the replica's output current into the main output
xmc_0 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92
xmc_1 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92
xmc_2 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92

.ends core
