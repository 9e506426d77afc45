* Ladder leg switch: TG to vrefh for d = 1, TG to vrefl for d = 0, break-before-make
.subckt ladder_switch d s vrefh vrefl vdd vss

* input inverter
* W 1/2: small load on the code line
xinvn db d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xinvp db d vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58

* Each side waits for the other side's NMOS gate to fall before it turns on. That
* gate is the last node of the other chain, so both of its devices are off by then.

* high side enable, NOR(db, nl)
* W 1 parallel, 4 series: drives only the next inverter
xnorhna xh db vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorhnb xh nl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorhpa xhm db vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorhpb xh nl xhm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* low side enable, NOR(d, nh)
* W 1 parallel, 4 series: drives only the next inverter
xnorlna xl d vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorlnb xl nh vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xnorlpa xlm d vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xnorlpb xl nh xlm vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high side gate drivers
* W 4/8: sized for the 60 um PMOS gate and the next inverter
xdrvphn ph xh vss vss sky130_fd_pr__nfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58
xdrvphp ph xh vdd vdd sky130_fd_pr__pfet_01v8 w=8 l=0.15 ad=2.32 as=2.32 pd=16.58 ps=16.58
* W 8/16: sized for the 280 um NMOS gate
xdrvnhn nh ph vss vss sky130_fd_pr__nfet_01v8 w=8 l=0.15 nf=2 ad=1.16 as=2.32 pd=8.58 ps=17.16
xdrvnhp nh ph vdd vdd sky130_fd_pr__pfet_01v8 w=16 l=0.15 nf=2 ad=2.32 as=4.64 pd=16.58 ps=33.16

* low side gate drivers
* W 1/2: the low side PMOS is small
xdrvpln pl xl vss vss sky130_fd_pr__nfet_01v8 w=1 l=0.15 ad=0.29 as=0.29 pd=2.58 ps=2.58
xdrvplp pl xl vdd vdd sky130_fd_pr__pfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
* W 2/4: sized for the 80 um NMOS gate
xdrvnln nl pl vss vss sky130_fd_pr__nfet_01v8 w=2 l=0.15 ad=0.58 as=0.58 pd=4.58 ps=4.58
xdrvnlp nl pl vdd vdd sky130_fd_pr__pfet_01v8 w=4 l=0.15 ad=1.16 as=1.16 pd=8.58 ps=8.58

* high side gate
* W 280: at ss_cold the NMOS carries vrefh almost alone (0.91 V of drive with body
* effect); 240 um gave 16.4 Ohm at ss, 1.62 V, 85 C with res high against 17 Ohm allowed
xtghn s nh vrefh vss sky130_fd_pr__nfet_01v8_lvt w=280 l=0.15 nf=28 ad=40.6 as=43.5 pd=288.12 ps=308.7
* W 60: helps at tt and ff_hot, nearly off at ss_cold with 0.71 V of drive
xtghp s ph vrefh vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.35 nf=6 ad=8.7 as=11.6 pd=61.74 ps=82.32

* low side gate
* W 80: 1.52 V of drive at 0.1 V; 60 um gave 18.8 Ohm at ss, 1.62 V, 85 C with res high
xtgln s nl vrefl vss sky130_fd_pr__nfet_01v8_lvt w=80 l=0.15 nf=8 ad=11.6 as=14.5 pd=82.32 ps=102.9
* W 10: carries almost nothing at 0.1 V, the NMOS sets the on-resistance
xtglp s pl vrefl vdd sky130_fd_pr__pfet_01v8_lvt w=10 l=0.35 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* estimated wire load
cwirenh nh vss 3f
cwireph ph vss 2f
cwirenl nl vss 2f
cwirepl pl vss 1f
.ends ladder_switch
