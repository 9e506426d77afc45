* rdac8 dc: trim search as at test, then the core in gain of two at the corner
* Template of the dc command bench, which writes its own includes, settings and device lines.
.include $ROOT/analog/core.sp

* The search runs at 27 C and 1.8 V through the tester's 2 Ohm of supply resistance; the sweeps
* run at the corner, where 1 mOhm stands for the bench's own supply.
.param vsupply={vdd} rsupply=1m
vsup sup 0 {vsupply}
rsup sup vdd {rsupply}
vmid mid 0 {vsupply/2}

* 20 uA bench current into the bias diode
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* input through the ladder's Thevenin resistance
vsrc src 0 0.4
rsrc src vin 12k

* trim code and test gates through 1 kOhm, the meter's 10 MOhm on atest; the search sets the test
* gates by alter
.param trim=15
vt0 t0 0 {vsupply*(floor(trim/1)-2*floor(trim/2))}
vt1 t1 0 {vsupply*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vsupply*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vsupply*(floor(trim/8)-2*floor(trim/16))}
vt4 t4 0 {vsupply*(floor(trim/16)-2*floor(trim/32))}
vat1 a1 0 0
vat2 a2 0 0
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rat1 a1 at_n1 1k
rat2 a2 at_dum 1k
rmeter atest 0 10meg

xcore vin out fbm fbm fbr fbr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd 0 core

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
.nodeset v(xcore.rn1)={vsupply-vsg+0.045} v(xcore.n1)={vsupply-vsg}
.nodeset v(xcore.xmain.ma)={vsupply-vsg-0.05} v(xcore.xrep.ma)={vsupply-vsg-0.05} v(xcore.vdum)={vsupply-vsg}
.nodeset v(xcore.xmain.dp)={vdp} v(xcore.xmain.dn)={vdp} v(xcore.xrep.dp)={vdp} v(xcore.xrep.dn)={vdp}
.nodeset v(vbn)={vbn} v(vbp)={vsupply-vsg}

* Gains above 90 dB sit within the solver's tolerance at reltol 1e-4, where starting points move
* them by up to 0.65 dB, and the search reads steps of about 2 mV on nodes near 0.67 V.
.option reltol=1e-5

* Bypass skips the model evaluation of a device whose voltages have not moved since the last
* iteration. It moves the outputs by less than 0.1 uV.
.option bypass=1

* KLU solves each iteration of the extracted core about 3.7 times faster than the sparse solver,
* with the same figures to six digits.
.option klu

.control
set num_threads=1
set wr_singlescale
set wr_vecnames

* Trim search at test. atest reads n1 and then vdum at codes 16 and 240, and the criterion is
* (n1 - vdum) at 240 less that at 16, so the supply's drop cancels. It rises with the trim code, by
* about 2 mV a step, and crosses zero where the replica's current tracks the load's at 27 C.
* The search aims one step above that null, because the best code moves up with temperature by up
* to eight steps at 85 C and down by four to six at -40 C on the slow dies. A successive approximation keeps a bit
* while the criterion stays at or below the target, and the last code is compared with the one
* above.
* settings: search
let target = 0.002
let criterion = vector(32)
let measured = vector(32) * 0
let weights = vector(5)
compose weights values 16 8 4 2 1
let code_found = 0
let trial = 0
let step = 0
let n1_low = 0
let n1_high = 0
let dum_low = 0
let dum_high = 0
let value = 0
* Each reading is one point, solved from starting points at its own output (block 0.276 for code 16,
* 4.724 for code 240), in 12 to 14 iterations where a two-point sweep from one block takes about 500.
* A reset, which sets the starting points, costs about three times a reading, so each code reads
* first at the output whose starting points are in place and then resets for the other: one reset
* a code. alter sets the trim drive and the test gates, n1 first and then vdum, after any reset,
* which undoes it.
let search_inputs = vector(2)
compose search_inputs values 0.138125 0.671875
let search_blocks = (search_inputs - 0.105) / 0.12
let readings = vector(4)
let current = -1
let count = 0
let point = 0
let start = 0
let bit = 0
let weight = 1
let level = 0
let supply_level = 0
let first = 0
echo "trim n1_16 vdum_16 n1_240 vdum_240 criterion" > trim_search.txt
if search = 0
  let step = 7
  let code_found = 15
end
while step < 7
  if step < 5
    let trial = code_found + weights[step]
  end
  if step = 5
    let trial = code_found
  end
  if step = 6
    let trial = code_found + 1
    if trial > 31
      let trial = 31
    end
  end
  if measured[trial] = 0
    let count = 0
    while count < 2
      let point = count
      if current = 1
        let point = 1 - count
      end
      if point <> current
        let start = search_blocks[point]
        alterparam block = $&start
        reset
* settings: search temperature
        save v(atest)
        let current = point
      end
      let bit = 0
      let weight = 1
      while bit < 5
        let level = search_supply * (floor(trial / weight) - 2 * floor(trial / (2 * weight)))
        alter vt$&bit dc = $&level
        let bit = bit + 1
        let weight = 2 * weight
      end
      let first = search_inputs[point]
      alter vat1 dc = $&search_supply
      alter vat2 dc = 0
      dc vsrc $&first $&first 1
      if length(v(atest)) <> 1
        echo "dc: the search at trim $&trial gave $&length(v(atest)) points"
        quit 1
      end
      let const.readings[point] = v(atest)
      destroy
      alter vat1 dc = 0
      alter vat2 dc = $&search_supply
      dc vsrc $&first $&first 1
      if length(v(atest)) <> 1
        echo "dc: the search at trim $&trial gave $&length(v(atest)) points"
        quit 1
      end
      let const.readings[point + 2] = v(atest)
      destroy
      let count = count + 1
    end
    let n1_low = readings[0]
    let n1_high = readings[1]
    let dum_low = readings[2]
    let dum_high = readings[3]
    let value = (n1_high - dum_high) - (n1_low - dum_low)
    let criterion[trial] = value
    let measured[trial] = 1
    echo "$&trial $&n1_low $&dum_low $&n1_high $&dum_high $&value" >> trim_search.txt
  end
  if step < 5
    if criterion[trial] <= target
      let code_found = trial
    end
  end
  let step = step + 1
end
let upper = code_found + 1
if upper > 31
  let upper = 31
end
if search = 1
  if abs(criterion[upper] - target) < abs(criterion[code_found] - target)
    let code_found = upper
  end
end
echo "trim_code = $&code_found"

* Sweeps at the corner, at the searched code with the device quantities and then at the reset code
* 15. Node voltages on a fine sweep, 0.05 V to 0.76 V in 10 mV steps, and device quantities on a
* coarse one, 0.1 V to 0.71 V in 61 mV steps. Each block is solved from starting points at its own
* output, first at the searched code, then at the coarse points that lie in it, appended to the
* device table, and then, with alter setting the trim drive to the reset code, at the reset code
* from the same starting points: a reset costs about half a fine sweep.
* settings: corner
let inputs = vector(144)
let outputs = vector(144)
let differences = vector(144)
let replica_outputs = vector(144)
let replica_differences = vector(144)
let device_first = vector(6)
let device_last = vector(6)
compose device_first values 0.1 0.222 0.344 0.466 0.527 0.649
compose device_last values 0.161 0.283 0.405 0.466 0.588 0.71
let reset_code = 15
let pass = 0
let block = 0
let first = 0
let last = 0
let index = 0
let bit = 0
let weight = 1
unset appendwrite
while block < 6
  alterparam trim = $&code_found
  alterparam block = $&block
  reset
* settings: corner temperature

  * after the reset, which drops the saves
  save v(vin) v(out) v(fbm) v(fbr) v(xcore.rout) v(sup)
  let first = 0.05 + 0.12 * block
  let last = first + 0.115
  let pass = 0
  while pass < passes
    if pass = 1
      let bit = 0
      let weight = 1
      while bit < 5
        let level = supply_level * (floor(reset_code / weight) - 2 * floor(reset_code / (2 * weight)))
        alter vt$&bit dc = $&level
        let bit = bit + 1
        let weight = 2 * weight
      end
    end
    dc vsrc $&first $&last 0.01
    if length(v(out)) <> 12
      echo "dc: block $&block gave $&length(v(out)) points"
      quit 1
    end
    let step = 0
    while step < 12
      let index = 72 * pass + 12 * block + step
      let const.inputs[index] = v(vin)[step]
      let const.outputs[index] = v(out)[step]
      let const.differences[index] = v(vin)[step] - v(fbm)[step]
      let const.replica_outputs[index] = v(xcore.rout)[step]
      let const.replica_differences[index] = v(vin)[step] - v(fbr)[step]
      let step = step + 1
    end
    let const.supply_level = v(sup)[0]
    destroy

    if pass = 0
      let first = const.device_first[block]
      let last = const.device_last[block]
* devices: save
      dc vsrc $&first $&last 0.061
* devices: write
      destroy
      set appendwrite
      unset wr_vecnames
      let first = 0.05 + 0.12 * block
      let last = first + 0.115
    end
    let pass = pass + 1
  end
  let block = block + 1
end
unset appendwrite
set wr_vecnames

setplot new
let source = 0.05 + 0.01 * vector(72)
let vin = const.inputs[0,71]
let out = const.outputs[0,71]
let vid = const.differences[0,71]
let rout = const.replica_outputs[0,71]
let vidr = const.replica_differences[0,71]
setscale source
wrdata dc.txt vin out vid rout vidr
if passes > 1
  let vin = const.inputs[72,143]
  let out = const.outputs[72,143]
  let vid = const.differences[72,143]
  let rout = const.replica_outputs[72,143]
  let vidr = const.replica_differences[72,143]
  wrdata dc_untrimmed.txt vin out vid rout vidr
end
destroy
setplot const
.endc
.end
