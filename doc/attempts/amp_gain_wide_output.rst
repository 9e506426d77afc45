In-circuit a_m, attempt 3: twice the output width
=================================================

Idea
   Attempt 2 with the output devices twice as wide, so that they sit deeper
   in saturation at the ends of the range.

Sizes
   Mc and M6r 960 um (96 fingers) a unit, M6 and Mdr 200 um, the dummy's
   diode 80 um, which keeps every current where it was. Main Miller
   capacitor 4.5 pF (47 um), replica's 2.9 pF (38 um), 4.7 kOhm in each.
   A second try with 4.1 pF (45 um) and 2.6 pF (36 um).

Run
   ``signoff sim`` of stb and dc (no mismatch) at all seven corners of
   signoff/rdac8.toml, settle at tt, ss_cold, ff_hot, ff_lv_hot_rlow and
   ss_lv_cold_rlow, and iq at tt, on a scratch copy of the schematic.

Figures
   a_m at least 50.1 dB (ff_lv_hot_rlow, code 255). Phase margins at least
   81.4 deg and 59.0 deg (ff_hv_cold_rlow). Effective gain at least
   74.6 dB, Mc 62 mV into saturation at the top of the range at
   ff_lv_hot_rlow, supply current 3.79 mA at tt. Settling took 258 ns at
   ss_cold, and the M6 current on a falling step fell to 0.069 mA at
   ss_lv_cold_rlow. With the smaller capacitors the replica had only
   54.4 deg at ff_hv_cold_rlow.

Why it fell short
   The doubled gate load on rn1 took the replica's margin down, and the
   capacitors that restore it cost settling time: 258 ns is over the
   250 ns row. No pair of capacitors met both the margin and the settling.
   Without cascodes the missing gain has to come from a first-stage mirror
   whose pole sits near the crossover.
