* rdac8 model sfdr: full-scale sine quantised to 8 bits, updated at 2 MS/s, into 1 kOhm and 10 pF
* Template of the model command bench, which writes the parameters, the code bits and the run at its markers.
.option reltol=1e-4

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2

* code bits, 1 ns edges through 1 kOhm
* model: code bits

ndut d0 d1 d2 d3 d4 d5 d6 d7 vrefh vrefl out vdd 0 rdac8_fitted
* model: parameters

* load
rload out mid 1k
cload out 0 10p

.control
pre_osdi rdac8.osdi
set num_threads=1
save v(out)
* model: run
set wr_singlescale
set wr_vecnames
wrdata model_sfdr.txt v(out)
.endc
.end
