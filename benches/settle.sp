* rdac8 settle: full-scale steps up and down into 1 kOhm and 10 pF
* Template of the settle command bench, which writes its own includes and the device lines.
.include $ROOT/analog/core.sp
.include $ROOT/analog/rdac8.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2
ib 0 ibias 20u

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

vhigh high 0 {vdd}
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
save v(out) v(code)
* devices: save
* Steps of 2 ns at most, as the band exit and the 90 % point are interpolated between points.
* A truncation tolerance of 1 (default 7) keeps the steps fine while the output slews, which is
* where M6 carries its least current.
option trtol=1
tran 2n 2.5u 0.2u 2n
set wr_singlescale
set wr_vecnames
wrdata settle.txt v(code) v(out)
* devices: write
.endc
.end
