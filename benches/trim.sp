* rdac8 trim: the search criterion through atest at every trim code
.include $ROOT/analog/core.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* input through the ladder's Thevenin resistance
vsrc src 0 0.4
rsrc src vin 12k

* trim bits and test gates through 1 kOhm, set by alter
vt0 t0 0 0
vt1 t1 0 0
vt2 t2 0 0
vt3 t3 0 0
vt4 t4 0 0
vat1 a1 0 0
vat2 a2 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rat1 a1 at_n1 1k
rat2 a2 at_dum 1k

* the meter's 10 MOhm on atest
rmeter atest 0 10meg

xcore vin out fbm fbm fbr fbr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd 0 core

* load
rload out mid 1k
cload out 0 10p

* starting points from the typical corner's operating point, the outputs at vstart, each reading's
* own output
.param vstart=0.8
.nodeset v(out)={vstart} v(xcore.rout)={vstart} v(xcore.rn1)={vdd-1.08} v(xcore.n1)={vdd-1.13}
.nodeset v(xcore.vdum)={vdd-1.13} v(vbn)=0.73 v(vbp)={vdd-1.13}

* KLU solves each iteration of the extracted core about 3.7 times faster than the sparse solver,
* with the same figures to six digits.
.option klu

.control
set num_threads=1

* criterion at every trim code: (n1 - vdum) at code 240 less that at code 16, read on atest. Each
* reading is one point solved from starting points at its own output (0.276 V at code 16, 1.344 V
* at code 240), in about 13 iterations where a two-point sweep from mid-range takes about 500, so
* the readings run code by code under one reset for each of the two outputs; alter sets the trim
* drive and the test gates, and a reset would undo it.
let supply = 0
op
let const.supply = v(vdd)
destroy
let inputs = vector(2)
compose inputs values 0.138125 0.671875
let starts = vector(2)
compose starts values 0.27625 1.34375
let readings = vector(128)
let point = 0
let trim = 0
let weight = 1
let bit = 0
let level = 0
let input = 0
let start = 0
let criterion = 0
while point < 2
  let start = starts[point]
  alterparam vstart = $&start
  reset
  let input = inputs[point]
  let trim = 0
  while trim < 32
    let bit = 0
    let weight = 1
    while bit < 5
      let level = supply * (floor(trim / weight) - 2 * floor(trim / (2 * weight)))
      alter vt$&bit dc = $&level
      let bit = bit + 1
      let weight = 2 * weight
    end
    alter vat1 dc = $&supply
    alter vat2 dc = 0
    dc vsrc $&input $&input 1
    if length(v(atest)) <> 1
      echo "trim: the reading at trim $&trim gave $&length(v(atest)) points"
      quit 1
    end
    let const.readings[4 * trim + point] = v(atest)
    destroy
    alter vat1 dc = 0
    alter vat2 dc = $&supply
    dc vsrc $&input $&input 1
    if length(v(atest)) <> 1
      echo "trim: the reading at trim $&trim gave $&length(v(atest)) points"
      quit 1
    end
    let const.readings[4 * trim + point + 2] = v(atest)
    destroy
    let trim = trim + 1
  end
  let point = point + 1
end
echo "trim criterion" > trim_steps.txt
let trim = 0
while trim < 32
  let criterion = (readings[4 * trim + 1] - readings[4 * trim + 3]) - (readings[4 * trim] - readings[4 * trim + 2])
  echo "$&trim $&criterion" >> trim_steps.txt
  let trim = trim + 1
end

.endc
.end
