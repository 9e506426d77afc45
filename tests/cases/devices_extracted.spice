* core, extracted: every finger its own device, ends in either order
.subckt core vin out fbm inm fbr inr vbp vdd vss
X0 vdd rn1 out vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X1 rout rn1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29
+ as=1.45 ps=10.29 w=10 l=0.5
X3 xmain_tail vin xmain_dp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.6
X4 xmain_dn inm xmain_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.6
X5 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X6 vdd n1 out vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X7 xrep_tail vin xrep_dp vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.6
X8 xrep_dn inr xrep_tail vdd sky130_fd_pr__pfet_01v8_lvt ad=1.74 pd=12.29 as=1.74 ps=12.29 w=12 l=0.6
X9 vdd rn1 rout vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X10 vdd vdd vdd vdd sky130_fd_pr__pfet_01v8 ad=1.45 pd=10.29 as=1.45 ps=10.29 w=10 l=0.5
X11 n1 xmain_dn vss vss sky130_fd_pr__nfet_01v8_lvt ad=1.015 pd=7.29 as=1.015 ps=7.29 w=7 l=2
X12 rout vss vss sky130_fd_pr__res_high_po_2p85 l=51.43
Cw0 out vss 6e-14
.ends core
