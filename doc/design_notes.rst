Design notes
============

Each entry is a design failure met while the first circuit was built, with
its cause and the fix. Figures are from the schematic, in the bench and
corner that each entry names.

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
   M6r are pfet_01v8_lvt. The dummy of the fixed device is held by a
   matched diode on a mirror of the bench current rather than by a copy of
   the first stage, because M6 is not the same device type as the first
   stage's PMOS mirror. In steady state M6 then carries three times the
   dummy's current with its gate at the dummy's gate voltage.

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
