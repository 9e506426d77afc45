Stretch gain, attempt 1: the repaired output stage
==================================================

Idea
   The output stage as repaired at the crossings, unchanged, to see how far
   the enhancement alone carries the effective gain toward 74 dB.

Sizes
   Mc and M6r at L = 0.5 um with 48 fingers, the input pair LVT at
   72/0.6, the sink M8 190 um wide in 38 fingers, the replica's nulling
   resistor 2.7 kOhm and its Miller capacitor a 28 um x 28 um MIM, the
   ladder's high-side switch 280 um wide.

Run
   ``signoff sim signoff/rdac8.toml dc --corner tt,ss_cold,ff_hot`` under the
   row's 30 mismatch samples, on the schematic, 2026-12-25, and the whole
   ``signoff run signoff/rdac8.toml`` of the same day on the extracted core.

Figures
   Schematic: worst sample 69.4 dB (ss_cold), medians 73.7 dB (ss_cold) and
   73.5 dB (ff_hot). Extracted core: worst 68.48 dB (ss_cold, sample 2),
   medians 74.2 dB and 73.2 dB.

Why it fell short
   The poly replica load against the exact 1 kOhm load leaves Delta at
   +0.09 at ss_cold and -0.13 at ff_hot, and the mid-code a_m of about
   51 dB cannot cover 74 dB there.
