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

Figures from the schematic (no layout is drawn yet), from the whole `signoff
run signoff/rdac8.toml` of 2026-12-24 (SIGNOFF OPEN), worst over the corners
tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and ff_hot (ff, 1.98 V,
85 C, res and cap low) and, where the row has them, 30 mismatch samples a
corner. Settling is judged on the extracted core, so its rows stay open in
signoff/pending until the core is drawn.

| row | limit | figure | worst at | status |
|---|---|---|---|---|
| gain (effective DC gain) | at least 60 dB | 69.87 dB | ss_cold, sample 16 | met, schematic |
| inl | at most 0.5 LSB | 0.143 LSB | ff_hot, sample 12 | met, schematic |
| dnl | at most 0.5 LSB | 0.181 LSB | ss_cold, sample 14 | met, schematic |
| range_low | at most 0.2 V | 0.101 V | ss_cold | met, schematic |
| range_high | at least 1.42 V | 1.521 V | ss_cold | met, schematic |
| noise (mid-code, 100 kHz, 85 C) | at most 60 nV/rtHz | 50.97 nV/rtHz | ss_cold | met, schematic |
| settle_rise | at most 250 ns | 88.9 ns | ff_hot | met on the schematic; open until extracted |
| settle_fall | at most 250 ns | 100.0 ns | ff_hot | met on the schematic; open until extracted |
| phase_margin | at least 55 deg | 65.75 deg | ff_hot | met, schematic |
| replica_phase_margin | at least 55 deg | 64.5 deg | ff_hot | met, schematic |
| supply_current | at most 4 mA | 3.60 mA | tt | met, schematic |
| function (code sequence, 2 MS/s) | at most 0.5 LSB | 0.043 LSB | ss_cold | met, schematic |
| function_ramp (256 codes, 2 MS/s) | at most 0.5 LSB | 0.024 LSB | tt | met, schematic |
| gain_stretch (stretch) | at least 74 dB | 69.87 dB | ss_cold, sample 16 | missed, schematic |
| sfdr (stretch) | at least 50 dBc | none | | not measured: the model is not built |
| model_settling, logic rows | | none | | not built yet, listed in signoff/pending |

Rows of the project's own configuration, from the design review's findings
(same run, schematic):

| row | bound | figure | worst at |
|---|---|---|---|
| review_mc_current (Mc over the dc sweep) | at least 0.25 mA | 0.312 mA | ff_hot, sample 16 |
| review_m6r_current (M6r, a third of Mc) | at least 0.0834 mA | 0.105 mA | ff_hot, sample 16 |
| review_m6_fall_current (M6 in a falling step) | at least 0.1 mA | 0.147 mA | ff_hot |
| review_switch_ron_h | at most 17 Ohm | 13.8 Ohm | ss_cold |
| review_switch_ron_l | at most 17 Ohm | 12.8 Ohm | ff_hot |
| review_amp_gain (amp_main's own a_m) | at least 48 dB | 48.07 dB | ss_cold |

In the same run the codes transient took 21 s to 24 s of wall time a corner
and the 256-code ramp 308 s. The curves below come from the typical-corner
folders of that run (schematic), drawn by `make plots`:

![settling](doc/plots/settling.png)
![linearity](doc/plots/linearity.png)
![loop gain](doc/plots/loop_gain.png)

## Pins

| pin | direction | description |
|---|---|---|
| vdd, vss | supply | 1.62 V to 1.98 V, -40 C to 85 C |
| vrefh, vrefl | input | ladder references, 0.71 V and 0.1 V |
| ibias | input | 20 uA bench current into the bias diode |
| d0 ... d7 | input | code, CMOS levels, from the code register rdac8_ctrl |
| out | output | 0.2 V to 1.42 V into 1 kOhm to VDD/2 and 10 pF |

The code register (`rtl/rdac8_ctrl.sv`) stores `din` on a clock edge with
`we` high and copies it to `d[7:0]` on an edge with `ldac` high, so all bits
change together. Reset is asserted asynchronously and loads 0x80.

## Sources

| folder | contents |
|---|---|
| analog/ | one hand-written SPICE subcircuit a block: ladder, ladder_switch, amp_main, amp_replica, fb_main, fb_replica, bias, core, rdac8 |
| rtl/ | rdac8_ctrl in SystemVerilog |
| benches/ | ngspice decks, their measurement scripts (post/) and the bench-side logic for the co-simulation (logic/) |
| model/ | the budget (budget.py) and the gm/ID tables with their generator (gmid.py) |
| signoff/ | the sign-off configuration, the locked limits and the list of open items (pending) |
| doc/ | design review table, design notes, and the curves of this README with their generator (plots.py, plots/) |
| tests/ | tests of the measurement scripts and the budget, with their inputs in tests/cases/ |

## Running it

The project needs `signoff`, the sign-off command of this flow (`signoff
help`), with ngspice 45 (XSPICE and its Icarus co-simulation), Icarus Verilog
and the SKY130 kit under `$PDK_ROOT`. Python packages come from
requirements.txt. The last line of a `signoff run` is its verdict, and only
SIGNOFF PASS is signed off. SIGNOFF OPEN means that every failing item is
listed in signoff/pending with its reason.

| command | what it does |
|---|---|
| `make signoff` | installs the Python packages, builds the logic images, runs the whole sign-off on every configuration in signoff/ and prints its table of results |
| `make test` | the same set-up, the tests of the measurement scripts and the budget, then the whole sign-off, the wall time of the codes and ramp transients, and the open items |
| `make budget` | prints the error, noise, settling and drive budget |
| `signoff sim signoff/rdac8.toml BENCH --corner tt` | one bench at one corner while designing |
