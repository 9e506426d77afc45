In-circuit a_m, attempt 2: long mirrors with the compensation set again
=======================================================================

Idea
   Longer mirrors at the same gm/ID, and the compensation set again for the
   mirror pole with a left-half-plane zero near it.

Sizes
   NMOS diodes and mirrors at L = 4 um and 112 um a unit, the PMOS mirror
   at L = 2 um and 60 um. Main Miller capacitor 3.6 pF (42 um), replica's
   2.8 pF (37 um), each with a 4.7 kOhm nulling resistor (l = 40 um). The
   mirror pole moves from about 70 MHz to 17 MHz at ff_lv_hot_rlow.

Run
   ``signoff sim`` of stb and dc (no mismatch) at all seven corners of
   signoff/rdac8.toml, settle at tt, ss_cold, ff_hot, ff_lv_hot_rlow and
   ss_lv_cold_rlow, and iq at tt, on a scratch copy of the schematic.

Figures
   a_m rose by 5.7 dB at every corner and code, but stayed at 45.1 dB at
   ff_lv_hot_rlow and 46.7 dB at ss_lv_hot_rhigh, both at code 255. Phase
   margins at least 72.8 deg (main) and 58.9 deg (replica), both at
   ff_hv_cold_rlow. Effective gain at least 73.2 dB (ss_lv_cold_rlow),
   range 0.101 V to 1.520 V, supply current 3.79 mA at tt. Settling at
   ss_cold grew from 90 ns to 201 ns (linear part 36 ns to 128 ns). The
   smallest M6 current on a falling step fell from 0.152 mA to 0.086 mA at
   ss_lv_cold_rlow.

Why it fell short
   a_m missed 48 dB at two corners, and the M6 current fell under the
   review's 0.1 mA. The slow doublet that the zero and the mirror pole leave
   where they do not cancel costs settling time.
