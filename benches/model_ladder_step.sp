* rdac8 model ladder step: the ladder and its switches alone, open output, stepped as the amplifier deck, and its output impedance
* Template of the model command bench, which writes its own includes and the device lines.

vdd vdd 0 {vdd}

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

xsw0 d0 s0 vrefh vrefl vdd 0 ladder_switch
xsw1 d1 s1 vrefh vrefl vdd 0 ladder_switch
xsw2 d2 s2 vrefh vrefl vdd 0 ladder_switch
xsw3 d3 s3 vrefh vrefl vdd 0 ladder_switch
xsw4 d4 s4 vrefh vrefl vdd 0 ladder_switch
xsw5 d5 s5 vrefh vrefl vdd 0 ladder_switch
xsw6 d6 s6 vrefh vrefl vdd 0 ladder_switch
xsw7 d7 s7 vrefh vrefl vdd 0 ladder_switch
xswt 0 st vrefh vrefl vdd 0 ladder_switch
xladder s0 s1 s2 s3 s4 s5 s6 s7 st vin 0 ladder

* test current into the open output for its impedance
iin 0 vin dc 0 ac 0

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
save v(vin)
* devices: save
tran 0.1n 1.2u 0 0.1n
wrdata model_ladder_step.txt v(vin)
* devices: write

* impedance at code 0
alter iin acmag = 1
op
ac dec 20 1k 1g
unset wr_vecnames
wrdata model_ladder_step_impedance.txt v(vin)
.endc
.end
