* rdac8 top level: ladder, switches, output core and bias
.subckt rdac8 d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 at_n1 at_dum vrefh vrefl ibias out atest vdd vss

* code switches, LSB first; the termination switch stays on vrefl
xsw0 d0 s0 vrefh vrefl vdd vss ladder_switch
xsw1 d1 s1 vrefh vrefl vdd vss ladder_switch
xsw2 d2 s2 vrefh vrefl vdd vss ladder_switch
xsw3 d3 s3 vrefh vrefl vdd vss ladder_switch
xsw4 d4 s4 vrefh vrefl vdd vss ladder_switch
xsw5 d5 s5 vrefh vrefl vdd vss ladder_switch
xsw6 d6 s6 vrefh vrefl vdd vss ladder_switch
xsw7 d7 s7 vrefh vrefl vdd vss ladder_switch
xswt vss st vrefh vrefl vdd vss ladder_switch

xladder s0 s1 s2 s3 s4 s5 s6 s7 st vin vss ladder

* loop-break pairs joined here, next to the core
xcore vin out fbm fbm fbr fbr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd vss core

xbias ibias vbp vbn vdd vss bias

.ends rdac8
