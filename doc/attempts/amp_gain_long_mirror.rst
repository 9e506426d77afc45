In-circuit a_m, attempt 1: a longer first-stage mirror
======================================================

Idea
   amp_main's gain in the circuit is 39.3 dB at code 255 on ff_lv_hot_rlow
   (extracted core), where the output devices have 0.2 V across them. Of
   the 39.4 dB on the schematic there, 38.4 dB come from the first stage,
   so most of the missing 8.6 dB has to come from it too. Its NMOS mirror
   was made longer, main and replica alike.

Sizes
   First-stage NMOS mirror at L = 3 um and 84 um wide.

Run
   ``signoff sim signoff/rdac8.toml stb`` on a scratch copy of the
   schematic.

Figures
   a_m rose by 2 to 2.5 dB. Phase margins 50.2 deg (main) and 46.3 deg
   (replica) at ff_hot.

Why it fell short
   The row stayed missed, and the mirror's pole moved down with its gate
   area, so both phase margins fell under the 55 deg of the binding rows.
