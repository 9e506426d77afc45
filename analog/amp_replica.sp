* rdac8 replica amplifier: one unit of amp_main, with the dummy of the fixed output device
.subckt amp_replica inp inn out n1 vbp vbn vdd vss

* tail, 67 uA a unit; pfet_01v8 L=1 for its output resistance, gm/ID 12 so V_SD(sat) stays near 0.15 V at ss_cold
xmt_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* input pair, 33 uA a side a unit; lvt at gm/ID 13 (tt) keeps 0.71 V in range at 1.62 V.
* The body sits on vdd, so its body effect lifts the sources at a 0.1 V input and gives the diode loads room.
xm1p_0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm1n_0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74

* diode loads, lvt at gm/ID 16 (weak inversion) for a low V_GS, L=2 against flicker noise
xm3p_0 dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3n_0 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* NMOS mirrors 1:1, L=2 for the first-stage output resistance
xm4p_0 ma dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4n_0 n1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* PMOS mirror, pfet_01v8 L=1 at gm/ID 10 (gm/gds near 190)
xm5a_0 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5b_0 n1 ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* driven output device, one third of the coupling device in the core
xm6r_0 out n1 vdd vdd sky130_fd_pr__pfet_01v8_lvt w=160 l=0.5 nf=16 ad=23.2 as=23.2 pd=164.64 ps=164.64

* dummy of the main fixed device, held at its quiescent gate voltage by the diode below
xmdr_0 out vdum vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* dummy bias: two of the dummy's ten fingers as a diode on a two-finger 40 uA sink, so the dummy carries 0.2 mA
* and the main fixed device settles at three times that with n1 equal to vdum
xmdd vdum vdum vdd vdd sky130_fd_pr__pfet_01v8 w=20 l=0.5 nf=2 ad=2.9 as=5.8 pd=20.58 ps=41.16
xmds vdum vbn vss vss sky130_fd_pr__nfet_01v8 w=10 l=0.5 nf=2 ad=1.45 as=2.9 pd=10.58 ps=21.16

* class-A sink, one unit of the main sink
xm8_0 out vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=26.1 as=26.1 pd=190.44 ps=190.44

* Miller compensation, 1.82 pF: one main unit (2.33 pF) less the gate-drain capacitance of Mc and M6r
* at n1, so the replica slews with the main amplifier. At 2.2 pF the replica lagged and M6 fell to
* 0.03 mA at the end of a falling step (settle, ff_hot).
xrz_0 n1 nz_0 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xcc_0 nz_0 out sky130_fd_pr__cap_mim_m3_1 w=30 l=30

.ends amp_replica
