Stretch gain, attempt 3: a re-centred replica load
==================================================

Idea
   Centre the replica load 2.3 % high, so that Delta is split evenly between
   the two resistor corners instead of lying at +0.09 and -0.13.

Sizes
   The repaired stage of attempt 1 with the replica load's units 52.6 um
   long.

Run
   ``signoff sim signoff/rdac8.toml dc --corner tt,ss_cold,ff_hot`` under the
   row's 30 mismatch samples, on a scratch copy of the schematic,
   2026-12-25.

Figures
   Worst sample 73.9 dB at ff_hot and 68.4 dB at ss_cold.

Why it fell short
   The resistor spread of +-14 % is larger than anything a fixed value can
   centre: ff_hot improved and ss_cold fell. Reaching the row would take a
   replica load that tracks an exact external resistor, or a third gain
   stage.
