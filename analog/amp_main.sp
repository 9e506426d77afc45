* rdac8 main amplifier: two-stage Miller, three units of every device
.subckt amp_main inp inn out n1 vbp vbn vdd vss

* tail, 67 uA a unit; pfet_01v8 L=1 for its output resistance, gm/ID 12 so V_SD(sat) stays near 0.15 V at ss_cold
xmt_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xmt_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xmt_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* input pair, 33 uA a side a unit; lvt keeps 0.71 V in range at 1.62 V (tail 60 mV out of triode at ss_cold).
* The body sits on vdd, so its body effect lifts the sources at a 0.1 V input and gives the diode loads room.
* L=0.6 rather than 0.5 raises V_SG by about 40 mV at the same inversion level, which keeps the pair
* out of triode at code 0 on a fast, hot, 1.62 V die; a narrower pair raised V_DS(sat) as much as V_SG.
xm1p_0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74
xm1p_1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74
xm1p_2 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74
xm1n_0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74
xm1n_1 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74
xm1n_2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=72 l=0.6 nf=6 ad=10.44 as=10.44 pd=73.74 ps=73.74

* diode loads, lvt at gm/ID 16 (weak inversion) for a low V_GS, L=2 against flicker noise
xm3p_0 dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3p_1 dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3p_2 dp dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3n_0 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3n_1 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm3n_2 dn dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* NMOS mirrors 1:1, L=2 for the first-stage output resistance
xm4p_0 ma dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4p_1 ma dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4p_2 ma dp vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4n_0 n1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4n_1 n1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32
xm4n_2 n1 dn vss vss sky130_fd_pr__nfet_01v8_lvt w=56 l=2 nf=8 ad=8.12 as=8.12 pd=58.32 ps=58.32

* PMOS mirror, pfet_01v8 L=1 at gm/ID 10 (gm/gds near 190)
xm5a_0 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5a_1 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5a_2 ma ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5b_0 n1 ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5b_1 n1 ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16
xm5b_2 n1 ma vdd vdd sky130_fd_pr__pfet_01v8 w=30 l=1 nf=3 ad=5.8 as=5.8 pd=41.16 ps=41.16

* fixed output device, 0.2 mA a unit (0.6 mA in all, ten 10 um fingers); pfet_01v8 because its gm/gds
* near 110 keeps the share within 12 % over the output range, where lvt at L=0.5 moved it by half
xm6_0 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm6_1 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xm6_2 out n1 vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=0.5 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* class-A sink, 38 fingers of the bias diode's 5 um (0.76 mA a unit, 2.28 mA in all), gm/ID 13 for V_DS(sat) under 0.15 V.
* 38 rather than 36 keeps Mc above 0.25 mA at code 0 on a fast, cold, 1.98 V die with res low.
xm8_0 out vbn vss vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=27.55 as=27.55 pd=201.02 ps=201.02
xm8_1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=27.55 as=27.55 pd=201.02 ps=201.02
xm8_2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=190 l=0.5 nf=38 ad=27.55 as=27.55 pd=201.02 ps=201.02

* Miller compensation, 2.33 pF and 900 Ohm a unit (7 pF with 300 Ohm in all)
xrz_0 n1 nz_0 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xrz_1 n1 nz_1 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xrz_2 n1 nz_2 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xcc_0 nz_0 out sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcc_1 nz_1 out sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcc_2 nz_2 out sky130_fd_pr__cap_mim_m3_1 w=34 l=34

.ends amp_main
