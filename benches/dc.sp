* rdac8 dc: core in gain of two, input swept through the ladder's source resistance
.include $ROOT/analog/core.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* input through the ladder's Thevenin resistance
vsrc src 0 0.4
rsrc src vin 12k

xcore vin out fbm fbm fbr fbr vbp vbn vdd 0 core

* load
rload out mid 1k
cload out 0 10p

* Starting points for the amplifier nodes, since every point of the sweep is
* solved afresh and falls back on gmin stepping without them
.nodeset v(out)=0.81 v(xcore.rout)=0.82 v(xcore.rn1)=1.16 v(xcore.xmain.n1)=0.67

.control
set num_threads=1
save v(vin) v(out) v(fbm) v(fbr) v(xcore.rout) @m.xcore.xmc_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xrep.xm6r_0.msky130_fd_pr__pfet_01v8_lvt[id] @m.xcore.xmain.xm6_0.msky130_fd_pr__pfet_01v8[id]
dc vsrc 0.05 0.76 0.005
let vid = v(vin) - v(fbm)
let vidr = v(vin) - v(fbr)
let imc = @m.xcore.xmc_0.msky130_fd_pr__pfet_01v8_lvt[id]
let im6r = @m.xcore.xrep.xm6r_0.msky130_fd_pr__pfet_01v8_lvt[id]
let im6 = @m.xcore.xmain.xm6_0.msky130_fd_pr__pfet_01v8[id]
set wr_singlescale
set wr_vecnames
wrdata dc.txt v(vin) v(out) vid xcore.rout vidr imc im6r im6
.endc
.end
