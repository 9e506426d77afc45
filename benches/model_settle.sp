* rdac8 model settle: the Verilog-A model through the settle bench's full-scale steps into 1 kOhm and 10 pF
* Template of the model command bench, which writes the model's parameters at its marker.
.option reltol=1e-4

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2

* all bits together: code 0, 255 at 0.5 us, 0 at 1.5 us, 1 ns edges through 1 kOhm
vcode code 0 pwl(0 0 0.5u 0 0.501u {vdd} 1.5u {vdd} 1.501u 0)
rd0 code d0 1k
rd1 code d1 1k
rd2 code d2 1k
rd3 code d3 1k
rd4 code d4 1k
rd5 code d5 1k
rd6 code d6 1k
rd7 code d7 1k

ndut d0 d1 d2 d3 d4 d5 d6 d7 vrefh vrefl out vdd 0 rdac8_fitted
* model: parameters

* load
rload out mid 1k
cload out 0 10p

.control
pre_osdi rdac8.osdi
set num_threads=1
save v(out) v(code)
* the settle bench's time steps
option trtol=1
tran 2n 2.5u 0.2u 2n
set wr_singlescale
set wr_vecnames
wrdata model_settle.txt v(code) v(out)
.endc
.end
