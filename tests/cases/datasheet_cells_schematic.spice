* The cells of bench ladder_dc
* ladder_switch
.subckt ladder_switch d s vrefh vrefl vdd vss
.ends ladder_switch
* ladder
.subckt ladder s0 s1 s2 s3 s4 s5 s6 s7 st vin vss
.ends ladder
