* The cells of bench dc
* core, extracted by Magic
.subckt core vin out fbm inm fbr inr vbp vbn vdd vss
X0 vdd rn1 out vdd sky130_fd_pr__pfet_01v8 w=10 l=0.5
.ends
* bias
.subckt bias ibias vbp vbn vdd vss
.ends bias
