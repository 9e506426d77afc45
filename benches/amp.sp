* rdac8 amp: the main amplifier alone, in gain of two into 1 kOhm and 10 pF
* amp_main and fb_main from their schematics: the drawn core holds them, so they are no cells of their own
.include $ROOT/analog/amp_main.sp
.include $ROOT/analog/fb_main.sp
vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}
ib 0 ibias 20u
xbias ibias vbp vbn vdd 0 bias

* input through the ladder's Thevenin resistance, 2 ns edges for the slew test
vsrc src 0 dc 0.4 ac 1 pulse(0.1 0.71 1u 2n 2n 1u 2u)
rsrc src vin 12k

xamp vin inm out n1 vbp vbn vdd 0 amp_main
xfb out inm 0 fb_main

* load
rload out mid 1k
cload out 0 10p

.control
set num_threads=1
save v(vin) v(inm) v(out)

* a_m over the output range, without the replica and the coupling device
dc vsrc 0.1 0.71 0.005
let vid = v(vin) - v(inm)
let spread = vecmax(vid) - vecmin(vid)
let a_m_db = 20 * log10(1.22 / spread)
let out_low = vecmin(v(out))
let out_high = vecmax(v(out))
echo "a_m_db = $&a_m_db"
echo "a_m_out_low_v = $&out_low"
echo "a_m_out_high_v = $&out_high"

* open-loop gain out / (vin - inm) with the loop closed at every frequency
ac dec 20 100 1g
let gain = v(out) / (v(vin) - v(inm))
let gain_db = db(gain)
meas ac gbw when gain_db=0 fall=1
meas ac a_lf find gain_db at=100
let gbw_mhz = gbw / 1e6
echo "gbw_mhz = $&gbw_mhz"
echo "a_lf_db = $&a_lf"

* slew rate on a full-scale input step, 20 % to 80 % of the output step
tran 0.2n 3u
meas tran t_rise_20 when v(out)=0.444 rise=1
meas tran t_rise_80 when v(out)=1.176 rise=1
meas tran t_fall_80 when v(out)=1.176 fall=1
meas tran t_fall_20 when v(out)=0.444 fall=1
let sr_rise = 0.732 / (t_rise_80 - t_rise_20) / 1e6
let sr_fall = 0.732 / (t_fall_20 - t_fall_80) / 1e6
echo "sr_rise_vus = $&sr_rise"
echo "sr_fall_vus = $&sr_fall"
.endc
.end
