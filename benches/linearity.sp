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

xdut d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 at_n1 at_dum vrefh vrefl ibias out atest vdd 0 rdac8

* load
rload out mid 1k
cload out 0 10p

* ngspice solves every point of this dc sweep afresh from the starting points, not from the point
* before it, and a point whose amplifier nodes start far off falls back on gmin stepping (about
* 450 iterations against 30). The outputs start on the ideal line at the block's middle code, and the
* amplifier nodes start where the control block last found them. The inner nets carry the
* extracted core's names, so a schematic run stops at the first of them.
.param middle=32
.param start_rn1={vdd-1.08} start_n1={vdd-1.13} start_vdum={vdd-1.13}
.param start_xmain_ma={vdd-1.18} start_xrep_ma={vdd-1.18}
.param start_xmain_tail={vdd-0.6} start_xrep_tail={vdd-0.6}
.param start_xmain_dp=0.53 start_xmain_dn=0.53 start_xrep_dp=0.53 start_xrep_dn=0.53
.param start_vbn=0.73 start_vbp={vdd-1.13}
.nodeset v(out)={2*vrefl+middle*2*(vrefh-vrefl)/256}
.nodeset v(xdut.xcore.rout)={2*vrefl+middle*2*(vrefh-vrefl)/256}
.nodeset v(xdut.xcore.rn1)={start_rn1} v(xdut.xcore.n1)={start_n1}
.nodeset v(xdut.xcore.vdum)={start_vdum}
.nodeset v(xdut.xcore.xmain_ma)={start_xmain_ma} v(xdut.xcore.xrep_ma)={start_xrep_ma}
.nodeset v(xdut.xcore.xmain_tail)={start_xmain_tail} v(xdut.xcore.xrep_tail)={start_xrep_tail}
.nodeset v(xdut.xcore.xmain_dp)={start_xmain_dp} v(xdut.xcore.xmain_dn)={start_xmain_dn}
.nodeset v(xdut.xcore.xrep_dp)={start_xrep_dp} v(xdut.xcore.xrep_dn)={start_xrep_dn}
.nodeset v(xdut.vbn)={start_vbn} v(xdut.vbp)={start_vbp}

* Bypass skips the model evaluation of a device whose voltages have not moved since the last
* iteration. It cuts a run by about a quarter and moves the outputs by about 0.1 uV.
.option bypass=1

* From starting points this close, Newton meets the sign-off's reltol of 1e-4 one step early, and
* a code's output can stop 40 uV (0.009 LSB) short. At 1e-5 every code lies within 4 uV of a
* solution at 1e-6.
.option reltol=1e-5

.control
set num_threads=1
let outputs = vector(256)
let low = 0
let high = 0
let size = 64
let block = 0
let first = 0
let last = 0
let step = 0
let value = 0

* amplifier nodes at the first block's middle code, from the fixed starting points
save xdut.xcore.rn1 xdut.xcore.n1 xdut.xcore.vdum xdut.xcore.xmain_ma xdut.xcore.xrep_ma
save xdut.xcore.xmain_tail xdut.xcore.xrep_tail xdut.xcore.xmain_dp xdut.xcore.xmain_dn
save xdut.xcore.xrep_dp xdut.xcore.xrep_dn xdut.vbn xdut.vbp
dc vcode 32 32 1

while block < 256 / size
  * starting points from the last sweep, extrapolated to this block's middle code
  foreach node rn1 n1 vdum xmain_ma xrep_ma xmain_tail xrep_tail xmain_dp xmain_dn xrep_dp xrep_dn
    let value = mean(v(xdut.xcore.$node))
    if block > 0
      let value = v(xdut.xcore.$node)[last] + (v(xdut.xcore.$node)[last] - v(xdut.xcore.$node)[step]) * (size / 2 + 0.5) / 8
    end
    alterparam start_$node = $&value
  end
  foreach node vbn vbp
    let value = mean(v(xdut.$node))
    alterparam start_$node = $&value
  end
  destroy
  let first = size * block
  let last = first + size - 1
  let value = first + size / 2 - 0.5
  alterparam middle = $&value
  reset

  * after the reset, which drops the saves
  save out rh rl xdut.xcore.rn1 xdut.xcore.n1 xdut.xcore.vdum xdut.xcore.xmain_ma
  save xdut.xcore.xrep_ma xdut.xcore.xmain_tail xdut.xcore.xrep_tail xdut.xcore.xmain_dp
  save xdut.xcore.xmain_dn xdut.xcore.xrep_dp xdut.xcore.xrep_dn xdut.vbn xdut.vbp
  dc vcode $&first $&last 1
  if length(v(out)) <> size
    echo "linearity: block $&block gave $&length(v(out)) points"
    quit 1
  end
  let step = 0
  while step < size
    let const.outputs[first + step] = v(out)[step]
    let step = step + 1
  end
  let const.low = v(rl)[0]
  let const.high = v(rh)[0]

  let last = size - 1
  let step = size - 9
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
