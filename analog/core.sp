* rdac8 output core: main and replica amplifiers, coupling device, feedback networks, trimmed replica load
.subckt core vin out fbm inm fbr inr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd vss

* main amplifier and its gain-of-two divider
xmain vin inm out n1 vbp vbn vdd vss amp_main
xfbm out fbm vss fb_main

* replica at one third width, same gain, on its own 3 kOhm load to mid-supply
xrep vin inr rout rn1 vdum vbp vbn vdd vss amp_replica
xfbr rout fbr vss fb_replica

* coupling device, three times M6r: injects the replica's output current into the main output
xmc_0 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92
xmc_1 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92
xmc_2 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92

* Replica load. Equal legs to each rail carry no current at mid-supply, so a trim step changes the
* slope of the replica's output current and leaves the output stages' bias alone.
* base pair, 7.32 kOhm a leg at tt: 0.82 of the 3 kOhm target conductance
xrlh vdd rout vss sky130_fd_pr__res_high_po w=2.85 l=62.995
xrll rout vss vss sky130_fd_pr__res_high_po w=2.85 l=62.995

* Trim pairs of 1, 2, 4, 8 and 16 steps of 1.2 % of the target (500 kOhm a leg for one step), so
* codes 0 to 31 span 0.82 to 1.19 and the reset code 15 gives 1.00. Every leg is built of one
* 62.5 kOhm unit, 0.35 um wide for its length: 8, 4 and 2 in series, one, and two in parallel.
* bit 0, 500 kOhm a leg
xt0h_0 rout t0h_1 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_1 t0h_1 t0h_2 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_2 t0h_2 t0h_3 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_3 t0h_3 t0h_4 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_4 t0h_4 t0h_5 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_5 t0h_5 t0h_6 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_6 t0h_6 t0h_7 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0h_7 t0h_7 t0h vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_0 rout t0l_1 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_1 t0l_1 t0l_2 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_2 t0l_2 t0l_3 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_3 t0l_3 t0l_4 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_4 t0l_4 t0l_5 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_5 t0l_5 t0l_6 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_6 t0l_6 t0l_7 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt0l_7 t0l_7 t0l vss sky130_fd_pr__res_high_po w=0.35 l=61.86
* bit 1, 250 kOhm a leg
xt1h_0 rout t1h_1 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1h_1 t1h_1 t1h_2 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1h_2 t1h_2 t1h_3 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1h_3 t1h_3 t1h vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1l_0 rout t1l_1 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1l_1 t1l_1 t1l_2 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1l_2 t1l_2 t1l_3 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt1l_3 t1l_3 t1l vss sky130_fd_pr__res_high_po w=0.35 l=61.86
* bit 2, 125 kOhm a leg
xt2h_0 rout t2h_1 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt2h_1 t2h_1 t2h vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt2l_0 rout t2l_1 vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt2l_1 t2l_1 t2l vss sky130_fd_pr__res_high_po w=0.35 l=61.86
* bit 3, 62.5 kOhm a leg
xt3h_0 rout t3h vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt3l_0 rout t3l vss sky130_fd_pr__res_high_po w=0.35 l=61.86
* bit 4, 31.25 kOhm a leg
xt4h_0 rout t4h vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt4h_1 rout t4h vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt4l_0 rout t4l vss sky130_fd_pr__res_high_po w=0.35 l=61.86
xt4l_1 rout t4l vss sky130_fd_pr__res_high_po w=0.35 l=61.86

* Trim switches at the rail ends, binary-weighted like their legs so every leg sees the same
* fraction: one 1 um PMOS finger (3.7 kOhm at tt, 4.9 kOhm at ss_cold) and one 0.5 um NMOS
* finger (2.0 kOhm) for each 500 kOhm of leg, under 1 % of the leg at every corner.
xs0h t0h trimb0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs0l t0l trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs1h t1h trimb1 vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 nf=2 ad=0.29 as=0.29 pd=2.58 ps=2.58
xs1l t1l trim1 vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 nf=2 ad=0.145 as=0.145 pd=1.58 ps=1.58
xs2h t2h trimb2 vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 nf=4 ad=0.58 as=0.58 pd=5.16 ps=5.16
xs2l t2l trim2 vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 nf=4 ad=0.29 as=0.29 pd=3.16 ps=3.16
xs3h t3h trimb3 vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 nf=8 ad=1.16 as=1.16 pd=10.32 ps=10.32
xs3l t3l trim3 vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 nf=8 ad=0.58 as=0.58 pd=6.32 ps=6.32
xs4h t4h trimb4 vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=16 ad=2.32 as=2.32 pd=20.64 ps=20.64
xs4l t4l trim4 vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=16 ad=1.16 as=1.16 pd=12.64 ps=12.64

* inverters for the PMOS gates, small: each drives at most 16 um of gate
xi0n trimb0 trim0 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi0p trimb0 trim0 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi1n trimb1 trim1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi1p trimb1 trim1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi2n trimb2 trim2 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi2p trimb2 trim2 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi3n trimb3 trim3 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi3p trimb3 trim3 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi4n trimb4 trim4 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi4p trimb4 trim4 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

* Test gates from n1 and vdum to atest. L=0.5 keeps the off current far under 1 nA at ff_hot.
* Their few kOhm on-resistance also parts the tester's cable from the Miller node n1.
xg1n atest at_n1 n1 vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg1p atest at_n1b n1 vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2n atest at_dum vdum vss sky130_fd_pr__nfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xg2p atest at_dumb vdum vdd sky130_fd_pr__pfet_01v8 w=1 l=0.5 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
* inverters for the test gates' PMOS halves, minimum size: each drives 1 um of gate
xi5n at_n1b at_n1 vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi5p at_n1b at_n1 vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58
xi6n at_dumb at_dum vss vss sky130_fd_pr__nfet_01v8 w=0.5 l=0.15 nf=1 ad=0.145 as=0.145 pd=1.58 ps=1.58
xi6p at_dumb at_dum vdd vdd sky130_fd_pr__pfet_01v8 w=1 l=0.15 nf=1 ad=0.29 as=0.29 pd=2.58 ps=2.58

.ends core
