* rdac8 iq: mean supply current at mid-code from a settled transient
.include $ROOT/analog/core.sp
.include $ROOT/analog/rdac8.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* references and bias current come from their own bench sources, outside vdd
vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2
ib 0 ibias 20u

* code 128 through a 1 kOhm source resistance, from its own source
vhigh high 0 {vdd}
rd0 0 d0 1k
rd1 0 d1 1k
rd2 0 d2 1k
rd3 0 d3 1k
rd4 0 d4 1k
rd5 0 d5 1k
rd6 0 d6 1k
rd7 high d7 1k

* trim at its reset code 15 and the test gates off, through 1 kOhm; a meter's 10 MOhm on atest
rt0 high trim0 1k
rt1 high trim1 1k
rt2 high trim2 1k
rt3 high trim3 1k
rt4 0 trim4 1k
rat1 0 at_n1 1k
rat2 0 at_dum 1k
rmeter atest 0 10meg

xdut d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 at_n1 at_dum vrefh vrefl ibias out atest vdd 0 rdac8

* load
rload out mid 1k
cload out 0 10p

.control
set num_threads=1
save i(vdd) v(out)
tran 1n 4u
meas tran idd avg i(vdd) from=2u to=4u
meas tran vout avg v(out) from=2u to=4u
meas tran vout_early avg v(out) from=1u to=2u
let idd_ma = -idd * 1e3
let drift_mv = abs(vout - vout_early) * 1e3
echo "idd_ma = $&idd_ma"
echo "vout_v = $&vout"
echo "drift_mv = $&drift_mv"
.endc
.end
