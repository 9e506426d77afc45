* rdac8 noise: output noise density at mid-code, 1 kHz to 10 MHz
.include $ROOT/analog/core.sp
.include $ROOT/analog/rdac8.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 dc {vrefh} ac 1
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2
ib 0 ibias 20u

* code 128 through a 1 kOhm source resistance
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
set wr_singlescale
set wr_vecnames

* spectrum, ten points a decade, which lands on 100 kHz
noise v(out) vrh dec 10 1k 10meg
setplot noise1
wrdata noise_spectrum.txt onoise_spectrum

* Each device's share at 100 kHz alone, since the sweep with every contribution would write
* tens of MB a run.
noise v(out) vrh lin 1 100k 100k 1
setplot noise3
wrdata noise.txt all
.endc
.end
