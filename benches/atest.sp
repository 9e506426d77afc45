* rdac8 atest: the current into the test pin with both test gates off, the pin at 0 V and at VDD
.include $ROOT/analog/core.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* input through the ladder's Thevenin resistance
vsrc src 0 0.4
rsrc src vin 12k

* trim code 0 and both test gates off, through 1 kOhm
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vat1 a1 0 0
vat2 a2 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rat1 a1 at_n1 1k
rat2 a2 at_dum 1k

* a source forces the pin
vforce atest 0 0

xcore vin out fbm fbm fbr fbr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd 0 core

* load
rload out mid 1k
cload out 0 10p

* starting points at mid-range from the typical corner's operating point
.nodeset v(out)=0.8 v(xcore.rout)=0.8 v(xcore.rn1)={vdd-1.08} v(xcore.n1)={vdd-1.13}
.nodeset v(xcore.vdum)={vdd-1.13} v(vbn)=0.73 v(vbp)={vdd-1.13}

.control
set num_threads=1
let supply = 0
op
let const.supply = v(vdd)
destroy
dc vforce 0 $&supply $&supply
let leak_low_na = -i(vforce)[0] * 1e9
let leak_high_na = -i(vforce)[1] * 1e9
echo "atest_leak_low_na = $&leak_low_na"
echo "atest_leak_high_na = $&leak_high_na"
.endc
.end
