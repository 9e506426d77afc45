* rdac8 main amplifier: two-stage Miller, three units of every device
.subckt amp_main inp inn out vbp vbn vdd vss

* tail, 67 uA a unit; pfet_01v8 L=1 for its output resistance, gm/ID 12 so V_SD(sat) stays near 0.15 V at ss_cold
xmt_0 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xmt_1 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9
xmt_2 tail vbp vdd vdd sky130_fd_pr__pfet_01v8 w=100 l=1 nf=10 ad=14.5 as=14.5 pd=102.9 ps=102.9

* input pair, 33 uA a side a unit; lvt at gm/ID 13 (tt) keeps 0.71 V in range at 1.62 V.
* The body sits on vdd, so its body effect lifts the sources at a 0.1 V input and gives the diode loads room.
xm1p_0 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm1p_1 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm1p_2 dp inp tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm1n_0 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm1n_1 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74
xm1n_2 dn inn tail vdd sky130_fd_pr__pfet_01v8_lvt w=60 l=0.5 nf=6 ad=8.7 as=8.7 pd=61.74 ps=61.74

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

* class-A sink, 36 fingers of the bias diode's 5 um (0.72 mA a unit, 2.16 mA in all), gm/ID 13 for V_DS(sat) under 0.15 V
xm8_0 out vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=26.1 as=26.1 pd=190.44 ps=190.44
xm8_1 out vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=26.1 as=26.1 pd=190.44 ps=190.44
xm8_2 out vbn vss vss sky130_fd_pr__nfet_01v8 w=180 l=0.5 nf=36 ad=26.1 as=26.1 pd=190.44 ps=190.44

* Miller compensation, 2.33 pF and 900 Ohm a unit (7 pF with 300 Ohm in all)
xrz_0 n1 nz_0 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xrz_1 n1 nz_1 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xrz_2 n1 nz_2 vss sky130_fd_pr__res_high_po w=2.85 l=6.65
xcc_0 nz_0 out sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcc_1 nz_1 out sky130_fd_pr__cap_mim_m3_1 w=34 l=34
xcc_2 nz_2 out sky130_fd_pr__cap_mim_m3_1 w=34 l=34

.ends amp_main
