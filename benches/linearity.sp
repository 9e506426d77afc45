* rdac8 linearity: DC output at all 256 codes into 1 kOhm
.include $ROOT/analog/core.sp
.include $ROOT/analog/rdac8.sp

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2
ib 0 ibias 20u

* Code bits through a 1 kOhm source resistance, from a code voltage that a dc sweep steps.
* Half a code of offset keeps floor() away from its steps.
vcode code 0 0
bbit0 bit0 0 v={vdd}*(floor((v(code)+0.5)/1)-2*floor((v(code)+0.5)/2))
bbit1 bit1 0 v={vdd}*(floor((v(code)+0.5)/2)-2*floor((v(code)+0.5)/4))
bbit2 bit2 0 v={vdd}*(floor((v(code)+0.5)/4)-2*floor((v(code)+0.5)/8))
bbit3 bit3 0 v={vdd}*(floor((v(code)+0.5)/8)-2*floor((v(code)+0.5)/16))
bbit4 bit4 0 v={vdd}*(floor((v(code)+0.5)/16)-2*floor((v(code)+0.5)/32))
bbit5 bit5 0 v={vdd}*(floor((v(code)+0.5)/32)-2*floor((v(code)+0.5)/64))
bbit6 bit6 0 v={vdd}*(floor((v(code)+0.5)/64)-2*floor((v(code)+0.5)/128))
bbit7 bit7 0 v={vdd}*(floor((v(code)+0.5)/128)-2*floor((v(code)+0.5)/256))
rd0 bit0 d0 1k
rd1 bit1 d1 1k
rd2 bit2 d2 1k
rd3 bit3 d3 1k
rd4 bit4 d4 1k
rd5 bit5 d5 1k
rd6 bit6 d6 1k
rd7 bit7 d7 1k

xdut d0 d1 d2 d3 d4 d5 d6 d7 vrefh vrefl ibias out vdd 0 rdac8

* load
rload out mid 1k
cload out 0 10p

* The kit's compatibility mode solves every point of a sweep afresh from the starting points, and
* from one set at mid-code half the extracted core's points fell back on gmin stepping (2 minutes
* a run). The codes are therefore swept in sixteen blocks, each from starting points at its own
* output. The inner nets carry the extracted core's names, which a schematic run ignores.
.param block=0
.nodeset v(out)={2*vrefl+(16*block+7.5)*2*(vrefh-vrefl)/256}
.nodeset v(xdut.xcore.rout)={2*vrefl+(16*block+7.5)*2*(vrefh-vrefl)/256}
.nodeset v(xdut.xcore.rn1)={vdd-1.08} v(xdut.xcore.xmain_n1)={vdd-1.13}
.nodeset v(xdut.xcore.xmain_ma)={vdd-1.18} v(xdut.xcore.xrep_ma)={vdd-1.18}
.nodeset v(xdut.xcore.xrep_vdum)={vdd-1.13} v(xdut.vbn)=0.73 v(xdut.vbp)={vdd-1.13}
.nodeset v(xdut.xcore.xmain_dp)=0.53 v(xdut.xcore.xmain_dn)=0.53
.nodeset v(xdut.xcore.xrep_dp)=0.53 v(xdut.xcore.xrep_dn)=0.53

.control
set num_threads=1
let outputs = vector(256)
let low = 0
let high = 0
let block = 0
let first = 0
let last = 0
let step = 0
save out rh rl

while block < 16
  alterparam block = $&block
  reset
  let first = 16 * block
  let last = first + 15
  dc vcode $&first $&last 1
  if length(v(out)) <> 16
    echo "linearity: block $&block gave $&length(v(out)) points"
    quit 1
  end
  let step = 0
  while step < 16
    let const.outputs[first + step] = v(out)[step]
    let step = step + 1
  end
  let const.low = v(rl)[0]
  let const.high = v(rh)[0]
  destroy
  let block = block + 1
end

* table for the post script: code, output and the bench references
setplot new
let code = vector(256)
let vout = const.outputs
let vrefl = const.low + 0 * code
let vrefh = const.high + 0 * code
setscale code
set wr_singlescale
set wr_vecnames
wrdata linearity.txt vout vrefl vrefh
.endc
.end
