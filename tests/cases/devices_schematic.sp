* small output core in hierarchy, as the schematic has it
.subckt amp inp inn out n1 vbp vdd vss
XMT tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1p dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w = 12 l = 0.6
+ ad=1.74 as=1.74 pd=12.29 ps=12.29
xm1n dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=1.74 as=1.74 pd=12.29 ps=12.29
xm4 n1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=7 l=2 ad=1.015 as=1.015 pd=7.29 ps=7.29 $ mirror
* two fingers of the fixed output device
xm6_0 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm6_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8
+ w=10 l=0.5
* a comment between continuation lines
+ ad=1.45 as=1.45 pd=10.29 ps=10.29
.ends amp

.subckt replica inp inn out n1 vbp vdd vss
xmt tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=1 ad=1.45 as=1.45 pd=10.29 ps=10.29
xm1p dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=1.74 as=1.74 pd=12.29 ps=12.29
xm1n dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=12 l=0.6 ad=1.74 as=1.74 pd=12.29 ps=12.29
xm6r out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
.ends replica

.SUBCKT CORE vin out fbm inm fbr inr vbp vdd vss
xmain vin inm out n1 vbp vdd vss amp
xrep vin inr rout rn1 vbp vdd vss replica
xrl rout vss vss sky130_fd_pr__res_high_po w=2.85 l=51.43
xmc_0 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xmc_1 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
xmc_2 out rn1 vdd vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5 ad=1.45 as=1.45 pd=10.29 ps=10.29
cw_out out vss 60f
.ENDS CORE
