* rdac8 model amp step: the output core in gain of two, full-scale steps through the ladder's output network
* Template of the model command bench, which writes the network, its own includes and the device lines.
.include $ROOT/analog/core.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* Full-scale steps with 1 ns edges at 0.2 us and 0.7 us, through the ladder's output resistance
* and the part of its capacitance that is not the core's own input (source_ohm, source_farad)
vsrc src 0 pwl(0 0.1 0.2u 0.1 0.201u 0.71 0.7u 0.71 0.701u 0.1)
rsrc src vin {source_ohm}
csrc vin 0 {source_farad}

xcore vin out fbm fbm fbr fbr vbp vbn vdd 0 core

* load
rload out mid 1k
cload out 0 10p

* starting points at code 0, from the corner's estimates as in the dc bench
.nodeset v(out)=0.2 v(xcore.rout)=0.2
.nodeset v(xcore.rn1)={vdd-vsg+0.045} v(xcore.xmain.n1)={vdd-vsg}
.nodeset v(xcore.xmain.ma)={vdd-vsg-0.05} v(xcore.xrep.ma)={vdd-vsg-0.05} v(xcore.xrep.vdum)={vdd-vsg}
.nodeset v(xcore.xmain.dp)={vdp} v(xcore.xmain.dn)={vdp} v(xcore.xrep.dp)={vdp} v(xcore.xrep.dn)={vdp}
.nodeset v(vbn)={vbn} v(vbp)={vdd-vsg}

.control
set num_threads=1
set wr_singlescale
save v(vin) v(out)
* devices: save
tran 0.2n 1.2u 0.1u
set wr_vecnames
wrdata model_amp_step.txt v(vin) v(out)
* devices: write
.endc
.end
