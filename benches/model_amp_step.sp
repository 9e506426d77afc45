* rdac8 model amp step: the output core in gain of two, full-scale steps as the ladder gives them
* Template of the model command bench, which writes the source, its own includes and the device lines.
.include $ROOT/analog/core.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* Full-scale steps at 0.2 us and 0.7 us from a source that, through two RC sections fitted to the
* ladder's own output impedance, gives the ladder's open-circuit steps at vin
* model: source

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

xcore vin out fbm fbm fbr fbr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd 0 core

* load
rload out mid 1k
cload out 0 10p

* starting points at code 0, from the corner's estimates as in the dc bench
.nodeset v(out)=0.2 v(xcore.rout)=0.2
.nodeset v(xcore.rn1)={vdd-vsg+0.045} v(xcore.n1)={vdd-vsg}
.nodeset v(xcore.xmain.ma)={vdd-vsg-0.05} v(xcore.xrep.ma)={vdd-vsg-0.05} v(xcore.vdum)={vdd-vsg}
.nodeset v(xcore.xmain.dp)={vdp} v(xcore.xmain.dn)={vdp} v(xcore.xrep.dp)={vdp} v(xcore.xrep.dn)={vdp}
.nodeset v(vbn)={vbn} v(vbp)={vdd-vsg}

.control
set num_threads=1
set wr_singlescale
save v(vin) v(out)
* devices: save
* 1 ns steps at most, as the settling times and slew rates read from it are interpolated
tran 1n 1.2u 0.1u 1n
set wr_vecnames
wrdata model_amp_step.txt v(vin) v(out)
* devices: write
.endc
.end
