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

* code bits through a 1 kOhm source resistance, set by alter
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbit7 bit7 0 0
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

* Starting points for the amplifier nodes, since without them every operating
* point falls back on gmin stepping (500 iterations against 35).
.nodeset v(out)=0.81 v(xdut.xcore.rout)=0.82 v(xdut.xcore.rn1)=1.16 v(xdut.xcore.xmain.n1)=0.67

.control
set num_threads=1
let supply = 0
let outputs = vector(256)
let low = 0
let high = 0
let code = 1
save vdd out rh rl

* code 0 comes with the sources as written
op
let supply = v(vdd)
let low = v(rl)
let high = v(rh)
let const.outputs[0] = v(out)
destroy

while code < 256
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter vbit$bit dc = $&level
  end
  op
  let const.outputs[code] = v(out)
  destroy
  let code = code + 1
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
