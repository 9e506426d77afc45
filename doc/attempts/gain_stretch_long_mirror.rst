Stretch gain, attempt 2: a longer first-stage mirror
====================================================

Idea
   Raise amp_main's own gain a_m, which the enhancement multiplies, with a
   longer NMOS mirror in the first stage of both amplifiers.

Sizes
   The repaired stage of attempt 1 with the first-stage NMOS mirror at
   L = 3 um and 84 um wide, main and replica alike.

Run
   ``signoff sim signoff/rdac8.toml dc --corner tt,ss_cold,ff_hot`` under the
   row's 30 mismatch samples, and the stb bench at the same corners, on a
   scratch copy of the schematic, 2026-12-25.

Figures
   Worst sample 71.6 dB (ss_cold) and 74.2 dB (ff_hot), medians 76.3 dB and
   75.5 dB. Phase margins 50.2 deg (main) and 46.3 deg (replica) at ff_hot.

Why it fell short
   The gain still missed 74 dB at ss_cold, and the mirror's pole moved down
   with its gate area, so both phase margins fell under the 55 deg of the
   binding rows.
