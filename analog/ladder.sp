* R-2R ladder of res_high_po units, s7 is the MSB leg next to vin
.subckt ladder s0 s1 s2 s3 s4 s5 s6 s7 st vin vss

* Unit W 5.73 L 210: 12.0 kOhm nominal (noise allows Ru up to 12 kOhm) and
* 1203 um2, so sigma is 0.06 % against 0.08 % for the INL share (kit figures)

* termination leg, 2 Ru
xterma st mt vss sky130_fd_pr__res_high_po_5p73 l=210
xtermb mt n0 vss sky130_fd_pr__res_high_po_5p73 l=210

* bit legs, 2 Ru each
xleg0a s0 m0 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg0b m0 n0 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg1a s1 m1 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg1b m1 n1 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg2a s2 m2 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg2b m2 n2 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg3a s3 m3 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg3b m3 n3 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg4a s4 m4 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg4b m4 n4 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg5a s5 m5 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg5b m5 n5 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg6a s6 m6 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg6b m6 n6 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg7a s7 m7 vss sky130_fd_pr__res_high_po_5p73 l=210
xleg7b m7 vin vss sky130_fd_pr__res_high_po_5p73 l=210

* series string, Ru each
xseries0 n0 n1 vss sky130_fd_pr__res_high_po_5p73 l=210
xseries1 n1 n2 vss sky130_fd_pr__res_high_po_5p73 l=210
xseries2 n2 n3 vss sky130_fd_pr__res_high_po_5p73 l=210
xseries3 n3 n4 vss sky130_fd_pr__res_high_po_5p73 l=210
xseries4 n4 n5 vss sky130_fd_pr__res_high_po_5p73 l=210
xseries5 n5 n6 vss sky130_fd_pr__res_high_po_5p73 l=210
xseries6 n6 vin vss sky130_fd_pr__res_high_po_5p73 l=210

* estimated wire load
cwire0 n0 vss 4f
cwire1 n1 vss 4f
cwire2 n2 vss 4f
cwire3 n3 vss 4f
cwire4 n4 vss 4f
cwire5 n5 vss 4f
cwire6 n6 vss 4f
cwirevin vin vss 8f
.ends ladder
