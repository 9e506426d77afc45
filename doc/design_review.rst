Design review
=============

The plan of rdac8 was reviewed before any design work by reviewers who had
only the specification and the plan. They worked concrete cases through it
by hand, with no simulation, and reported the faults that they could show.
A second reading of the plan added row 10. Rows 11 to 16 come from a
review of the first circuit, which read its netlists and waveforms and ran
it once more at the crossings of the specification's ranges. Rows 20 to
24 come from a review of the plan for the gain trim, which worked its
cases by hand. The table keeps each failing case, how it was fixed and
which run now shows it.
Figures in rows 1 to 10 come from the schematic. Those in rows 11 to 16
come from ``signoff run signoff/rdac8.toml`` of 2026-12-25, with the
output core extracted (capacitance only) and the ladder, switches and bias
from their schematics. Crossing names are those of the project's
configuration (ff_lv_hot_rlow is ff, 1.62 V, 85 C with res and cap low).

.. list-table::
   :header-rows: 1
   :widths: 4 30 8 30 28

   * - No.
     - Failing case
     - Severity
     - Fix
     - Covered by
   * - 1
     - Code 0 at ff_hot and 1.98 V: the load pulls 0.79 mA into the output
       and the replica load 0.92 mA, so with a 1.25 mA sink split half and
       half the driven device (Mc, M6r) would need a negative current. It
       cuts off and the enhancement is lost over the lowest codes.
     - high
     - Sink raised to 2.0 mA with a 0.6 mA fixed share (see 8). The fixed
       device is pfet_01v8, whose output resistance keeps its share steady
       over the output range (an lvt device at L = 0.5 um took half as much
       again at code 0 and left M6r 20 uA).
     - Rows ``review_mc_current`` (at least 0.25 mA) and
       ``review_m6r_current`` (a third of that) of the project's
       configuration, from the dc bench's ``mc_min_ma`` and ``m6r_min_ma``
       at every corner and mismatch sample; stb at codes 0 and 255; settle
       at ff_hot.
   * - 2
     - Code 127 to 128 at ss_cold and 1.62 V: the switch resistance adds to
       every 2Ru leg and to no series Ru, and a 100 to 120 Ohm gate costs
       0.35 to 0.41 LSB of DNL by itself.
     - high
     - Every switch at most 17 Ohm on either reference at every corner, lvt
       devices in both halves of each gate.
     - Rows ``review_switch_ron_h`` and ``review_switch_ron_l`` (at most
       17 Ohm) from the ladder_dc bench over all 256 codes at the three
       corners, which also prints the DNL that the switches cause.
   * - 3
     - Full-scale step at ff_hot: a weak-inversion pair ties the internal
       slew to the GBW and leaves 9 to 10.5 V/us, so settling reaches 206 to
       247 ns before layout.
     - medium
     - The pair runs at gm/ID 13 at tt (about 11.5 hot) with 0.2 mA of
       tail into 7 pF.
     - amp bench (``sr_rise_vus``, ``sr_fall_vus``, ``gbw_mhz``); settle
       prints the slewing and linear parts apart at every corner.
   * - 4
     - The 256-code ramp at 2 MS/s with 50 MHz logic has 12,800 clock
       edges, 15 to 40 minutes of simulation.
     - medium
     - The logic, its 8 MHz clock and its reset run in Icarus through
       d_cosim in the whole-circuit transients, four clocks a code slot, so
       the analog solver steps finely only at the code edges.
     - codes and ramp benches print their wall time (``wall_s``).
   * - 5
     - Res low at -40 C: the replica load is 0.831 of nominal, and the plan
       took the mismatch as a resistance error. As a conductance ratio it is
       -0.19, and the effective gain falls to 60 dB with a_m at 46 dB.
     - high
     - Delta taken as 1 - 3 G_replica / G_main in the budget. a_m is
       printed by the amp bench and, at the real operating point, as the
       main loop gain of the stb bench.
     - dc bench, ``gain_db`` at every corner under mismatch, and row
       ``gain_crossings`` at the four crossing corners (ff_hv_cold_rlow is
       res low at -40 C); row ``review_amp_gain`` moved to the in-circuit
       a_m (see 13); model/budget.py prints Delta at every corner and
       crossing.
   * - 6
     - ff_hot: with a fixed bench current the pair's gm/ID falls from 11 to
       7.8 and the GBW to 12.4 MHz, so the linear part of settling grows to
       206 ns.
     - high
     - 0.2 mA of tail into 7 pF; the GBW is 24 MHz at tt and the main loop
       crosses over near 10 MHz at every corner.
     - amp bench ``gbw_mhz``; stb ``main_ugf_code*_mhz``; settle at ff_hot.
   * - 7
     - Mid-code, 100 kHz, 85 C: the weak-inversion NMOS loads set the
       amplifier's noise, 23.4 nV/rtHz at the input against an 18 nV share.
     - high
     - Tail doubled to 0.2 mA; NMOS loads at L = 2 um against flicker noise.
     - noise bench at 85 C, with the ladder, divider, amplifier, replica and
       bias shares printed apart.
   * - 8
     - Falling full-scale step at 1.98 V and 85 C: M6 sheds the 10 pF load's
       current while the replica lags and Mc over-supplies, so M6 can cut
       off and open the main loop.
     - medium
     - Sink 2.0 mA with a 0.6 mA fixed share; the replica's Miller capacitor
       less the gate-drain capacitance of Mc and M6r at rn1 is one unit of
       the main one.
     - Row ``review_m6_fall_current`` (at least 0.1 mA) from the settle
       bench's ``m6_fall_min_ma`` at every corner.
   * - 9
     - Code 255 at 1.62 V with res low at -40 C: the output PMOS must also
       source the divider's 0.085 mA and the sink's rise.
     - low
     - Mc is pfet_01v8, 3 x 480 um at L = 0.5 um, which sources the
       whole current at 0.2 V from the rail in saturation (see 11).
     - dc bench ``swing_high_v`` at ss_cold.
   * - 10
     - The drawn core has no configuration that runs DRC and LVS. A spacing
       or well error that leaves the extracted devices unchanged passes every
       row of the models configuration, and the planted layout fault has no
       check to fail.
     - high
     - When the core is drawn it gets its own configuration of kind analog
       (signoff/core.toml) with its layout script, schematic and one row on
       the core alone, so DRC and LVS run on it. The layout fault is
       attached to that configuration.
     - signoff/core.toml: drc, lvs and pex pass and ``core_gain`` is met
       at the three corners on the extracted core (73.8 dB worst,
       ss_cold). Its faults check plants a replica feedback unit drawn
       short, which LVS catches.

   * - 11
     - ff_lv_hot_rlow, code 255: Mc has 0.195 V across it against a
       V_DS(sat) of 0.43 V, so Mc and M6r share current by their V_SD
       and not 3 to 1. The effective gain is 59.3 dB under mismatch.
     - high
     - Mc and M6r are pfet_01v8, 480 um a unit at L = 0.5 um, in
       saturation at 1.42 V on 1.62 V. The failing crossings are corners
       of the project's configuration, with the gain row under 30
       samples.
     - Rows ``review_mc_saturation`` and ``review_m6r_saturation``
       (V_SD - V_DS(sat) at least 0 at the top of the range): 15 mV and
       16 mV worst, ff_lv_hot_rlow. Row ``gain_crossings``: 64.6 dB worst
       (ss_lv_cold_rlow, sample 21), 66.0 dB at ff_lv_hot_rlow.
   * - 12
     - tt, mid-code: the replica's driven node sits 0.5 V above its
       mirror diode, so its offset is -5 to -22 mV against -0.6 mV for
       the main amplifier and rout sits 10 to 23 mV above out.
     - medium
     - The driven devices are the mirror's device type (pfet_01v8), so
       rn1 sits near the diode's voltage as n1 does.
     - Row ``review_replica_offset`` (the replica's offset less the main
       amplifier's at mid-code, at most 1 mV): 0.78 mV worst (ff_hot).
   * - 13
     - The amp bench has no Mc, so it measures a_m at an operating point
       that never occurs: 57 dB there against 44 to 46 dB in the circuit.
     - medium
     - a_m is taken in the circuit from the stb bench's main loop gain at
       codes 0, 128 and 255, and model/budget.py works the enhancement
       from it. The review's 48 dB is not reached at the ends of the range
       (39.3 dB at ff_lv_hot_rlow, code 255), where the output devices
       have 0.2 V. The conductance that costs it is copied in the replica,
       so the effective gain stays met.
     - Row ``review_amp_gain`` (at least 48 dB): missed, 39.3 dB, listed
       in signoff/pending with its reason; 49.1 to 52.5 dB at mid-code.
   * - 14
     - ff_hot and ff_lv_hot_rlow, code 0: the input pair has 0.127 V
       against a V_DS(sat) of 0.144 V.
     - medium
     - The pair at L = 0.6 um and 72 um (same W/L) gains about 40 mV of
       V_SG at the same inversion level.
     - Rows ``review_pair_saturation_low`` and
       ``review_pair_saturation_high``: 11 mV worst at code 0
       (ff_lv_hot_rlow), 0.52 V at code 255.
   * - 15
     - ff_lv_hot_rlow: M6 falls to 0.032 mA on the falling full-scale
       step and settle_rise grows to 148.6 ns.
     - medium
     - Follows from 11 and 12; the replica's Miller capacitor and nulling
       resistor were set again for the wider output devices.
     - Row ``review_m6_fall_current`` (at least 0.1 mA) at every corner
       and crossing: 0.132 mA worst (ss_lv_cold_rlow). Settling 138.9 ns
       rise and 150.5 ns fall worst (ff_lv_hot_rlow).
   * - 16
     - ff_hv_cold_rlow, sample 16: the smallest Mc current is 0.205 mA and
       M6r 0.070 mA, under the bounds of row 1.
     - medium
     - Sink unit from 36 to 38 fingers, the dummy's bias branch from two
       to four fingers.
     - Rows ``review_mc_current`` and ``review_m6r_current`` at every
       corner and crossing under 30 samples: 0.322 mA and 0.107 mA worst
       (ff_hv_cold_rlow, sample 16).
   * - 20
     - A trim of the coupling ratio (switched groups of Mc) shares rn1, so
       Mc carries k/k0 times its current at every output and M6 loses or
       gains the difference. At code 31 on ff, 1.98 V, -40 C with res low
       and DAC code 255, M6 falls to about 0.04 mA.
     - high
     - The trim acts on the replica load's conductance instead: a base
       pair of legs at 0.82 of the target and five binary-weighted pairs
       of 1.2 % steps, each leg returned to its own rail through a switch
       at the rail end. Equal legs to each rail carry no current at
       mid-supply, so a step changes the slope of the replica's current
       and leaves the output stages' bias alone.
     - Rows ``review_m6_saturation`` and the dc device rows at the
       searched code, ``phase_margin_trim_ends`` and
       ``replica_phase_margin_trim_ends`` at trim codes 0 and 31,
       ``trim_monotonic`` and ``trim_step_max`` at tt.
   * - 21
     - Wafer test at 27 C and 1.8 V: n1 sits at VDD less a V_SG, and the
       supply current rises by about 1.3 mA from code 16 to 240, so 1 to
       2 Ohm of probe and pad move a reading of n1 against ground by about
       a trim step.
     - medium
     - atest reaches n1 or vdum through one of two transmission gates, and
       the tester reads n1 - vdum at both codes, so the drop cancels.
     - The dc bench's search, which runs through 2 Ohm of supply
       resistance with a 10 MOhm meter on atest, and the gain rows at the
       code it finds.
   * - 22
     - The search adds about twelve operating points at 27 C to runs whose
       corner lies 58 to 67 K away. Starting points for the corner's
       temperature fall back on gmin stepping there.
     - medium
     - The search gets its own starting points for 27 C and 1.8 V inside
       the run's deck, each reading starts from points at its own output,
       and the bench's cost is timed at ss_cold.
     - The README's profile table and ``.ci/run`` within its budget.
   * - 23
     - With pd, atest and trim in one register, a driver that enters and
       leaves power-down with 0x01 and 0x00 also sets the trim to 0.
     - low
     - A trim register of its own, written by wtrim (trim[4:0] from
       din[4:0], the atest field from din[6:5]).
     - The register's self-checking testbench (trim writes alone and on
       the edges of we and ldac, reset). Power-down is not built yet, so
       the case of a power-down write leaving the trim as it was is
       covered once a control write exists.
   * - 24
     - Code 16 gave 1.02 of the replica load's first conductance, which
       costs about 1 dB where the untrimmed gain is lowest (res low).
     - low
     - The reset code 15 gives the first design's conductance, so the
       untrimmed part is that design.
     - Row ``gain_untrimmed`` at every corner and crossing under 30
       samples.
