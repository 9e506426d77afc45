* rdac8 bias: NMOS diode for the bench current, PMOS diode for the tails
.subckt bias ibias vbp vbn vdd vss

* 20 uA diode, one 5 um finger of the sink family (33 fingers a sink unit)
xmb0 ibias vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58

* 10 kOhm and 2 pF keep the diode's noise and the pin's disturbances off the sinks (8 MHz corner)
xrf ibias vbn vss sky130_fd_pr__res_high_po w=2.85 l=86.55
xcf vbn vss sky130_fd_pr__cap_mim_m3_1 w=31 l=31

* 20 uA into a PMOS diode at 0.3 of the tail unit, so each tail unit carries 67 uA
xmb1 vbp vbn vss vss sky130_fd_pr__nfet_01v8 w=5 l=0.5 nf=1 ad=1.45 as=1.45 pd=10.58 ps=10.58
xmb2 vbp vbp vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

.ends bias
