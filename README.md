# rdac8

rdac8 is an 8-bit voltage-output DAC for 1.8 V SoCs in SKY130. An R-2R ladder
of res_high_po resistors with CMOS transmission-gate switches spans the
references VREFL = 0.1 V and VREFH = 0.71 V. A non-inverting stage with a gain
of two maps the ladder voltage to 0.2 V to 1.42 V and drives 1 kOhm returned
to VDD/2 in parallel with 10 pF. The output amplifier is a two-stage Miller
design without cascodes whose loop gain comes from replica-amp gain
enhancement: a replica at one third of the width, closed around its own
divider and a 3 kOhm load, drives a coupling PMOS that injects its current
into the main output, so the main amplifier supplies only the error current.

    VOUT = 2 (VREFL + code (VREFH - VREFL) / 256) = 0.2 V + code x 4.766 mV

```
 d[7:0] -> [9 x ladder_switch] -> [ladder] --vin--+------------------------+
             VREFH  VREFL                         |                        |
                                                  v                        v
                                            +-----------+            +-------------+
                                            | amp_main  |--out--+    | amp_replica |--rout--+
                                            +-----------+       |    +-------------+        |
                                              ^ inm    ^        |      ^ inr    | rn1       |
                                              |        |   Mc --+      |        |           |
                                          [fb_main]<---+--------+  [fb_replica]<+---------- +
                                                            ^   |                 3 kOhm to VDD/2
                                                        rn1-+   +--> OUT (1 kOhm to VDD/2, 10 pF)
 IBIAS -> [bias] -> vbp, vbn to both amplifiers
```

## Results

Figures from `.ci/run` on a clean clone of commit 1c70e59 on 2026-12-26,
which runs the whole `signoff run` of both configurations. The output core
is extracted from its layout (capacitance only), and the ladder, switches
and bias are simulated from their schematics. signoff labels these rows
"on the schematic" because those three blocks have no layout, and it
labels the model's rows the same way. Each figure is the worst over the
corners tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff,
1.98 V, 85 C, res and cap low), the four crossing corners of the project's
own configuration (ss_lv_cold_rlow, ff_lv_hot_rlow, ff_hv_cold_rlow and
ss_lv_hot_rhigh: low supply with res low cold and hot, high supply cold
with res low, low supply hot with res high) and, where the row has them,
30 mismatch samples a corner. Rows with a corners list run there only:
range_low and range_high at ss_cold, supply_current, function_ramp and the
logic rows at tt (the flow times its own slow and fast corners), and the
gain, gain_stretch, inl and dnl rows at tt, ss_cold and ff_hot only. The
gain at the four crossing corners is the gain_crossings row below (65.50
dB at ff_lv_hot_rlow, sample 28), and INL and DNL are not run at the
crossing corners. The gain rows are taken at the trim code that each run's
search found on its own die (see "Trim"). The failing row of that run is
review_amp_gain, a row of the project's own, and the failing goal is the
reference paper's 80.4 dB gain; signoff/pending carries both with their
reasons, so rdac8.toml ends SIGNOFF OPEN. The datasheet
(doc/datasheet.rst) has the same figures in its generated table.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| gain (effective DC gain, trimmed; tt, ss_cold, ff_hot) | at least 60 dB | 73.34 dB | ss_cold, sample 7 | met, core extracted |
| inl (tt, ss_cold, ff_hot) | at most 0.5 LSB | 0.101 LSB | ss_cold, sample 14 | met, core extracted |
| dnl (tt, ss_cold, ff_hot) | at most 0.5 LSB | 0.173 LSB | ss_cold, sample 14 | met, core extracted |
| range_low | at most 0.2 V | 0.101 V | ss_cold | met, core extracted |
| range_high | at least 1.42 V | 1.521 V | ss_cold | met, core extracted |
| noise (mid-code, 100 kHz, 85 C) | at most 60 nV/rtHz | 50.38 nV/rtHz | ss_lv_hot_rhigh | met, core extracted |
| settle_rise | at most 250 ns | 139.3 ns | ff_lv_hot_rlow | met, core extracted |
| settle_fall | at most 250 ns | 150.9 ns | ff_lv_hot_rlow | met, core extracted |
| phase_margin | at least 55 deg | 58.33 deg | ff_hv_cold_rlow | met, core extracted |
| replica_phase_margin | at least 55 deg | 57.89 deg | ff_hv_cold_rlow | met, core extracted |
| supply_current | at most 4 mA | 3.80 mA | tt | met, core extracted |
| function (code sequence, 2 MS/s) | at most 0.5 LSB | 0.053 LSB | ff_lv_hot_rlow | met, core extracted, routed logic |
| function_ramp (256 codes, 2 MS/s) | at most 0.5 LSB | 0.025 LSB | tt | met, core extracted, routed logic |
| model_settling (model against transistors) | at most 15 % | 11.99 % | ss_lv_hot_rhigh | met, model against the extracted core |
| logic_bench (testbench failures) | at most 0 | 0 | | met, RTL |
| logic_bench_checks | at least 256 | 645 | | met, RTL |
| logic_reset (unknown outputs after reset) | at most 0 | 0 | | met, RTL |
| logic_route (route violations) | at most 0 | 0 | | met, flow |
| logic_setup_slow | at least 0 ns | 13.51 ns | ss_100C_1v60 | met, flow |
| logic_hold_slow | at least 0 ns | 0.340 ns | ss_100C_1v60 | met, flow |
| logic_setup_fast | at least 0 ns | 15.06 ns | ff_n40C_1v95 | met, flow |
| logic_hold_fast | at least 0 ns | 0.123 ns | ff_n40C_1v95 | met, flow |
| gain_stretch (stretch; tt, ss_cold, ff_hot) | at least 74 dB | 73.34 dB; 65.50 dB at the crossings (gain_crossings) | ss_cold, sample 7; ff_lv_hot_rlow, sample 28 | missed after three attempts before the trim and three with it, core extracted |
| sfdr (stretch, 101.6 kHz sine at 2 MS/s) | at least 50 dBc | 60.90 dBc | ff_hot | met, model |
| core_gain (core.toml, no mismatch) | at least 60 dB | 79.36 dB | ff_hot | met, core extracted |

The drawn core has its own configuration, `signoff run signoff/core.toml`
of the same CI run: drc, lvs and pex pass, the locked row core_gain is
79.36 dB at worst (ff_hot, trim code 4, extracted core, no mismatch), and
the core measures 207.4 um x 277.7 um. Its faults check plants two: a
replica feedback unit drawn short in the layout alone, which LVS catches,
and a replica load drawn at the main load's resistance instead of three
times it, in schematic and layout alike, which core_gain catches. The
faults check of rdac8.toml plants three more: a replica Miller capacitor
drawn 82 um square instead of 28 um, which the model's fit follows only in
part so that the model_settling row catches it, a code register whose load
on a write edge takes din, which the self-checking testbench catches, and
the trim pairs wired to the trim register in reverse order, schematic and
layout alike, which trim_monotonic catches.

Rows of the project's own configuration, from the design review's findings
(same run, core extracted; the two switch rows come from the ladder and
switches alone, on their schematics):

| row | bound | figure | worst at |
|---|---|---|---|
| gain_crossings (gain row at the crossings, 30 samples) | at least 60 dB | 65.50 dB | ff_lv_hot_rlow, sample 28 |
| gain_untrimmed (gain at the reset code 15, every corner, 30 samples) | at least 60 dB | 63.99 dB | ss_lv_cold_rlow, sample 7 |
| review_mc_current (Mc over the output range) | at least 0.25 mA | 0.447 mA | ff_hv_cold_rlow, sample 16 |
| review_m6r_current (M6r, a third of Mc) | at least 0.0834 mA | 0.150 mA | ff_hv_cold_rlow, sample 16 |
| review_m6_fall_current (M6 in a falling step) | at least 0.1 mA | 0.133 mA | ss_lv_cold_rlow |
| review_switch_ron_h | at most 17 Ohm | 14.07 Ohm | ss_lv_hot_rhigh |
| review_switch_ron_l | at most 17 Ohm | 14.08 Ohm | ss_lv_hot_rhigh |
| review_mc_saturation (V_SD - V_DS(sat) of Mc at 1.42 V) | at least 0 V | 0.017 V | ss_lv_hot_rhigh |
| review_m6r_saturation | at least 0 V | 0.017 V | ss_lv_hot_rhigh |
| review_m6_saturation (M6 at 1.42 V, searched code) | at least 0 V | 0.017 V | ss_lv_hot_rhigh |
| review_pair_saturation_low (input pair at code 0) | at least 0 V | 0.011 V | ff_lv_hot_rlow |
| review_pair_saturation_high (input pair at code 255) | at least 0 V | 0.521 V | ff_lv_hot_rlow |
| review_replica_offset (replica's offset less the main's) | at most 1 mV | 0.71 mV | ff_hot |
| trim_monotonic (smallest step of the criterion over the mean) | at least 0 | 0.985 | tt |
| trim_step_max (largest step over the mean) | at most 2 | 1.035 | tt |
| atest_leakage (both gates off, pin at 0 V and VDD) | at most 1 nA | 0.018 nA | ff_hot |
| phase_margin_trim_ends (main loop at trim codes 0 and 31) | at least 55 deg | 57.68 deg | ff_hv_cold_rlow |
| replica_phase_margin_trim_ends | at least 55 deg | 57.12 deg | ff_hv_cold_rlow |
| phase_margin_tester (atest on n1, 100 pF and 10 MOhm) | at least 45 deg | 67.90 deg | tt |
| review_amp_gain (amp_main's a_m in the circuit) | at least 48 dB | 39.36 dB | ff_lv_hot_rlow, code 255: missed, in signoff/pending |

The trim lifts the worst die at every corner but ff_lv_hot_rlow, where the
code found at 27 C and 1.8 V sits furthest from the corner's best (65.50 dB
trimmed against 69.03 dB at code 15); the datasheet's "Trim" section has
each corner's trimmed and untrimmed worst.

In the same run CI took 1690 s (28 minutes) of wall time on 8 cores and
9820 s of user plus system time, within the 30 minutes and 200
core-minutes that it is given (see "CI run time" below). A clean-clone
run of 9892aed, whose decks differ only in comments, an unused parameter
and one more length check, printed the same figures and took 1767 s and
10,211 s. A clean-clone run of 5aa4622, whose change is to documents
alone, printed the same figures (the datasheet's generated table comes
from it) and took 1831 s and 10,842 s, 31 s over the 30-minute bound: the
wall time moves from 110 s under its bound to 31 s over it from one run
to the next, on decks that differ at most in comments, an unused parameter
and one length check, so a cheaper run is needed before CI holds its
bound, and before any bench is added. The curves below come from the
typical-corner folders of the run of 1c70e59, drawn
by `make plots`, and the layout plot from `make layout-plot`:

![settling](doc/plots/settling.png)
![linearity](doc/plots/linearity.png)
![noise](doc/plots/noise.png)
![effective gain](doc/plots/effective_gain.png)
![loop gain](doc/plots/loop_gain.png)
![model spectrum](doc/plots/model_spectrum.png)
![core layout](doc/plots/core_layout.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| vrefh, vrefl | input | ladder references, 0.71 V and 0.1 V |
| ibias | input | 20 uA bench current into the bias diode |
| d0 ... d7 | input | code, CMOS levels, from the code register rdac8_ctrl |
| trim0 ... trim4 | input | replica-load trim code, CMOS levels, from rdac8_ctrl |
| at_n1, at_dum | input | test gates, CMOS levels, from rdac8_ctrl: n1 or vdum onto atest |
| out | output | 0.2 V to 1.42 V into 1 kOhm to VDD/2 and 10 pF |
| atest | analog output | n1 or vdum for the trim at test, high impedance otherwise |

The code register (`rtl/rdac8_ctrl.sv`) stores `din` on a clock edge with
`we` high and copies it to `d[7:0]` on an edge with `ldac` high, so all bits
change together. A clock edge with `wtrim` high stores the trim code from
`din[4:0]` and the atest field from `din[6:5]` (00 off, 01 n1, 10 vdum,
11 off) in a register of their own. Reset is asserted asynchronously and
loads 0x80, trim code 15 and atest off.

## Trim

The replica load's conductance is trimmed once at test, in 31 steps of
1.2 % from 0.82 to 1.19 of the first design's value (code 15 after reset).
At 27 C and 1.8 V the tester reads n1 and vdum on atest at DAC codes 16
and 240 and searches the five bits, MSB first, for the code at which
(n1 - vdum) at 240 less that at 16 lies nearest 2 mV, one step above its
null. The SoC writes that code with wtrim at start-up. The datasheet gives
the procedure step by step, and the dc bench runs it on every simulated
die before it sweeps the output at the corner.

## Sources

| folder | contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block: ladder, ladder_switch, amp_main, amp_replica, fb_main, fb_replica, bias, core (with the trimmed replica load and the atest gates), rdac8 |
| rtl/ | rdac8_ctrl in SystemVerilog |
| flow/ | the code register's design files for the stock OpenROAD flow (sky130hd, 50 MHz) |
| layout/ | the drawn output core (core.py, gdstk), written to build/gds/core.gds by `make layout` |
| benches/ | ngspice decks, the command benches and measurement scripts (post/), the code register's testbench and reference model and the bench-side logic of the co-simulation (logic/), the crossings run (crossings.py) and the profile of a finished sign-off (profile.py) |
| model/ | the Verilog-A model (rdac8.va) and its fitting code (fit.py), the budget (budget.py) and the gm/ID tables with their generator (gmid.py) |
| signoff/ | the sign-off configurations (rdac8.toml for the whole DAC, core.toml for the drawn core), the locked limits and the list of open items (pending) |
| doc/ | the datasheet, design review table, design notes, the records of the attempts at rows still missed (attempts/), the crossings record and the model records (each generated by its script beside it), and the curves with their generators (plots.py, plot_layout.py, plots/) |
| tests/ | tests of the measurement, fitting, report and profile scripts and the budget, with their inputs in tests/cases/, and the planted faults (faults/) |

## Running it

The project needs `signoff`, the sign-off command of this flow (`signoff
help`), with ngspice 45 (XSPICE and its Icarus co-simulation), OpenVAF,
Icarus Verilog, OpenROAD with its flow scripts under `$FLOW_HOME`, Magic,
Netgen, KLayout and the SKY130 kit under `$PDK_ROOT`. Python packages come from
requirements.txt. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, runs the code register through the flow and builds the co-simulation images from its routed netlist, draws the core's layout, runs the whole sign-off on every configuration in signoff/ and prints its table of results |
| `make test` | the same set-up, the tests of the measurement scripts, the model's fit and the budget, then the whole sign-off, the wall time of the codes and ramp transients, the profile of the sign-off's runs and the open items (`.ci/run` runs it under GNU time) |
| `make budget` | prints the error, noise, settling and drive budget |
| `make layout` | writes the core's GDS to build/gds/core.gds (GDS is never committed) |
| `make logic-bench`, `make logic-bench-gl` | the code register's self-checking testbench on the RTL and on the flow's routed netlist |
| `make logic-flow` | the code register through the stock OpenROAD flow, with its route violations and slacks |
| `make crossings` | each block's shortest bench once at the six crossings of the ranges, outside CI, recorded in doc/crossings.rst |
| `make model-records` | the model's long spectrum and its INL over mismatch, outside CI, recorded in doc/model_records.rst |
| `make plots`, `make datasheet COMMIT=...` | the datasheet's curves and its results table from the last sign-off run |
| `signoff sim signoff/rdac8.toml BENCH --corner tt` | one bench at one corner while designing |

## CI run time

CI is given 30 minutes of wall time on 8 cores and 200 core-minutes
(12,000 s) of user plus system time in all, so that it also lands from a
machine with 2 cores. `.ci/run` runs the test command under GNU time and
ends its log with both. `make profile`, the last step of `make test`,
prints each bench's and fault's run count, core-seconds and slowest run
from the run folders of the finished sign-off. A run's core-seconds are
the span from the command line that signoff writes when it starts the run
to the run's newest file. Under a full machine that span is longer than
the run's own processor time, so the folders add up to more than GNU
time reports.

The table sets the clean-clone run of 3825796 on 2026-12-25 (1433 s of
wall time and 7535 s of user plus system time), before the trim, against
the clean-clone run of 1c70e59 on 2026-12-26 (1690 s and 9820 s), with the
trim's search in every dc run. Both ran on 8 cores. "A run" is the range
over the runs, and the aim is the most that a run may cost. A first
clean-clone run with the trim, of 104eeb9, took 1758 s and 10,587 s; its
dc runs cost 3706 core-s (17 s a run) and its trim bench, then with the
leakage at every corner, 233 core-s (up to 88 s a run). The search's
readings then shared their resets, and the leakage moved to the atest
deck. Before that run, the dc line at ss_cold alone (30 samples and the
nominal die, `signoff sim signoff/rdac8.toml dc --corner ss_cold`) took
77 s of wall time and 560 s of user plus system time on 8 cores, with the
readings as single points and KLU, against 126 s and 936 s with the first
search.

| bench or fault | runs | core-s, 3825796 | a run, 3825796 | core-s, 1c70e59 | a run, 1c70e59 | aim a run |
|---|---|---|---|---|---|---|
| linearity | 90 | 3321 | 34 to 49 s tt, 36 to 41 s ss_cold, 28 to 36 s ff_hot | 4107 | up to 60 s (tt, sample 21) | 30 s, missed |
| dc | 217 | 2206 | 6 to 24 s, median 9.1 s | 3015 | up to 17 s (ff_hot), with the trim search | 20 s |
| model | 7 | 590 | 75 to 117 s | 540 | up to 98 s | 120 s |
| ramp | 1 | 543 | 543 s | 499 | 499 s | 300 s, missed |
| codes | 7 | 375 | 37 to 63 s | 298 | up to 45 s | 60 s |
| settle | 7 | 152 | 15 to 26 s | 179 | up to 29 s | 60 s |
| stb | 7 | counted with iq, noise and ladder_dc | | 449 | up to 83 s (ff_hv_cold_rlow), four trim cases a run | 90 s |
| trim | 1 | | | 11 | 11 s (tt) | 30 s |
| atest | 7 | | | 22 | up to 6 s | 10 s |
| faults | 19, now 22 | 582 | 7 model runs and 2 set-up steps for the Miller capacitor (554 s), patch, build and 3 dc runs in core.toml for the replica load (24 s), the logic and layout faults (4 s) | 518 | the Miller capacitor (459 s), the replica load in core.toml (45 s), the reversed trim pairs (10 s), the logic and layout faults (4 s) | |
| iq, noise, ladder_dc (and stb before the trim) | 22, now 15 | 286 | up to 38 s (ladder_dc, ff_hv_cold_rlow) | 144 | up to 43 s (iq, tt) | |
| logic_flow and the core configuration's benches | | 189 | | 104 | | |
| all run folders | | 8215 | | 9888 | | |

Per-run costs on this machine vary by a third or more from one run to
the next, and the ramp, which runs beside every other bench, varies the
most (292 s to 543 s over three runs of the same deck). The design notes
give each bench's change and its figures before and after.
