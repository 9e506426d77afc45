* rdac8 dc: core in gain of two, input swept through the ladder's source resistance
* Template of the dc command bench, which writes its own includes and the device lines.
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

* Starting points for the amplifier nodes, since the kit's compatibility mode solves every point
* of a sweep afresh. With the out and n1 nodes alone, half the points of the extracted core fell
* back on gmin stepping (30 s a sweep).
.nodeset v(out)=0.81 v(xcore.rout)=0.82 v(xcore.rn1)={vdd-1.08} v(xcore.xmain.n1)={vdd-1.13}
+ v(xcore.xmain.ma)={vdd-1.18} v(xcore.xrep.ma)={vdd-1.18} v(xcore.xrep.vdum)={vdd-1.13}
+ v(xcore.xmain.dp)=0.53 v(xcore.xmain.dn)=0.53 v(xcore.xrep.dp)=0.53 v(xcore.xrep.dn)=0.53
+ v(vbn)=0.73 v(vbp)={vdd-1.13}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* node voltages on a fine sweep
save v(vin) v(out) v(fbm) v(fbr) v(xcore.rout)
dc vsrc 0.05 0.76 0.01
let vid = v(vin) - v(fbm)
let vidr = v(vin) - v(fbr)
wrdata dc.txt v(vin) v(out) vid xcore.rout vidr

* Device quantities on a coarse sweep of the range alone. Saving any of them makes ngspice
* solve every point with gmin stepping, so they take eleven points.
* devices: save
dc vsrc 0.1 0.71 0.061
* devices: write
.endc
.end
