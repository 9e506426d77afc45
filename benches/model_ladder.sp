* rdac8 model ladder: ladder output and divider at code 0, each single bit and 255, and the output's impedance, core as its load
* Template of the model command bench, which writes its own includes and the device lines.
.include $ROOT/analog/core.sp
.param code=0

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

vrh rh 0 {vrefh}
rrh rh vrefh 2
vrl rl 0 {vrefl}
rrl rl vrefl 2
ib 0 ibias 20u

* code bits through a 1 kOhm source resistance
vd0 d0s 0 {vdd*(floor(code/1)-2*floor(code/2))}
vd1 d1s 0 {vdd*(floor(code/2)-2*floor(code/4))}
vd2 d2s 0 {vdd*(floor(code/4)-2*floor(code/8))}
vd3 d3s 0 {vdd*(floor(code/8)-2*floor(code/16))}
vd4 d4s 0 {vdd*(floor(code/16)-2*floor(code/32))}
vd5 d5s 0 {vdd*(floor(code/32)-2*floor(code/64))}
vd6 d6s 0 {vdd*(floor(code/64)-2*floor(code/128))}
vd7 d7s 0 {vdd*(floor(code/128)-2*floor(code/256))}
rd0 d0s d0 1k
rd1 d1s d1 1k
rd2 d2s d2 1k
rd3 d3s d3 1k
rd4 d4s d4 1k
rd5 d5s d5 1k
rd6 d6s d6 1k
rd7 d7s d7 1k

* rdac8 laid out here, so that the ladder output vin is a net of the deck
xsw0 d0 s0 vrefh vrefl vdd 0 ladder_switch
xsw1 d1 s1 vrefh vrefl vdd 0 ladder_switch
xsw2 d2 s2 vrefh vrefl vdd 0 ladder_switch
xsw3 d3 s3 vrefh vrefl vdd 0 ladder_switch
xsw4 d4 s4 vrefh vrefl vdd 0 ladder_switch
xsw5 d5 s5 vrefh vrefl vdd 0 ladder_switch
xsw6 d6 s6 vrefh vrefl vdd 0 ladder_switch
xsw7 d7 s7 vrefh vrefl vdd 0 ladder_switch
xswt 0 st vrefh vrefl vdd 0 ladder_switch
xladder s0 s1 s2 s3 s4 s5 s6 s7 st vin 0 ladder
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
xbias ibias vbp vbn vdd 0 bias

* load, and a test current into the ladder output for its impedance
rload out mid 1k
cload out 0 10p
iin 0 vin dc 0 ac 0

* starting points at the code's output, from the corner's estimates as in the dc bench
.nodeset v(out)={2*(vrefl+(vrefh-vrefl)*code/256)} v(xcore.rout)={2*(vrefl+(vrefh-vrefl)*code/256)}
.nodeset v(xcore.rn1)={vdd-vsg+0.045} v(xcore.n1)={vdd-vsg}
.nodeset v(xcore.xmain.ma)={vdd-vsg-0.05} v(xcore.xrep.ma)={vdd-vsg-0.05} v(xcore.vdum)={vdd-vsg}
.nodeset v(xcore.xmain.dp)={vdp} v(xcore.xmain.dn)={vdp} v(xcore.xrep.dp)={vdp} v(xcore.xrep.dn)={vdp}
.nodeset v(vbn)={vbn} v(vbp)={vdd-vsg}

.control
set num_threads=1
set wr_singlescale
set wr_vecnames
let codes = vector(10)
let inputs = vector(10)
let outputs = vector(10)
let feedbacks = vector(10)
let index = 0
save v(vin) v(out) v(fbm)
* devices: save
foreach code 0 1 2 4 8 16 32 64 128 255
  alterparam code = $code
  reset
  op
  let const.codes[index] = $code
  let const.inputs[index] = v(vin)
  let const.outputs[index] = v(out)
  let const.feedbacks[index] = v(fbm)
  destroy
  let index = index + 1
end
setplot new
let code = const.codes
let vin = const.inputs
let out = const.outputs
let fbm = const.feedbacks
setscale code
wrdata model_ladder.txt vin out fbm
* devices: write

* impedance at the ladder output, at code 255
alter iin acmag = 1
ac dec 20 1k 1g
unset wr_vecnames
wrdata model_ladder_impedance.txt v(vin)
.endc
.end
