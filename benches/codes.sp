* rdac8 codes: the whole DAC with its logic, 16 codes at 2 MS/s
.include $ROOT/analog/core.sp
.include $ROOT/analog/rdac8.sp
.include $PDK_ROOT/sky130A/libs.ref/sky130_fd_sc_hd/spice/sky130_fd_sc_hd.spice

vdd vdd 0 {vdd}
vmid mid 0 {vdd/2}

* references through 1 Ohm
vrefh refh 0 {vrefh}
rrefh refh vrefh 1
vrefl refl 0 {vrefl}
rrefl refl vrefl 1

* 20 uA bench current into the bias diode
ib vdd ibias 20u

* clock, reset, sequencer and rdac8_ctrl in Icarus
alogic null [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d trim4_d trim3_d trim2_d trim1_d trim0_d at_n1_d at_dum_d code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] logic
.model logic d_cosim simulation="ivlng" sim_args=["$ROOT/build/logic/codes.vvp"]

* code bits through kit buffers to the pins
abits [d7_d d6_d d5_d d4_d d3_d d2_d d1_d d0_d] [a7 a6 a5 a4 a3 a2 a1 a0] bit_bridge
.model bit_bridge dac_bridge out_low=0 out_high={vdd} t_rise=1n t_fall=1n
xbuf0 a0 0 0 vdd vdd d0 sky130_fd_sc_hd__buf_2
xbuf1 a1 0 0 vdd vdd d1 sky130_fd_sc_hd__buf_2
xbuf2 a2 0 0 vdd vdd d2 sky130_fd_sc_hd__buf_2
xbuf3 a3 0 0 vdd vdd d3 sky130_fd_sc_hd__buf_2
xbuf4 a4 0 0 vdd vdd d4 sky130_fd_sc_hd__buf_2
xbuf5 a5 0 0 vdd vdd d5 sky130_fd_sc_hd__buf_2
xbuf6 a6 0 0 vdd vdd d6 sky130_fd_sc_hd__buf_2
xbuf7 a7 0 0 vdd vdd d7 sky130_fd_sc_hd__buf_2

* trim and test-gate enables, at their reset state, through the same bridge and buffers
atrim [trim4_d trim3_d trim2_d trim1_d trim0_d at_n1_d at_dum_d] [t4 t3 t2 t1 t0 tn1 tdum] bit_bridge
xbuftrim0 t0 0 0 vdd vdd trim0 sky130_fd_sc_hd__buf_2
xbuftrim1 t1 0 0 vdd vdd trim1 sky130_fd_sc_hd__buf_2
xbuftrim2 t2 0 0 vdd vdd trim2 sky130_fd_sc_hd__buf_2
xbuftrim3 t3 0 0 vdd vdd trim3 sky130_fd_sc_hd__buf_2
xbuftrim4 t4 0 0 vdd vdd trim4 sky130_fd_sc_hd__buf_2
xbufn1 tn1 0 0 vdd vdd at_n1 sky130_fd_sc_hd__buf_2
xbufdum tdum 0 0 vdd vdd at_dum sky130_fd_sc_hd__buf_2

* code that d must hold in each slot, 1 V a bit
acode [code7_d code6_d code5_d code4_d code3_d code2_d code1_d code0_d] [code7 code6 code5 code4 code3 code2 code1 code0] code_bridge
.model code_bridge dac_bridge out_low=0 out_high=1

xdac d0 d1 d2 d3 d4 d5 d6 d7 trim0 trim1 trim2 trim3 trim4 at_n1 at_dum vrefh vrefl ibias out atest vdd 0 rdac8

* atest is off in use, and 10 MOhm gives its node a dc path
ratest atest 0 10meg

* load
rload out mid 1k
cload out 0 10p

* This source only sets breakpoints, so that a time point falls on each sample (2.5 ns
* before a slot's edge) and on each edge.
vmarks marks 0 pwl(0 0 935n 0 937.5n 1 1435n 0) r=935n

.options klu

.control
set num_threads=1
* ngspice drops trtol from 7 to 1 in any circuit with A devices. Here they only drive
* piecewise-linear bridge outputs with breakpoints at the corners, so the transistors keep
* ngspice's default of 7.
set xtrtol=7
let wall_start = `date +%s`
save v(out) v(code0) v(code1) v(code2) v(code3) v(code4) v(code5) v(code6) v(code7)

* Slot 0 starts on the clock edge at 937.5 ns, once the reset synchroniser in
* rdac8_ctrl and the sequencer's start-up slots have passed.
let slots = 16
let first = 937.5n
let grid = 2.5n
let stop = first + slots * 500n
* Steps longer than 25 ns move the samples by tens of uV.
tran $&grid $&stop 0 25n

let vout = v(out)
let code = v(code0) + 2 * v(code1) + 4 * v(code2) + 8 * v(code3) + 16 * v(code4) + 32 * v(code5) + 64 * v(code6) + 128 * v(code7)
linearize vout code

* Sample 2.5 ns before the next slot's edge, ahead of the logic and bridge delays.
echo "slot code out_v" > codes.txt
let slot = 0
while slot < slots
  let index = floor((first + (slot + 1) * 500n - 2.5n) / grid + 0.5)
  let sample_code = code[index]
  let sample_v = vout[index]
  echo "$&slot $&sample_code $&sample_v" >> codes.txt
  let slot = slot + 1
end

let wall_s = `date +%s` - wall_start
echo "wall_s = $&wall_s"
.endc
.end
