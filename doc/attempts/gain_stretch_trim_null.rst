Stretch gain, trim attempt 1: the search aimed at the criterion's null
======================================================================

Idea
   Trim the replica load's conductance once at test, at 27 C and 1.8 V, to
   the code where the criterion (n1 - vdum at code 240 less that at code 16,
   read on atest) crosses zero, so that three times the replica's current
   tracks the load's on each die.

Sizes
   The trimmed replica load of the output core: base legs at 0.82 of the
   target conductance and five binary-weighted pairs of 1.2 % steps, reset
   code 15.

Run
   ``signoff sim signoff/rdac8.toml dc --schematic`` at ff_hot and ss_cold
   under the row's 30 mismatch samples, with the search's target at 0 V,
   2026-12-25.

Figures
   Worst trimmed gain 73.85 dB at ff_hot (sample 20, code 3) and 76.58 dB at
   ss_cold (sample 11); schematic.

Why it fell short
   At 27 C the null is the best code (91.7 dB at code 3 on the nominal fast
   die), but the best code moves with temperature: at 85 C it is about
   seven steps higher on ff_hot sample 20, and at -40 C about two steps
   lower on the slow die. A code found at 27 C sits off the corner's best
   by those steps.
