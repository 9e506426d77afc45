Design notes
============

Each entry is a design failure met while the circuit was built, with its
cause and the fix. Figures are from the schematic unless an entry says the
extracted core, in the bench and corner that each entry names. The entries
under "Output stage at the crossings" and later come from the runs of
2026-12-25 that repaired the output stage and drew the core.

Output stage and replica
------------------------

Fixed share grew at low codes
   With the fixed output device (M6, and Mdr in the replica) drawn as
   pfet_01v8_lvt at L = 0.5 um, the dc bench at ff_hot gave an effective
   gain of 59 dB and a lowest output of 0.234 V. The lvt device has a gm/gds
   of about 20 at that length, so its current rose by 60 % as the output
   fell and left M6r 20 uA at code 0. The replica then lost its drive and
   the enhancement went with it. M6, Mdr and the dummy's diode are now
   pfet_01v8 at L = 0.5 um (gm/gds near 110). The same run gives 74 dB and
   0.10 V.

Mirror ratios off by the finger width
   The bias diode was one 3 um finger against 10 um fingers in the sinks, and
   the dummy's diode one 13 um finger against 10 um fingers in Mdr. Narrow
   fingers carry a different current density, so the ratios moved from
   corner to corner. Every mirror family now uses one finger width (5 um for
   the NMOS sinks, 10 um for the PMOS output devices).

Driven device near cut-off under mismatch
   With a 2.0 mA sink, the dc bench at ff_hot with mismatch gave a smallest
   Mc current of 0.17 mA over the range, under the 0.25 mA that the review
   asks for. The sink unit went from 33 to 36 fingers (2.16 mA in all) and
   the dummy's diode from one finger to two, which halves its mismatch. The
   same run now gives at least 0.31 mA, and the mid-code supply current at
   tt is 3.60 mA (iq bench).

M6 cut off during a falling step
   With the replica's Miller capacitor at 2.2 pF, M6 fell to 0.03 mA at the
   end of a falling full-scale step at ff_hot (settle bench). The replica
   slewed slower than the main amplifier, so Mc kept supplying current that
   the main loop could only shed by turning M6 off. At 1.82 pF the smallest
   M6 current is 0.15 mA there, and the fall settles 18 ns sooner.

Output devices of the output stage
   The first sizing put pfet_01v8 in the driven output device. That device
   has a threshold near 1.0 V (1.15 V at ss and -40 C), so at 1.62 V it
   could source the 2.9 mA for code 255 only with its gate within 0.15 V of
   ground, where the replica's first stage leaves its linear range. Mc and
   M6r went to pfet_01v8_lvt, and later back to a wider pfet_01v8 (see
   "Mc and M6r in triode at the top of the range"). The dummy of the fixed
   device is held by a matched diode on a mirror of the bench current
   rather than by a copy of the first stage, because M6 is not the same
   device type as the first stage's PMOS mirror. In steady state M6 then
   carries three times the dummy's current with its gate at the dummy's
   gate voltage.

Ladder and switches
-------------------

The VREFH side of a switch carried by its NMOS alone
   At ss_cold the pfet_01v8_lvt half of the VREFH gate has 0.71 V of gate
   drive and is nearly off (40 kOhm for 10 um with its body on vdd). The
   NMOS half was widened to 240 um so that it carries the reference almost
   alone, 13.8 Ohm at ss_cold in the ladder_dc bench, under the 17 Ohm that
   the DNL budget allows.

Glitch at the major carries
   The codes bench shows the output at 127 to 128 peaking 93 mV above its
   final value about 20 ns after the edge (tt), and 44 mV at 191 to 192.
   The MSB leg reaches the ladder output before the lower legs arrive
   through the RC string. Every code settles well inside its 500 ns slot
   and no row of the specification bounds glitch energy, so it is kept as
   an observation for the layout of the ladder.

Input range
-----------

Diode loads against a 0.1 V input
   With the pair's n-well on its source, a 0.1 V input at tt leaves the pair
   drains within 0.1 V of the NMOS diode voltage. The pair's n-well is tied
   to vdd, so the body effect lifts the pair's sources at a low input (where
   it is large) and costs little at 0.71 V (where it is small), and the
   diode loads are nfet_01v8_lvt.

Benches
-------

Noise analysis aborted
   The first noise run stopped with "ac input not found" because the input
   source of the .noise line had no AC value. The reference source carries
   an AC value of 1 now.

Core not found from the top level
   rdac8.sp instantiates the core, which is not a leaf cell, so every deck
   that uses the top level includes core.sp before rdac8.sp.

Operating points solved afresh
   The linearity bench (256 operating points) took 51 s a run and the dc
   bench 10 s, because ngspice in the kit's compatibility mode solves each
   point from scratch and every one fell back on gmin stepping (500
   iterations). Node sets on the four amplifier nodes (out, the replica
   output and both first-stage outputs) bring most points to about 35
   iterations. The dc sweep also went from 2.5 mV to 5 mV steps. A run of
   linearity now takes about 30 s and one of dc 4 s, so the 90 mismatch
   runs of each fit the CI time.

Code register stuck unknown after reset
   A reset input that starts low gives Icarus no falling edge, so d stayed
   unknown (bridged as 0) until the first clock. The co-simulated benches
   start with rst_n high and pull it low from 20 ns to 200 ns.

Samples taken with meas
   Every meas in the sampling loop of the codes bench printed its own
   figure line. The samples are now taken by indexing the linearized
   vectors, which prints nothing.

Block benches left out of the sign-off
   The amp and ladder_dc benches, and the dc and settle figures of the
   output-stage currents, were listed only as unbounded figures. The
   sign-off runs a bench only for a row that uses it and records no bench
   figure that no row names, so those benches never ran and the figures were
   reported as missing. The design review's bounds on them are now rows of
   the project's own configuration (``review_*``), on the blocks that exist,
   and the 2026-12-24 run judges them at the three corners.

Output stage at the crossings
-----------------------------

The crossing names are those of the project's configuration, for example
ff_lv_hot_rlow for ff, 1.62 V, 85 C with res and cap low.

Mc and M6r in triode at the top of the range
   At ff_lv_hot_rlow and code 255 the lvt coupling device (3 x 160 um,
   L = 0.5 um) had 0.195 V across it against a V_DS(sat) of 0.43 V. Mc
   and M6r then shared current by their V_SD, and with rout 8 mV above
   out Mc over-supplied and the effective gain fell to 59.3 dB under
   mismatch (dc bench). Twice the width left V_DS(sat) at 0.29 V. An lvt
   device at L = 0.35 um and 600 um reached saturation but sat with its
   gate 0.1 V from vdd at code 0, where the replica's first stage has no
   room left, and the replica's own gain fell to 24 dB. The gm/ID tables
   show why lvt is the wrong family here: at V_SD = 0.2 V its g_ds/I_D is
   1.6 to 3.7 per volt, against 0.35 to 0.5 for pfet_01v8 at L = 0.5 um
   and 1 uA/um. Mc and M6r are now pfet_01v8, 480 um at L = 0.5 um a
   unit, which is 20 mV into saturation at ff_lv_hot_rlow and 57 mV at
   ss_cold (dc bench, ``mc_sat_high_v``, extracted core). The effective
   gain there is 66.0 dB at the worst of 30 samples (``signoff run`` of
   2026-12-25, extracted core).

Replica's first stage unbalanced by the driven device
   With lvt M6r and Mc the replica's driven node sat at vdd less an lvt
   V_SG, about 0.5 V above its pfet_01v8 mirror diode, and the replica's
   offset ran from -5 to -13 mV. Making the replica's mirror lvt instead
   balanced mid-code but let the offset swing from -7 mV to +3 mV over
   the range, because rn1 moves 0.3 V with the output, and the replica's
   own gain fell from 53 to 41 dB. The fix above does both jobs: M6r, Mc,
   M6 and the mirror are all pfet_01v8, so rn1, n1 and the mirror diodes
   sit within about 0.1 V of each other. The replica's offset at
   mid-code is within 0.78 mV of the main amplifier's at every corner
   and crossing (extracted core, worst at ff_hot).

Input pair in triode at code 0
   At ff_lv_hot_rlow and a 0.1 V input the pair had 0.127 V across it
   against a V_DS(sat) of 0.145 V. A narrower pair (40 um) raised V_SG but
   raised V_DS(sat) almost as much, for a 4 mV gain. At L = 0.6 um and
   72 um (the same W/L) the pair keeps its inversion level and gains
   about 40 mV of V_SG from the shorter-channel roll-off of lvt, which
   leaves 11 mV of margin at code 0 there and 60 mV of tail headroom at
   0.71 V on ss_cold.

Mc current at code 0 under mismatch
   At ff_hv_cold_rlow the replica load is 0.83 of nominal and pulls more
   current out of rout, and the smallest Mc current over 30 samples was
   0.20 mA against the 0.25 mA that the review asks for. The sink unit
   went from 36 to 38 fingers and the dummy's bias branch from two to
   four fingers. The same run gives 0.30 mA on the schematic and 0.32 mA
   on the extracted core, and the mid-code supply current at tt is
   3.80 mA.

Replica loop margin with the wide output devices
   Mc and M6r put about 5 pF of gate on rn1, four times the lvt devices'.
   With the replica's Miller capacitor trimmed to 1.57 pF so that M6
   keeps its current on a falling step, the replica loop had 54.7 deg at
   ff_hv_cold_rlow (stb, schematic) and 55.1 deg on the extracted core.
   The replica's nulling resistor went from 0.9 to 2.4 kOhm, which gives
   58.5 deg extracted there.

Switch on-resistance at the hot low-supply crossing
   At ss_lv_hot_rhigh the low-side switch measured 18.8 Ohm and the
   high-side one 16.4 Ohm (ladder_dc), against 17 Ohm. Hot mobility
   costs more than the gate drive gains at 1.62 V. The NMOS halves went
   from 60 to 80 um and from 240 to 280 um, which gives 14.1 Ohm on both
   sides there.

In-circuit gain of the main amplifier at the ends of the range
   The review asks for a_m of at least 48 dB in the circuit. Taken from
   the stb bench's main loop gain at 1 kHz, it is 49 to 52.5 dB at
   mid-code but 39 to 48 dB at codes 0 and 255, lowest (39.3 dB) at
   ff_lv_hot_rlow and code 255 (extracted core). At the ends of the range
   the sink or the output PMOS devices have 0.2 V across them, where even
   a saturated device has a g_ds/I_D near 0.5 per volt, so the output
   conductance rises and the second stage's gain falls toward one. That
   conductance is copied in the replica (M6r, Mdr and the replica's sink
   see the same voltages at a third of the current), so the enhancement
   removes it again, and the effective gain stays at 67 dB or more.

   The operating point at ff_lv_hot_rlow and code 255 splits the 39.4 dB
   of the schematic into 38.4 dB from the first stage and 1.4 dB from the
   second. The first stage is the pair's gm/ID of 12.4 over the g_ds/I_D
   of M4n (0.12 per volt) and M5b (0.03 per volt) at n1. At the output,
   M6's 4.45 mS works against 3.8 mS, of which Mc gives 2.2 mS (2.7 mA
   with 0.20 V across it, 18 mV out of triode, g_ds/I_D 0.82 per volt),
   the load 1 mS, M6 0.29 mS and the sink 0.21 mS. The gm/ID tables for
   pfet_01v8 at ff, 85 C and 0.2 V give a g_ds/I_D of 0.66 per volt at
   L = 0.5 um and gm/ID 10, 0.53 at 1 um and 0.46 at 2 um. A longer output
   device buys little at 0.2 V for four times the area, and a wider one at
   gm/ID 12 gets to 0.42. Even an Mc with no conductance at all would
   leave a_m at 47.6 dB there. Most of the missing 8.6 dB has to come from
   the first stage.

   Three attempts are recorded in doc/attempts, each with the main
   amplifier and the replica changed alike: *a longer first-stage mirror*
   (phase margins under 55 deg), *long mirrors with the compensation set
   again* (45.1 dB at worst, and M6 under 0.1 mA on a falling step) and
   *twice the output width* (50.1 dB, but 258 ns of settling at ss_cold).
   Without cascodes the missing gain has to come from a first-stage mirror
   whose pole sits near the crossover, and the compensation that holds
   55 deg with it costs more settling time than the 250 ns row leaves. The
   row is a row of the project's own, out of reach with those three
   records, and stays unmet in signoff/pending with its best figure.

Stretch row: effective gain of 74 dB
   The stretch row asks for 74 dB at every corner and sample. Three
   attempts are recorded in doc/attempts, each run with the dc bench at
   tt, ss_cold and ff_hot under 30 mismatch samples: *the repaired output
   stage* (68.48 dB at ss_cold, sample 2, extracted core), *a longer
   first-stage mirror* (71.6 dB, and phase margins under 55 deg) and *a
   re-centred replica load* (ff_hot better, ss_cold worse). The resistor
   spread of the poly replica load is larger than a fixed value can
   centre, and reaching the row would take a replica load that tracks an
   exact external resistor, or a third gain stage. The locked row lists
   the three records as out of reach, and it stays printed with its best
   figure.

Benches
-------

Device probes on the extracted core
   The dc and settle decks read Mc, M6r and M6 through fixed @m probes.
   In the extracted core every finger is a device of its own, numbered
   by Magic, so those probes do not exist. The two benches are now
   command benches that read the netlist that is simulated, find each
   device by its nets (Mc is any pfet with gate rn1 between out and vdd)
   and sum or compare over all of its fingers.

Operating points of the extracted core
   The kit's compatibility mode solves every point of a dc sweep afresh
   from the starting points. On the extracted core, with starting points
   on out and n1 alone, half the points fell back on gmin stepping and a
   dc run took 40 s, a linearity run (256 separate operating points) 4
   minutes. Starting points on every first-stage node brought the dc run
   to 10 s at ff_lv_hot_rlow, but at ss_cold, where the PMOS V_SG is
   0.12 V higher than at tt, it still took 50 s. The dc sweep now runs in
   six blocks, each from starting points at its own output, and the
   command sets the first-stage starting points from the corner's process
   and temperature; every corner then needs gmin stepping at only the
   eleven device points. Linearity steps a code voltage through sixteen
   dc sweeps of 16 codes, each with starting points at its own output, and
   takes 40 s. The dc bench reads device quantities on an eleven-point
   sweep of its own, whose fallbacks are the subject of "Device points
   under the last block's starting points" below.

Noise shares of the extracted core
   The noise bench grouped devices by instance name, which gave the
   divider and the replica a share of zero on the extracted core. A flat
   core is now grouped by nets (the main divider is the resistors between
   out, fbm and vss, the replica every device on one of its own nets).

Layout
------

Tap strip short of a dummy's gate stub
   On the first test cell a dummy's gate stub ran past the end of its tap
   strip and met the strip's rail (met1.2). Tap strips and their rails
   now end 0.5 um past the last stub.

Replica Miller capacitor left open
   The first LVS of the core found the replica's Miller capacitor with
   its bottom plate unconnected, because the met3 tab of every plate
   started at the top of the largest one. Each tab now starts at its own
   plate.

Logic
-----

The code register is checked in Icarus against a reference model of its
registers (benches/logic/rdac8_ctrl_bench.sv) and goes through the kit's
stock OpenROAD flow at 50 MHz (flow/rdac8_ctrl/), timed afterwards at
ss_100C_1v60 with max RC and at ff_n40C_1v95 with min RC, each Liberty
alone, with the 5 % derate. The whole flow takes about 65 s on two cores.

Mismatch times printed in picoseconds
   The first mismatch messages of the testbench gave times a thousand
   times too large under an ns label, because %t prints in the
   simulation precision (1 ps) unless told otherwise. The testbench now
   sets $timeformat to ns.

Reset input without an input delay
   The first constraints gave input delays to din, we and ldac alone and
   a false path from rst_n, so check_setup in the timing run warned that
   rst_n had no input delay. Every input but clk now has the same delay,
   and the false path from rst_n stays, since rst_n only clears the
   synchroniser.

Input register reset that the ports cannot show
   A copy of the register with a synchronous reset on the input register
   passed the testbench. reset_n stays low for two edges after rst_n is
   released, and a synchronous reset clears the register on the first of
   them, so nothing at d can tell the two apart. The testbench does catch
   a DAC register without its asynchronous reset (d unknown after reset)
   and a synchroniser one stage short (a write accepted one edge early).

Removal margin at the fast corner
   The flow repairs hold with a 0.1 ns margin, but it left the removal
   check of the registers' reset at 0.09 ns at ff_n40C_1v95. The path
   is reset_sync[1] through one buffer to 16 reset pins. The row only
   asks for no negative slack, so we left it, but a change to the reset
   tree should be timed again at the fast corner.

Reset one unit delay late in the routed netlist
   The whole-circuit transients now run the flow's routed netlist with the
   kit's functional cell models. With the customary unit delay of 1 ns on
   every flop, the netlist failed the two checks that the testbench makes 1
   ns after rst_n falls. At power-up d was still unknown (8 bits), and in
   the stream it still held its old code. An asserted reset reaches d
   through two flops in the netlist (the synchroniser, then the registers),
   so d settled only after 2 ns. The images now set the unit delay to 0.1
   ns, and the netlist gives 0 failures and 0 unknown bits in 645 checks,
   like the RTL. A zero delay passed as well, but it leaves each clock edge
   and the data that it launches in one time step, in an order that Icarus
   does not promise. The codes bench at tt gives the same 16 samples as
   with the RTL (0.024 LSB).

Flow state files under HOME
   With the flow part of the build, a run under a fresh HOME left a Yosys
   history file (.local/state/yosys/history) and an empty .klayout tree
   there. The build now runs the flow with HOME set to
   build/logic/flow/home, so it writes nothing outside build/.

Verilog-A model
---------------

The model (model/rdac8.va) is fitted at each corner by the model bench
from the ladder deck (ladder and switches with the core as load), the
amplifier's ac and step decks (core and bias in gain of two) and the dc
bench's own sweep, and then compared with the settle bench's deck of the
whole DAC. The figures below are from ``signoff sim`` runs of the model
bench on 2026-12-25, core extracted.

Code inputs gave the operating point no start
   The first model scaled the threshold width of the code inputs with
   V(vdd). Newton's first guess holds every node at 0 V, so the width
   was zero and the output came out as NaN before any analysis started.
   The width is now a fixed 30 mV.

Phase margin of the equivalent amplifier read as positive feedback
   The bench takes one amplifier A = H / (1 - H / 2) from the closed-loop
   response H = out / vin, so that the replica's injection, which is a
   path beside the main loop, is part of it. At tt the replica injects
   slightly more than the load needs, H is 2.000012 at 1 kHz and the
   equivalent loop gain starts at -96 deg. The stb bench's phase-margin
   routine takes a low-frequency phase past 90 deg for positive feedback
   and gave -15.7 deg. The model's fit has its own crossover routine,
   which unwraps the phase from the lowest frequency and gives 68.7 deg
   at 15.3 MHz there.

Model settled faster than the transistors
   With the gain, crossover, output resistance and slew rates alone the
   model settled in 63 ns (rise) and 74 ns (fall) at tt against 86 ns and
   129 ns. Its slewing matched within a few ns, but the transistors
   overshoot after the slew, by 9.5 LSB on the rise and -6 LSB on the
   fall. Part of that is the input pair's kick into the ladder: the core
   alone, stepped through 12 kOhm, pushes its input 17 mV past its final
   value at the end of the rising slew and 6 mV under it on the fall.
   The model now carries the pair's gate charge as two capacitances
   between the ladder output and the feedback tap, one for each sign of
   the difference, which the bench fits on a grid so that the model,
   stepped like the amplifier deck, settles as the core does there.
   Note that these two terms also stand in for the replica's own
   recovery, which the model does not hold as a path of its own, so
   they are fitted values and not device charges.

Gate charge fitted against an ideal source
   The first fit stepped the model from the amplifier deck's ideal
   12 kOhm source. The core settles alike from that source and from the
   ladder, but the model's charge terms act through the source that they
   meet, and at ff_hot the fitted model then settled 18 % faster on the
   fall than the DAC. The amplifier deck's steps now come through the
   ladder's own output resistance and the part of its capacitance that is
   not the core's input (both from the ladder deck), and the trials step
   the whole model.

Settling time on the edge of its band
   A fit on the RMS difference of the step responses gave the best
   waveforms but left tt at 22.6 % and ff_hot at 21.9 %, because the
   fall's late lobe of about +1 LSB decides the settling time and the
   model's lobe stayed under 0.5 LSB. The bench therefore fits on the
   settling times themselves. At ss_lv_hot_rhigh the transistors' own
   undershoot after the rise sits at -0.59 LSB in the amplifier deck and
   -0.46 LSB in the whole DAC, so the core settles in 139 ns from the
   deck and in 109 ns in the DAC, and the model, fitted to the former,
   is 30 % off the latter. That crossing misses the model_settling row.
   At the other six corners the model is within 7.9 % (tt, fall), and
   its SFDR is 60.9 to 61.5 dBc, which is about the 8-bit quantisation's
   own 61.1 dBc for this record (ideal codes held for each update).

Amplifier deck stepped as the ladder steps
   At ss_lv_hot_rhigh we saved the ladder output of the whole DAC once,
   outside the bench, to find where the two undershoots part. The
   transistors' outputs in the two decks already differed during the
   slew, by 12 LSB at 20 ns, because the deck's input arrived faster. Its
   ideal 1 ns step through one resistance left vin 34 % short of the step
   at 10 ns, while the DAC's vin, slowed by the switches' edges and the
   ladder's distributed capacitance, was still 56 % short. Feeding the
   deck the ladder's real open-circuit step through the same single RC
   left the undershoot at -0.52 LSB, and through two RC
   sections fitted to the ladder's impedance at -0.48 LSB against the
   DAC's -0.46 LSB, with every point of both steps within 0.08 LSB of the
   DAC. The bench now runs the ladder and its switches alone (open output,
   benches/model_ladder_step.sp) for that step and for the impedance, fits
   the two sections from 100 kHz to 300 MHz, and drives them from the
   source voltage that gives the open-circuit step at vin. Nothing is
   taken from the settle deck. The fit on the settling times is unchanged,
   and its gate charges came out smaller (0.075 pF rise and 0.225 pF fall
   at ss_lv_hot_rhigh, against 0.625 pF and 0.05 pF before). One
   ``signoff sim`` run of the model bench a corner, core extracted, gave
   the figures below, so the row holds at all seven corners.

   =================  ================  ========  ==========  =============
   corner             settle_error_pct  sfdr_dbc  before (%)  gate charges
   =================  ================  ========  ==========  =============
   tt                 5.54 (fall)       61.33     7.92        0.05 / 0.475
   ss_cold            0.96 (fall)       61.42     1.73        0.125 / 0.075
   ff_hot             4.96 (rise)       60.89     4.90        0 / 0.85
   ss_lv_cold_rlow    0.28 (rise)       61.20     1.13        0.575 / 0.3
   ff_lv_hot_rlow     5.71 (fall)       61.01     3.44        0.475 / 0.675
   ff_hv_cold_rlow    4.77 (fall)       61.10     5.17        0 / 0.75
   ss_lv_hot_rhigh    0.26 (fall)       61.45     30.10       0.075 / 0.225
   =================  ================  ========  ==========  =============

   The gate charges are in pF, rise then fall, and the column before
   holds the committed bench's figures.

   The model's own waveform is still not the transistors': at
   ss_lv_hot_rhigh it reaches the band later on the rise with no lobe
   after it, so the two settling times agree while the RMS difference of
   the steps is 1.2 LSB (0.2 to 4.1 LSB over the corners). The ladder
   step deck adds about 14 s a corner. The bench took 3.6 minutes at
   ss_lv_hot_rhigh with one other run beside it, and 4.4 to 5.6 minutes
   with six runs at once on a loaded machine.

Gain trim
---------

The figures of the first entry come from ``signoff sim
signoff/rdac8.toml dc --schematic`` at ff_hot and ss_cold with 30
mismatch samples, on 2026-12-25, with the output core from its
schematic; the others name their own runs.

The search's code was best at 27 C and not at the corners
   With the search aimed at the null of its criterion, the trimmed gain at
   ff_hot was 73.85 dB at worst (sample 20, code 3), under the stretch
   row's 74 dB, and at ss_cold 76.58 dB (sample 11). Sweeps of the same
   dies at fixed codes showed the cause. At 27 C the null is the best
   code (91.7 dB at code 3 on the nominal fast die), but at 85 C the best
   code on sample 20 is about 10 (79.8 dB), seven steps higher, and at
   -40 C on the slow die it is about two steps lower. Only about 2.7 steps
   of the hot move come from the poly's temperature coefficient (the
   replica leg rises by 3.3 % from 27 C to 85 C at ff with res low), and
   the supply does not move it (code 3 was best at 27 C on 1.8 V and on
   1.98 V). Moving the criterion's codes from 16 and 240 to 4 and 252
   found the same codes on the same dies. The search now aims one step
   (2 mV of the criterion) above the null, which centres the code over
   the temperature range. The same runs give 75.04 dB at ff_hot (sample
   20) and 75.40 dB at ss_cold (sample 11).

The stretch row still missed on the extracted core
   ``signoff sim signoff/rdac8.toml dc --corner ss_cold`` and ``--corner
   ff_hot`` on the extracted core (30 samples, commit c1de239) gave
   73.34 dB at ss_cold (sample 7, code 25) and 73.51 dB at ff_hot
   (sample 28, code 3). Sweeps of those dies at fixed codes, from the
   same decks with the search left out, showed three causes. Sample 7's
   best code at -40 C is 15 (92.5 dB), five steps below its best code at
   27 C (about 20.5), and its criterion's null at 27 C lies 3.5 steps
   above that best code (24.2), since the input pair's common-mode error
   moves the input difference and not n1. Sample 28's best code at
   85 C and 1.98 V is about 10 and gives only 76.5 dB. On the nominal
   slow die the best code moves from about 27 at 27 C to 23 at -40 C.
   A code set once at 27 C from what the pins show cannot follow these
   moves, and the row stays open with the three attempts recorded.

Direct runs of the dc deck drew another die
   Sweeps of single dies run with ngspice directly, outside signoff, gave other
   figures than signoff's runs of the same decks (sample 7 at code 25:
   88.4 dB against 73.3 dB). Without signoff's start-up file, which sets
   ngspice's compatibility mode, the same seed drew other mismatch
   values. The direct runs now use the same start-up lines, and they agree
   with signoff's runs to the printed digits.

Bench run times
---------------

CI took 56 to 70 minutes on 8 cores and 317 core-minutes of user plus
system time, against 30 minutes and 200 core-minutes. The entries below
made the benches cheaper without dropping a corner, sample, code or row.
Each compares the bench's figures at tt and ss_cold before the change
(``signoff sim`` of commit 9916209) and after it, extracted core with
the ladder, switches and bias from their schematics. The bounds for "the
same figures" are 0.005 LSB for INL and DNL, 0.5 dB for gain, 2 ns for
settling, 0.01 LSB for codes and ramp, 1 point for settle_error_pct and
0.5 dB for SFDR. The run costs are user plus system seconds of one run
from GNU time. The runs before the change shared the machine with up to
twenty others, so their costs read high, and the costs that CI measures
are in the README's profile table.

Trim search read two-point sweeps
   The figures come from ``signoff sim signoff/rdac8.toml dc`` on the
   extracted core at tt (no mismatch) and at ss_cold (30 samples), and
   from ``trim`` at tt, on commits c1de239 (before), 422031a, befffca and 1c70e59,
   and from the same decks run with ngspice alone for the run times of a
   single deck. The dc bench's search read n1 and vdum at codes 16 and
   240 as one two-point sweep from starting points at the low end of the
   range, so the point at code 240 fell back on gmin stepping (about 500
   iterations against 13), and each of its 26 resets cost about 0.4 s.
   Each reading is now one point from starting points at its own output,
   vdum is read after n1 with alter moving the test gate, and the reset
   code's sweep runs in the same block as the searched code's, with the
   trim drive set by alter. The search reads each code first at the
   output whose starting points are in place and resets once for the
   other, so a run has 11 to 13 resets. The trim bench reads all 32 codes
   under one reset for each of the two outputs, and the test pin's
   leakage, the one trim row that runs at every corner, has a deck of its
   own (atest), so the criterion runs at tt alone, where its rows are.
   KLU solves each iteration of the extracted core 3.7 times faster than
   the sparse solver and now runs the dc, trim and stb decks, where it
   gave the same figures to five or six digits at tt. The other decks
   keep the sparse solver: ngspice runs no noise analysis with KLU, the
   linearity deck under KLU logged 740 notes of gmin or source stepping,
   took 247 s against 44 s at tt and printed an output that does not
   rise with code, and the iq transient ran slower (40 s against 32 s).
   With 16 resets a dc run cost 18 s at ss_cold (560 s of user plus
   system time for 31 runs, against 936 s before), and the trim run 15 s
   at tt against 97 s; the deck alone at tt ran in 13.5 s with 16 resets
   and 12.2 s with 12. The dc figures at tt were the same to the printed
   digits, and at ss_cold the worst gain and sample stayed at 73.34 dB,
   sample 7. The trim deck before the change ran on the extracted core
   only with the reversed-pairs fault planted; at code 0, which the fault
   leaves alone, both decks read -31.83 mV.

Settle deck stepped 0.2 ns over 4 us
   The settle deck's 0.2 ns print step also capped the time step over
   the whole run, about 20,000 steps, nearly all on flat waveforms. Its
   first 2 us only held the code-0 operating point, and the output did
   not move by one bit before the edge. The steps now come at 0.5 us and
   1.5 us, the run ends at 2.5 us and the two 1 us windows are as before.
   The cap is 2 ns, and the 90 % point of the slew is interpolated
   between points, as the band exit already was. With the default
   truncation tolerance (trtol = 7) the settling times held within
   0.25 ns, but M6's least current in the fall at ss_cold came out 0.5 %
   low, so the deck sets trtol = 1, which keeps the steps fine while the
   output slews. Caps of 1, 2 and 5 ns moved fall_ns at tt by +0.07,
   +0.24 and +1.31 ns. The deck now takes about 1,400 steps, and a run
   costs 15 to 28 s against 131 s.

   ===============  =========  ========  ==============  =============
   figure           tt before  tt after  ss_cold before  ss_cold after
   ===============  =========  ========  ==============  =============
   rise_ns          86.27      86.25     98.72           98.78
   fall_ns          129.48     129.70    108.39          108.50
   rise_slew_ns     47.96      47.85     56.68           56.57
   fall_slew_ns     55.96      55.93     66.43           66.40
   step_v           1.21515    1.21515   1.21467         1.21467
   m6_fall_min_ma   0.26229    0.26234   0.32608         0.32555
   ===============  =========  ========  ==============  =============

Model bench repeated two fine transients
   Most of the model bench's time went on two transistor transients, its
   own run of the settle deck and the amplifier step deck (core alone,
   0.2 ns steps over 1.2 us). Both now step as the settle deck does, the
   amplifier deck with 1 ns steps at most and its settling times and
   20 % to 80 % slew rates interpolated between points. The model's own
   settle deck has the same stimulus and tran line as the transistor
   deck, so the two are measured alike. The fit of the ladder's two
   source sections works out each plane of its grid in one array
   operation (0.5 s instead of 1.5 s, the same grid point). Gate
   charges, source sections and ladder weights did not change at tt or
   ss_cold and the slew rates moved by less than 0.02 %. A run costs 49
   to 69 s against 205 s.

   ================  =========  ========  ==============  =============
   figure            tt before  tt after  ss_cold before  ss_cold after
   ================  =========  ========  ==============  =============
   settle_error_pct  5.54       5.78      0.96            0.92
   sfdr_dbc          61.33      61.33     61.42           61.42
   model_rise_ns     90.92      90.73     99.54           99.65
   model_fall_ns     122.31     122.20    107.35          107.50
   ================  =========  ========  ==============  =============

Miller fault reran every model run
   The replica's Miller capacitor drawn 82 um square is caught by
   model_settling, which reruns the model bench at all seven corners, so
   a cheaper catch at tt alone on a fitted parameter was looked for. At
   tt the fault moves the fitted fall slew rate from 27.9 to 9.4 V/us and
   settle_error_pct from 5.8 % to 29.0 %, but no bound with a physical
   reason lies between on the slew rate: the budget's internal slew of
   28 V/us already fails the healthy design (27.9 V/us at tt, 22.4 V/us at
   ss_cold), and the 250 ns settling row allows 4.9 V/us. The fitted gate
   charges go to the edge of their grid (1.05 pF) under the fault, but a
   bound there would judge the fit and not the circuit. In the model
   bench's amplifier deck M6 cuts off on the falling step (2.4e-12 mA
   against 0.132 mA or more at every corner), which the whole-DAC row
   review_m6_fall_current already judges. The fault therefore stays on
   the model's own row, whose seven reruns now cost about a minute each.

Whole-circuit transients paid for every clock edge
   The codes bench took about a minute a corner and the ramp 15 to 21
   minutes, nearly all of it in time steps. The 8 MHz clock and the reset
   were analog sources read through an adc_bridge, so each of the four
   clock edges in a slot cut the step, and the 5 ns cap alone asked for
   100 steps a slot. ngspice also drops trtol from 7 to 1 in any circuit
   with XSPICE devices, which shortens every step of the transistors. The
   clock and reset are now made in dac_logic.sv and never leave Icarus,
   so the analog solver sees only the code edges. An unloaded PWL source
   puts a breakpoint on each sample (2.5 ns before a slot's edge) and on
   each edge, and the cap is 25 ns (at 50 ns a sample moved by up to
   10 uV, at 100 ns by up to 35 uV). ``set xtrtol=7`` gives the
   transistors the default truncation tolerance, since the XSPICE
   devices here only drive piecewise-linear bridge outputs with
   breakpoints at their corners. KLU takes the same steps as the default
   solver and factors in about a third of its time. At tt the codes deck
   needs 9,823 Newton iterations instead of 21,725, a codes run costs 27
   to 35 s against 57 to 72 s, and the ramp about 295 s against 987 s.
   Beside every other bench in CI the ramp took 292 s (fb04228), 324 s
   (3af0e9a) and 543 s (3825796) with the same deck, so the aim of
   5 minutes holds only on a quiet machine.
   Every slot reads the same code as before and its sample moves by at
   most 1 uV. Near the edges the waveform is not the old one: with
   trtol = 7 full-scale slews differ by up to 2 LSB (a few tenths of a
   nanosecond) and the time to 0.5 LSB by up to 4.8 ns, which neither
   bench measures. The settle bench, which does, runs with its own
   trtol.

   ==============  ==========  =========  ==========================
   bench           before      after      code at every slot
   ==============  ==========  =========  ==========================
   codes tt        0.02378     0.02378    the same, 16 slots
   codes ss_cold   0.02386     0.02378    the same, 16 slots
   ramp tt         0.02497     0.02514    the same, 256 slots
   ==============  ==========  =========  ==========================

   The figures are worst_lsb, the largest distance of a sample from the
   endpoint line in LSB. The ramp runs at tt alone.

Code readback lost its changes in d_cosim
   With the clock inside Icarus, d changed one flop delay (0.1 ns) after
   the clock edge and the readback code on the edge itself. When a change
   falls inside a long analog step, d_cosim shortens that step to a third
   of its 1 ns delay past the change, and a second change inside that
   third overwrote the first before it was posted. The code lines kept
   stale values (the deck read 0 in the slots of 127, 128, 127, 63 and
   64). The code now leaves Icarus 1 ns after the clock edge, clear of d.

Linearity fell back on gmin stepping at ss_cold
   Every point of the linearity sweep is solved from the starting points,
   never from the point before it. Raising itl2 changes nothing, and
   without signoff's start-up file a run took as long (38 s against 34 s
   at tt, sample 5), so the compatibility mode is not the cause. A point whose starting points are close converges in
   about 30 iterations, one that misses falls back on gmin stepping and
   takes about 450. The bench's starting points were fixed numbers that
   suit tt, so at ss_cold, where rn1 sits 140 mV lower, most codes above
   80 fell back and a run cost 182 s. The control block now solves code
   32 first, reads the amplifier and bias nodes back and gives them to
   the next sweep as starting points through alterparam. Each later block
   starts from the last eight codes of the block before, extrapolated to
   its own middle code, and the outputs start on the ideal line. With
   starting points that follow the corner and the sample, four blocks of
   64 codes solve every code directly at every corner and sample tried,
   so the deck resets four times instead of sixteen. The deck also sets
   bypass, which skips devices whose voltages have not moved and cuts a
   run by about a quarter. A reset drops the save list, so the saves are
   repeated after each one (before, every node of the extracted core was
   saved after the first reset, about 3 s a run).

   About 30 iterations a code is the floor. With exact starting points on
   every one of 177 named nodes a code took 8, with the amplifier and
   bias nodes alone 30, but the switch logic of each bit that changes
   inside a block cannot have one right for every code. Starting points
   on the switch logic set from the block's middle code made a tt run
   52 s against 34 s, and those of the two top bits alone 55 s. KLU lost
   convergence (406 gmin fallbacks and outputs 0.6 V off at tt), so the
   deck keeps the default solver. A run costs 27 s at ff_hot and 28 to
   37 s at tt, ss_cold and ss_lv_cold_rlow, against 46 s at tt and 182 s
   at ss_cold before, so the aim of 30 s a run is missed by up to 7 s at
   tt and ss_cold. In the CI run of 3825796, eight runs at once, a run
   took 28 to 36 s at ff_hot, 36 to 41 s at ss_cold and 34 to 49 s at tt.

   Each code is still a full operating point. From starting points this
   close, Newton meets the sign-off's reltol of 1e-4 one step early, and
   a code's output stopped up to 42 uV (0.009 LSB) from a solution at
   reltol = 1e-6, against about 10 uV for the old deck. At ff_hot,
   sample 13, that moved INL by 0.0075 LSB in the CI run of 3af0e9a. The
   deck now sets reltol = 1e-5, which puts every code within 4 uV of the
   1e-6 solution and costs no more time (35.5 s against 37.5 s at tt,
   sample 5, four runs at once). Over samples 1 to 6 at tt and ss_cold
   INL moved by at most 0.0015 LSB and DNL by at most 0.0048 LSB. At
   ff_hot, sample 3, INL moved by 0.0095 LSB, but the old deck was the one
   off there: the deck at reltol = 1e-6 agrees with the new figure.

   ================  ===============  ===============  ===============
   corner, sample    inl_lsb          dnl_lsb          at 1e-6
   ================  ===============  ===============  ===============
   tt, 3             0.0560 / 0.0561  0.0523 / 0.0475  0.0560 / 0.0475
   tt, 5             0.0585 / 0.0585  0.0537 / 0.0503
   ss_cold, 3        0.0574 / 0.0559  0.0547 / 0.0513
   ss_cold, 5        0.0548 / 0.0539  0.0572 / 0.0539
   ff_hot, 3         0.0356 / 0.0451  0.0488 / 0.0490  0.0452 / 0.0489
   ff_hot, 13        0.0957 / 0.0942  0.1279 / 0.1282  0.0943 / 0.1280
   ================  ===============  ===============  ===============

   Each cell is before / after, and the last column holds INL / DNL of
   the new deck at reltol = 1e-6. The other samples moved less.

Device points under the last block's starting points
   The dc bench read its device quantities on an eleven-point sweep that
   ran after the six fine blocks, under the last block's starting points
   (output at 1.3 V). Seven of its eleven points fell back on gmin
   stepping, about 3,000 of the run's 4,000 iterations. Saving device
   quantities was not the cause, as the entry on operating points above
   first read it. Each coarse point is now solved inside the fine block
   whose output is nearest, from that block's starting points, and
   appended to the device table. The fine sweep keeps its six blocks,
   because three blocks of 24 points moved gain_db at tt from 98.85 to
   98.19 dB. No point falls back, and a run costs 9 to 10 s against 13 s
   alone. In the CI run of 3825796 a dc run took 6 to 24 s (median
   9.1 s), and 74 of the 217 runs went over the aim of 10 s.
   Over the nominal run and samples 1 to 4 at tt and ss_cold gain_db
   moved by at most 0.002 dB (98.847 to 98.849 dB at tt, 73.763 dB at
   ss_cold either way) and the device currents by at most 0.07 %.

Starting points of the dc bench at the crossings
   In the CI run of fb04228 every dc run at ff_hv_cold_rlow fell back on
   gmin stepping at 7 to 12 points and cost up to 16 s. The command's
   estimates of V_SG and the diode voltages had been fitted to tt,
   ss_cold and ff_hot alone, which cannot tell process from temperature,
   and gave 1.125 V at ff and -40 C where the extracted core sits at
   1.220 V (and 1.139 V at ss and 85 C against 1.054 V). Operating points
   at mid-range at all seven corners show that temperature moves V_SG by
   -1.53 mV/K and process by only 13 mV a step at the bench's fixed bias
   current, and the estimates now use those moves. No dc run falls back
   at any of the seven corners tried. The figures at tt and ss_cold did
   not move (gain_db 98.849 and 73.763 dB). At ff_hot gain_db moved from
   73.23 to 73.73 dB, which is more than the 0.5 dB bound, so it is a
   change of the measurement: the same deck at reltol = 1e-6 gives
   73.86 dB from either set of starting points, and the new starting
   points leave the figure 0.13 dB under that instead of 0.63 dB.

Gain figure and the solver's tolerance
   The gain row's figure is the span of the output over the span of the
   amplifier's input difference. At tt about 14 uV of difference carries
   1.22 V of output, while reltol = 1e-4 lets a node near 0.4 V stop
   within about 40 uV of its solution. The figure therefore depends on how
   each point is started: three blocks instead of six moved it by 0.65 dB
   at tt and 0.26 dB at ss_cold. The locked row's bound of 60 dB sits far
   below that, but a tighter reltol for the dc bench would make the
   figures above 90 dB a measurement of the circuit alone. That change is
   not made here.
