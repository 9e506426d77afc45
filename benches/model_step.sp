* rdac8 model step: the model through the amplifier deck's full-scale steps, one instance a trial
* Template of the model command bench, which writes the trials and the run at its markers.
.option reltol=1e-4

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2

* all bits together: code 0, 255 at 0.2 us, 0 at 0.7 us, 1 ns edges through 1 kOhm
vcode code 0 pwl(0 0 0.2u 0 0.201u {vdd} 0.7u {vdd} 0.701u 0)
rd0 code d0 1k
rd1 code d1 1k
rd2 code d2 1k
rd3 code d3 1k
rd4 code d4 1k
rd5 code d5 1k
rd6 code d6 1k
rd7 code d7 1k

* each trial with its own 1 kOhm and 10 pF
* model: trials

.control
pre_osdi rdac8.osdi
set num_threads=1
* model: run
.endc
.end
