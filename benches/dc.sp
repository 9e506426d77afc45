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

* Starting points for the amplifier nodes. ngspice solves every point of these sweeps afresh from
* them, and a point far from them falls back on gmin stepping (about 450 iterations against 13).
* The sweep therefore runs in six blocks of 12 points, each from starting points at its own
* output, and the command gives the corner's estimates of the PMOS V_SG, the bias diode and the
* first-stage diodes (vsg, vbn, vdp).
.param block=0
.nodeset v(out)={2*(0.105+0.12*block)} v(xcore.rout)={2*(0.105+0.12*block)}
.nodeset v(xcore.rn1)={vdd-vsg+0.045} v(xcore.xmain.n1)={vdd-vsg}
.nodeset v(xcore.xmain.ma)={vdd-vsg-0.05} v(xcore.xrep.ma)={vdd-vsg-0.05} v(xcore.xrep.vdum)={vdd-vsg}
.nodeset v(xcore.xmain.dp)={vdp} v(xcore.xmain.dn)={vdp} v(xcore.xrep.dp)={vdp} v(xcore.xrep.dn)={vdp}
.nodeset v(vbn)={vbn} v(vbp)={vdd-vsg}

* Bypass skips the model evaluation of a device whose voltages have not moved since the last
* iteration. It moves the outputs by less than 0.1 uV.
.option bypass=1

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Node voltages on a fine sweep, 0.05 V to 0.76 V in 10 mV steps, and device quantities on a
* coarse one, 0.1 V to 0.71 V in 61 mV steps. Each coarse point is solved in the block nearest to
* it and appended to the device table.
let inputs = vector(72)
let outputs = vector(72)
let differences = vector(72)
let replica_outputs = vector(72)
let replica_differences = vector(72)
let device_first = vector(6)
let device_last = vector(6)
compose device_first values 0.1 0.222 0.344 0.466 0.527 0.649
compose device_last values 0.161 0.283 0.405 0.466 0.588 0.71
let block = 0
let first = 0
let last = 0
let step = 0
let index = 0
unset appendwrite
while block < 6
  alterparam block = $&block
  reset

  * after the reset, which drops the saves
  save v(vin) v(out) v(fbm) v(fbr) v(xcore.rout)
  let first = 0.05 + 0.12 * block
  let last = first + 0.115
  dc vsrc $&first $&last 0.01
  if length(v(out)) <> 12
    echo "dc: block $&block gave $&length(v(out)) points"
    quit 1
  end
  let step = 0
  while step < 12
    let index = 12 * block + step
    let const.inputs[index] = v(vin)[step]
    let const.outputs[index] = v(out)[step]
    let const.differences[index] = v(vin)[step] - v(fbm)[step]
    let const.replica_outputs[index] = v(xcore.rout)[step]
    let const.replica_differences[index] = v(vin)[step] - v(fbr)[step]
    let step = step + 1
  end
  destroy

  let first = const.device_first[block]
  let last = const.device_last[block]
* devices: save
  dc vsrc $&first $&last 0.061
* devices: write
  destroy
  set appendwrite
  unset wr_vecnames
  let block = block + 1
end
unset appendwrite
set wr_vecnames

setplot new
let source = 0.05 + 0.01 * vector(72)
let vin = const.inputs
let out = const.outputs
let vid = const.differences
let rout = const.replica_outputs
let vidr = const.replica_differences
setscale source
wrdata dc.txt vin out vid rout vidr
.endc
.end
