Stretch gain, trim attempt 3: the search aimed one step above the null
======================================================================

Idea
   Aim the search at +2 mV of the criterion, one trim step above its null,
   to centre the code between the hot corner's best code, which lies up to
   seven steps above the 27 C null, and the cold corner's, which lies below.

Sizes
   As in trim attempt 1; the dc bench's target is 2 mV.

Run
   ``signoff sim signoff/rdac8.toml dc --schematic`` at ff_hot and ss_cold,
   then ``signoff sim signoff/rdac8.toml dc --corner ss_cold`` and
   ``--corner ff_hot`` on the extracted core, each under the row's 30
   mismatch samples, 2026-12-25. Sweeps of single dies at fixed codes ran
   the same decks with the search left out.

Figures
   Schematic: worst 75.04 dB at ff_hot (sample 20) and 75.40 dB at ss_cold
   (sample 11), both over 74 dB. Extracted core: worst 73.51 dB at ff_hot
   (sample 28, code 3) and 73.34 dB at ss_cold (sample 7, code 25).

Why it fell short
   On the extracted core three limits add. The best code moves with
   temperature by about 0.06 to 0.14 steps a kelvin: on the nominal slow die
   from about 27 at 27 C to 23 at -40 C, on ff_hot sample 28 from 2 at 27 C
   to about 10 at 85 C. The poly's temperature coefficient gives only about
   three of those steps, and the kit has no resistor of the opposite sign.
   On some dies the criterion's null is not the best code even at 27 C:
   on ss_cold sample 7 it lies 3.5 steps above the best code (24.2 against
   about 20.5), since the input pair's common-mode error moves the input
   difference and not n1; at -40 C that die's best code is 15 (92.5 dB)
   and code 25 gives 73.3 dB. At the hot corner even the best code gives
   little: ff_hot sample 28 peaks at 76.5 dB near code 10, where the
   curvature of the input difference over the range sets the floor. A code
   set once at 27 C from what the pins show cannot follow temperature;
   reaching the row at every corner and sample would take a replica load
   whose temperature coefficient matches the external load's, or a
   criterion read on the input difference itself.
