* rdac8 replica amplifier: one unit of amp_main, with the dummy of the fixed output device
.subckt amp_replica inp inn out n1 vdum vbp vbn vdd vss

* tail, 67 uA a unit; pfet_01v8 L=1 for its output resistance, gm/ID 12 so V_SD(sat) stays near 0.15 V at ss_cold
xmt_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* input pair, 33 uA a side a unit; lvt keeps 0.71 V in range at 1.62 V (tail 60 mV out of triode at ss_cold).
* The body sits on vdd, so its body effect lifts the sources at a 0.1 V input and gives the diode loads room.
* L=0.6 rather than 0.5 raises V_SG by about 40 mV at the same inversion level, which keeps the pair
* out of triode at code 0 on a fast, hot, 1.62 V die; a narrower pair raised V_DS(sat) as much as V_SG.
xm1p_0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74
xm1n_0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74

* diode loads, lvt at gm/ID 16 (weak inversion) for a low V_GS, L=2 against flicker noise
xm3p_0 dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3n_0 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* NMOS mirrors 1:1, L=2 for the first-stage output resistance
xm4p_0 ma dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4n_0 n1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* PMOS mirror, pfet_01v8 L=1 at gm/ID 10 (gm/gds near 190)
xm5a_0 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5b_0 n1 ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* driven output device, one third of the coupling device in the core. pfet_01v8 like M6 and the
* mirror, so n1 sits near the mirror diode's voltage and the replica's offset stays near the main's.
* 480 um keeps it near 1.8 uA/um at code 255, so V_DS(sat) is under its 0.2 V at 1.62 V, ff and 85 C;
* an lvt device of a third of the width sat 0.5 V above the diode and deep in triode at that corner.
xm6r_0 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=480 l=0.5 nf=48 ad=69.6 as=69.6 pd=493.92 ps=493.92

* dummy of the main fixed device, held at its quiescent gate voltage by the diode below
xmdr_0 out vdum vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* dummy bias: four of the dummy's ten fingers as a diode on a four-finger 80 uA sink, so the dummy carries 0.2 mA
* and the main fixed device settles at three times that with n1 equal to vdum. Four fingers rather than
* two halve the spread of the dummy's current, which M6r and Mc inherit at code 0.
xmdd vdum vdum vdd vdd sky130_fd_pr__pfet_01v8 w=40 l=0.5 nf=4 ad=5.8 as=8.7 pd=41.16 ps=61.74
xmds vdum vbn vss vss sky130_fd_pr__nfet_01v8 w=20 l=0.5 nf=4 ad=2.9 as=4.35 pd=21.16 ps=31.74

* class-A sink, one unit of the main sink (38 fingers)
xm8_0 out vbn vss vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=27.55 as=27.55 pd=201.02 ps=201.02

* Miller compensation, 1.57 pF: one main unit (2.33 pF) less the gate-drain capacitance of Mc and M6r
* at n1, so the replica slews with the main amplifier and M6 keeps its current on a falling step.
* 2.4 kOhm (at tt) rather than the main unit's 900 Ohm puts the zero low enough to hold 55 deg with
* the 5 pF of Mc and M6r gates on n1: 58.5 deg extracted at ff, 1.98 V, -40 C, res low, where a
* shorter unit left 55.1 deg.
xrz_0 n1 nz_0 vss sky130_fd_pr__res_high_po w=2.85 l=20
xcc_0 nz_0 out sky130_fd_pr__cap_mim_m3_1 w=28 l=28

.ends amp_replica
