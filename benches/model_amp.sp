* rdac8 model amp: the output core in gain of two at mid-code, responses for the model's fit
* Template of the model command bench, which writes its own includes and the device lines.
.include $ROOT/analog/core.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* mid-code input through the ladder's Thevenin resistance
vsrc src 0 dc 0.405 ac 0
rsrc src vin 12k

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

* load, and a test current into the output for its impedance
rload out mid 1k
cload out 0 10p
iout 0 out dc 0 ac 0

* starting points at mid-code, from the corner's estimates as in the dc bench
.nodeset v(out)=0.81 v(xcore.rout)=0.81
.nodeset v(xcore.rn1)={vdd-vsg+0.045} v(xcore.n1)={vdd-vsg}
.nodeset v(xcore.xmain.ma)={vdd-vsg-0.05} v(xcore.xrep.ma)={vdd-vsg-0.05} v(xcore.vdum)={vdd-vsg}
.nodeset v(xcore.xmain.dp)={vdp} v(xcore.xmain.dn)={vdp} v(xcore.xrep.dp)={vdp} v(xcore.xrep.dn)={vdp}
.nodeset v(vbn)={vbn} v(vbp)={vdd-vsg}

.control
set num_threads=1
set wr_singlescale
save v(vin) v(out) v(fbm)

* closed-loop response out / vin and the divider's fbm / out
alter vsrc acmag = 1
ac dec 20 1k 1g
wrdata model_amp_input.txt v(vin) v(out) v(fbm)
alter vsrc acmag = 0

* closed-loop output impedance
alter iout acmag = 1
ac dec 20 1k 1g
wrdata model_amp_output.txt v(out)
* devices: save
* devices: write
.endc
.end
