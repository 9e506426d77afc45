* rdac8 stb: loop gain of the main and replica loops by Tian's two injections
.include $ROOT/analog/core.sp
.param code=128

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* references and 20 uA bias current from the bench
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

* rdac8 with its loop-break pairs opened for the probes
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

* Trim code through 1 kOhm: the reset code 15 and both ends of the range. With tester=1, atest
* carries n1 to a meter of 10 MOhm behind 100 pF of cable; otherwise the gates are off.
.param trim=15 tester=0
vt0 t0 0 {vdd*(floor(trim/1)-2*floor(trim/2))}
vt1 t1 0 {vdd*(floor(trim/2)-2*floor(trim/4))}
vt2 t2 0 {vdd*(floor(trim/4)-2*floor(trim/8))}
vt3 t3 0 {vdd*(floor(trim/8)-2*floor(trim/16))}
vt4 t4 0 {vdd*(floor(trim/16)-2*floor(trim/32))}
vat1 a1 0 {vdd*tester}
rt0 t0 trim0 1k
rt1 t1 trim1 1k
rt2 t2 trim2 1k
rt3 t3 trim3 1k
rt4 t4 trim4 1k
rat1 a1 at_n1 1k
rat2 0 at_dum 1k
rmeter atest 0 10meg
ccable atest 0 100p

xcore vin out fbm inm fbr inr vbp vbn trim0 trim1 trim2 trim3 trim4 at_n1 at_dum atest vdd 0 core
xbias ibias vbp vbn vdd 0 bias

* Tian probes: series voltage from tap to input, shunt current into the tap
vpm inm fbm dc 0 ac 0
ipm 0 fbm dc 0 ac 0
vpr inr fbr dc 0 ac 0
ipr 0 fbr dc 0 ac 0

* load
rload out mid 1k
cload out 0 10p

* KLU runs this bench's sweeps on the extracted core in about 60 % of the sparse solver's time,
* with the same figures to five digits.
.option klu

.control
set num_threads=1
set wr_singlescale

* Both loops at the reset code 15 and at trim codes 0 and 31, then the main loop at the reset code
* with the tester's meter on n1 (case 32)
foreach case 15 0 31 32
  if $case = 32
    alterparam trim = 15
    alterparam tester = 1
    set name = tester
  else
    alterparam trim = $case
    set name = trim$case
  end
  foreach code 128 0 255
    alterparam code = $code
    reset

    alter vpm acmag = 1
    ac dec 20 1k 1g
    wrdata stb_main_{$name}_{$code}_v.txt v(fbm) v(inm)
    alter vpm acmag = 0
    alter ipm acmag = 1
    ac dec 20 1k 1g
    wrdata stb_main_{$name}_{$code}_i.txt i(vpm)
    alter ipm acmag = 0

    if $case < 32
      alter vpr acmag = 1
      ac dec 20 1k 1g
      wrdata stb_replica_{$name}_{$code}_v.txt v(fbr) v(inr)
      alter vpr acmag = 0
      alter ipr acmag = 1
      ac dec 20 1k 1g
      wrdata stb_replica_{$name}_{$code}_i.txt i(vpr)
      alter ipr acmag = 0
    end
  end
end
.endc
.end
