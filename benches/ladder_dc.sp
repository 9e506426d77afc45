* rdac8 ladder_dc: R-2R ladder and its nine switches, DC over all 256 codes

* supply and references
vsupply vdd 0 {vdd}
vrefhsource refhsource 0 {vrefh}
rrefh refhsource vrefh 2
vreflsource reflsource 0 {vrefl}
rrefl reflsource vrefl 2

* code bits, set by alter
vbit0 bit0 0 0
vbit1 bit1 0 0
vbit2 bit2 0 0
vbit3 bit3 0 0
vbit4 bit4 0 0
vbit5 bit5 0 0
vbit6 bit6 0 0
vbit7 bit7 0 0
rbit0 bit0 d0 1k
rbit1 bit1 d1 1k
rbit2 bit2 d2 1k
rbit3 bit3 d3 1k
rbit4 bit4 d4 1k
rbit5 bit5 d5 1k
rbit6 bit6 d6 1k
rbit7 bit7 d7 1k

* switches, with a 0 V probe into each leg
xswitch0 d0 w0 vrefh vrefl vdd 0 ladder_switch
xswitch1 d1 w1 vrefh vrefl vdd 0 ladder_switch
xswitch2 d2 w2 vrefh vrefl vdd 0 ladder_switch
xswitch3 d3 w3 vrefh vrefl vdd 0 ladder_switch
xswitch4 d4 w4 vrefh vrefl vdd 0 ladder_switch
xswitch5 d5 w5 vrefh vrefl vdd 0 ladder_switch
xswitch6 d6 w6 vrefh vrefl vdd 0 ladder_switch
xswitch7 d7 w7 vrefh vrefl vdd 0 ladder_switch
xswitcht 0 wt vrefh vrefl vdd 0 ladder_switch
vleg0 w0 s0 0
vleg1 w1 s1 0
vleg2 w2 s2 0
vleg3 w3 s3 0
vleg4 w4 s4 0
vleg5 w5 s5 0
vleg6 w6 s6 0
vleg7 w7 s7 0
vlegt wt st 0

xladder s0 s1 s2 s3 s4 s5 s6 s7 st vin 0 ladder

* amplifier input gate
cinput vin 0 50f

.control
set num_threads=1
let supply = 0
let outputs = vector(256)
let highs = vector(256)
let lows = vector(256)
let ron_h = 0
let ron_l = 0
let code = 0

* A leg that carries less than 2 uA gives too small a drop for its ratio, so it is skipped.
let floor_current = 2e-6
save vdd vin vrefh vrefl d0 d1 d2 d3 d4 d5 d6 d7 w0 w1 w2 w3 w4 w5 w6 w7 wt
+ vleg0#branch vleg1#branch vleg2#branch vleg3#branch vleg4#branch vleg5#branch vleg6#branch vleg7#branch vlegt#branch
op
let supply = v(vdd)

while code < 256
  foreach bit 0 1 2 3 4 5 6 7
    let level = supply * (floor(code / 2^$bit) - 2 * floor(code / 2^($bit + 1)))
    alter vbit$bit dc = $&level
  end
  op

  let const.outputs[code] = v(vin)
  let const.highs[code] = v(vrefh)
  let const.lows[code] = v(vrefl)

  * switch drop over leg current, by the side that is on
  foreach bit 0 1 2 3 4 5 6 7
    let current = i(vleg$bit)
    if abs(current) > floor_current
      if v(d$bit) > supply / 2
        let ron = (v(vrefh) - v(w$bit)) / current
        if ron > ron_h
          let ron_h = ron
        end
      else
        let ron = (v(vrefl) - v(w$bit)) / current
        if ron > ron_l
          let ron_l = ron
        end
      end
    end
  end
  if abs(i(vlegt)) > floor_current
    let ron = (v(vrefl) - v(wt)) / i(vlegt)
    if ron > ron_l
      let ron_l = ron
    end
  end
  destroy
  let code = code + 1
end

* Switch error against the ideal ladder fed from the reference voltages at the
* switch pins, so the reference source resistance drops out. The endpoint line
* of that error is removed.
setplot const
let codes = vector(256)
let lsb = (highs - lows) / 256
let error = outputs - lows - codes * lsb
let slope = (error[255] - error[0]) / 255
let inl = (error - error[0] - codes * slope) / lsb
let dnl = inl[1,255] - inl[0,254]
let inl_sw = vecmax(abs(inl))
let dnl_sw = vecmax(abs(dnl))

* no figure, rather than a zero, if no leg carried enough current
if ron_h > 0
  echo "ron_h_ohm = $&ron_h"
end
if ron_l > 0
  echo "ron_l_ohm = $&ron_l"
end
echo "dnl_sw_lsb = $&dnl_sw"
echo "inl_sw_lsb = $&inl_sw"
.endc
.end
