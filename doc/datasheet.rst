rdac8 datasheet
===============

rdac8 is an 8-bit voltage-output DAC for 1.8 V SoCs in SKY130. It turns a
code from its code register into a voltage between 0.2 V and 1.42 V and
drives 1 kOhm returned to half the supply, with 10 pF beside it.

Eight transmission-gate switches, one for each bit, connect the 2R legs
of an R-2R ladder to VREFH or VREFL, and a ninth holds the termination on
VREFL. The ladder output therefore spans the two references (0.1 V and
0.71 V) in 256 steps. Every resistor is its own res_high_po instance, and
each switch is a pair of lvt transmission gates, driven break-before-make.
A non-inverting stage with a gain of two, set by a
res_high_po divider, maps the ladder voltage onto the output range.

The output amplifier is a two-stage Miller amplifier without cascodes. Its
loop gain comes from replica-amp gain enhancement (Yu and Lee, "A
High-Swing 2-V CMOS Operational Amplifier with Replica-Amp Gain
Enhancement", IEEE Journal of Solid-State Circuits). A replica of the main
amplifier at one third of the width is closed around its own divider and a
3 kOhm load, and its first-stage output drives a coupling PMOS (Mc) that
injects its current into the main output. The main amplifier then supplies
only the error current, and its input difference stays small over the whole
output range. We take the effective gain as the output span of 1.22 V over
the peak-to-peak change of that input difference. Both amplifiers are biased
from one mirror of a 20 uA bench current.

The main amplifier, the replica, Mc and both feedback networks are drawn as
one common-centroid core with interleaved 3:1 fingers and dummies at the
ends. The ladder, the switches and the bias have no layout, so they are
simulated from their schematics.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - pin
     - direction
     - description
   * - vdd, vss
     - supply
     - analog supply and ground
   * - vrefh, vrefl
     - input
     - ladder references, 0.71 V and 0.1 V
   * - ibias
     - input
     - bias current into the bias diode
   * - d0 to d7
     - input
     - code, CMOS levels, d7 the MSB, from rdac8_ctrl
   * - trim0 to trim4
     - input
     - replica-load trim code, CMOS levels, trim4 the MSB, from rdac8_ctrl
   * - at_n1, at_dum
     - input
     - test gates, CMOS levels, from rdac8_ctrl: high puts n1 (at_n1) or
       vdum (at_dum) on atest
   * - out
     - output
     - DAC output
   * - atest
     - analog output
     - n1 or vdum for the trim at test; high impedance with both gates off

The code register rdac8_ctrl is a separate RTL block with its own pins.

.. list-table::
   :header-rows: 1
   :widths: 16 12 60

   * - pin
     - direction
     - description
   * - clk
     - input
     - register clock
   * - rst_n
     - input
     - reset, active low, asserted asynchronously
   * - din[7:0]
     - input
     - code to be written
   * - we
     - input
     - write enable for the input register
   * - ldac
     - input
     - load of the DAC register from the input register
   * - wtrim
     - input
     - write enable for the trim register
   * - d[7:0]
     - output
     - code to the DAC (pins d0 to d7)
   * - trim[4:0]
     - output
     - trim code to the DAC (pins trim0 to trim4)
   * - at_n1, at_dum
     - output
     - test gates to the DAC, from the trim register's atest field

Operating conditions
--------------------

The sign-off judges every row under these conditions, at the corners
below.

.. list-table::
   :header-rows: 1
   :widths: 30 20 40

   * - quantity
     - value
     - note
   * - supply vdd
     - 1.62 V to 1.98 V
     -
   * - temperature
     - -40 C to 85 C
     -
   * - vrefh
     - 0.71 V
     - bench reference
   * - vrefl
     - 0.1 V
     - bench reference
   * - ibias
     - 20 uA
     - into the bias diode
   * - load
     - 1 kOhm to vdd/2 and 10 pF to vss
     -
   * - code update rate
     - 2 MS/s
     - one new code every 500 ns
   * - clk of rdac8_ctrl
     - 50 MHz
     - timing target of the logic flow

The corners are tt, ss_cold (ss, 1.62 V, -40 C, res and cap high) and
ff_hot (ff, 1.98 V, 85 C, res and cap low). Four more corners cross the
ranges the other way, because the first circuit missed a row there. They
are ss_lv_cold_rlow and ff_lv_hot_rlow (1.62 V with res low, cold and hot),
ff_hv_cold_rlow (1.98 V, cold, res low) and ss_lv_hot_rhigh (1.62 V, hot,
res high). Rows under mismatch take 30 samples at each of their corners.

Transfer function
-----------------

The ladder divides the reference span into 256 steps and the output stage
doubles it::

    VOUT = 2 (VREFL + code (VREFH - VREFL) / 256) = 0.2 V + code x 4.766 mV

One LSB is therefore 4.766 mV. For example, code 0 gives 0.2 V, the reset
code 0x80 gives 0.81 V, close to the load's return, and code 255 gives
1.415 V. INL and DNL are taken against the endpoint line through the
outputs at codes 0 and 255, so the untrimmed offset and gain error do not
appear in them. The linearity bench prints both beside INL (``offset_mv``
and ``gain_error_pct``).

Transient response
------------------

The settle bench steps the whole DAC from code 0 to 255 and back into
1 kOhm and 10 pF, at the reset trim code. The rise overshoots the final
value, most at the fast corners, where the loop is fastest; the settling
rows (0.5 LSB within 250 ns) hold it. Full-scale overshoot printed by
settle in the CI run of 1c70e59 (extracted core):

.. list-table::
   :header-rows: 1
   :widths: 26 18 18 18 20

   * - corner
     - rise overshoot
     - of the step
     - fall overshoot
     - settling, rise / fall
   * - tt
     - 46.0 mV
     - 3.8 %
     - 28.2 mV
     - 86.1 / 129.9 ns
   * - ss_cold
     - 9.8 mV
     - 0.8 %
     - 5.7 mV
     - 98.6 / 108.2 ns
   * - ff_hot
     - 106.6 mV
     - 8.8 %
     - 56.6 mV
     - 101.7 / 144.3 ns
   * - ss_lv_cold_rlow
     - 55.3 mV
     - 4.5 %
     - 45.7 mV
     - 111.2 / 115.8 ns
   * - ff_lv_hot_rlow
     - 58.0 mV
     - 4.8 %
     - 49.0 mV
     - 139.3 / 150.9 ns
   * - ff_hv_cold_rlow
     - 89.2 mV
     - 7.3 %
     - 51.7 mV
     - 83.3 / 112.3 ns
   * - ss_lv_hot_rhigh
     - 20.6 mV
     - 1.7 %
     - 11.9 mV
     - 108.9 / 123.3 ns

Code register timing
--------------------

rdac8_ctrl holds two 8-bit code registers and a trim register. A write
stores din in the input register, and a load copies the input register to
the DAC register that drives d[7:0]. All eight bits of the ladder therefore
change on one clock edge. A trim write stores the trim code and the atest
field, and no other write touches them.

.. list-table::
   :header-rows: 1
   :widths: 14 36 40

   * - input
     - sampled
     - effect
   * - din[7:0]
     - rising edge of clk with we high
     - stored in the input register
   * - we
     - every rising edge of clk
     - high: the input register takes din
   * - ldac
     - every rising edge of clk
     - high: the DAC register (d[7:0]) takes the input register
   * - wtrim
     - every rising edge of clk
     - high: trim[4:0] takes din[4:0] and the atest field takes din[6:5]
       (00 off, 01 n1, 10 vdum, 11 off)
   * - rst_n
     - asserted at once, released on clk
     - low: both code registers hold 0x80, the trim register holds 15 with
       atest off. After rst_n rises, the registers first respond to we,
       ldac and wtrim on the third rising edge of clk.

With we and ldac high on the same edge, the DAC register takes the value
written before that edge, so a new code needs its write on one edge and
its load on a later one. At 50 MHz a 2 MS/s stream leaves 25 clock cycles
in each 500 ns slot. The release of reset goes through a two-flop
synchroniser, so the registers never leave reset close to a clock edge.

In the whole-circuit transients (the function rows) the register is the
routed netlist from the flow, run with the PDK's functional cell models in
Icarus through ngspice's co-simulation at 8 MHz, four cycles per 500 ns
slot. Each bit reaches its switch through a transistor-level buffer of the
PDK's standard cells (sky130_fd_sc_hd__buf_2).

Trim
----

The enhancement rests on three times the replica's output current matching
the load's, and the replica load is poly while the load is an external
1 kOhm, so their ratio follows the resistor corner. The replica load is
therefore trimmed once, at test: a base pair of legs at 0.82 of its target
conductance and five binary-weighted pairs in steps of 1.2 %, so the codes 0
to 31 span 0.82 to 1.19 of the target. Reset loads code 15, which gives the
untrimmed design's conductance.

The trim register of rdac8_ctrl holds the code (trim[4:0], pins trim0 to
trim4) and the atest field, which connects the analog test pin atest to n1,
the gate of the fixed output device M6 (01), to vdum, the matching gate of
the replica's dummy device (10), or to neither (00 and 11, the pin high
impedance). A clock edge with wtrim high writes both from din[6:0] (see
"Code register timing"); no other write touches them.

Procedure at test, at 27 C and 1.8 V, with the references, the 20 uA bias
current and the 1 kOhm load to VDD/2 in place, and a voltmeter of at least
10 MOhm on atest:

1. For a trial trim code T, write T with the atest field at 01 (n1), write
   and load DAC code 16, read atest (n1 at 16), then code 240 (n1 at 240).
2. Write T with the atest field at 10 (vdum) and read atest at DAC codes 16
   and 240 again (vdum at 16 and at 240).
3. The criterion is c(T) = (n1 - vdum) at 240 less (n1 - vdum) at 16. The
   supply's drop through the probe and pads is common to n1 and vdum and
   cancels; c rises by about 2 mV a trim step.
4. Search the five bits, MSB first: start from T = 0, and for each weight
   16, 8, 4, 2 and 1 keep the bit in T where c(T + weight) is at most 2 mV,
   one step above the criterion's null.
5. Of T and T + 1 (at most 31), keep the one whose criterion is nearer
   2 mV.
6. Store that code. At start-up, after reset, the SoC writes it with wtrim
   high and the atest field at 00.

The target lies one step above the null because the best code moves with
temperature, up at 85 C and down at -40 C, by more on the fast and slow
dies than on the typical one (design notes, "Gain trim"). The dc bench
does the same on each simulated die, on its own process, resistor corner
and mismatch sample, through 2 Ohm of supply resistance and a 10 MOhm
meter, and then measures at the corner at the searched code and at code
15.

Effective gain at each corner, trimmed (the code that the dc bench's
search found on each die) and at the reset code 15, the worst of 30
mismatch samples, from the CI run of 1c70e59 (extracted core):

.. list-table::
   :header-rows: 1
   :widths: 24 24 24 14

   * - corner
     - trimmed, worst
     - code 15, worst
     - codes found
   * - tt
     - 79.48 dB (sample 7)
     - 79.48 dB (sample 7)
     - 15 to 18
   * - ss_cold
     - 73.34 dB (sample 7)
     - 68.60 dB (sample 16)
     - 25 to 28
   * - ff_hot
     - 73.51 dB (sample 28)
     - 71.58 dB (sample 6)
     - 3 to 6
   * - ss_lv_cold_rlow
     - 73.25 dB (sample 7)
     - 63.99 dB (sample 7)
     - 2 to 5
   * - ff_lv_hot_rlow
     - 65.50 dB (sample 28)
     - 69.03 dB (sample 7)
     - 3 to 6
   * - ff_hv_cold_rlow
     - 74.99 dB (sample 5)
     - 67.35 dB (sample 7)
     - 3 to 6
   * - ss_lv_hot_rhigh
     - 75.03 dB (sample 16)
     - 66.76 dB (sample 16)
     - 25 to 28

The trim lifts the worst die at every corner but ff_lv_hot_rlow (1.62 V,
85 C, res low), where the code found at 27 C and 1.8 V sits furthest from
the corner's best and the trimmed worst falls 3.5 dB below the untrimmed
one; the locked 60 dB row holds there. The stretch row's 74 dB is missed
at ss_cold and ff_hot by 0.7 and 0.5 dB, and at ff_lv_hot_rlow by 8.5 dB.
The stretch row itself runs at tt, ss_cold and ff_hot only; the
ff_lv_hot_rlow figure, and the 0.75 dB by which ss_lv_cold_rlow falls
short, come from the same dc runs at the crossing corners (the
gain_crossings row).

How the trimmed gain moves with temperature, on the nominal die of three
corners (no mismatch; code searched at 27 C and 1.8 V, the sweep at each
temperature and the corner's supply), from ``signoff sim
signoff/rdac8.toml dc --samples 0 --at temp=...`` at tt and at ss_cold and
ff_hot, on commit c1de239, extracted core:

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 16

   * - die (code)
     - -40 C
     - 0 C
     - 27 C
     - 55 C
     - 85 C
   * - tt, 1.8 V (code 16)
     - 83.6 dB
     - 87.7 dB
     - 94.5 dB
     - 91.9 dB
     - 81.7 dB
   * - ss, 1.62 V, res high (code 27)
     - 83.8 dB
     - not run
     - 94.6 dB
     - not run
     - 82.8 dB
   * - ff, 1.98 V, res low (code 4)
     - 83.5 dB
     - not run
     - 93.1 dB
     - not run
     - 79.4 dB
   * - the same dies at code 15, untrimmed: tt
     - 86.8 dB
     - 93.4 dB
     - 99.6 dB
     - 86.2 dB
     - 79.4 dB

The gain peaks near 27 C, where the code was found, and falls by 10 to
14 dB towards either end of the range. Under mismatch the best code of a
die lies up to 3.5 steps from the criterion's null even at 27 C, so the
worst samples sit between 73.25 and 79.48 dB at every corner but
ff_lv_hot_rlow (65.50 dB) (the table above).

The Verilog-A model has no trim: it stands for the DAC at the reset code,
and its gain is fitted at that code.

Results
-------

The table below lists every row of the specification and every row that
the project adds for its design review. Each figure is the worst over the
row's corners and mismatch samples. The gain, gain_stretch, inl and dnl
rows run at tt, ss_cold and ff_hot only: the gain at the four crossing
corners is the gain_crossings row (65.50 dB at ff_lv_hot_rlow, sample 28,
extracted core, in the run that the table names), and INL and DNL are not
run at the crossing corners. The source column
says what was simulated.

.. list-table::
   :header-rows: 1
   :widths: 20 70

   * - source
     - meaning
   * - extracted core
     - the output core extracted from its layout (capacitance only), with
       the ladder, switches and bias from their schematics
   * - schematic
     - a bench with no drawn block in it
   * - model
     - the Verilog-A model of rdac8
   * - RTL
     - the self-checking Icarus bench of rdac8_ctrl
   * - flow
     - the PDK's stock OpenROAD flow on rdac8_ctrl

A stretch row is printed and gates nothing. A pending row is open, with the
reason given in its status.

.. include:: datasheet_results.rst

Curves
------

The curves come from the run folders of the clean-clone CI run of
1c70e59 at the typical corner, drawn by ``make plots``; the run that the
table above names printed the same figures. Each title names the corner and
what was simulated. The INL and DNL are those of the first mismatch sample,
since the linearity rows run under mismatch alone.

.. image:: plots/linearity.png

The full-scale steps, code 0 to 255 and back, into 1 kOhm and 10 pF.

.. image:: plots/settling.png

The output noise density at mid-code and 85 C. The noise row is judged at
the marked point, 100 kHz.

.. image:: plots/noise.png

The main amplifier's input difference v(vin) - v(fbm) against the output
over 0.2 V to 1.42 V, at the trim code that the run's search found (16).
Its peak-to-peak change sets the effective gain. Note that this nominal run
has no mismatch, so the difference moves by only about 23 uV, and the steps
of a few uV at the sweep's block edges (0.34, 0.58 and 1.30 V) are the
solver's tolerance. The gain row is decided under mismatch, where the
difference moves by up to 0.26 mV at the worst trimmed sample.

.. image:: plots/effective_gain.png

The main loop gain at mid-code, broken at the main amplifier's inverting
input with the replica path active.

.. image:: plots/loop_gain.png

The spectrum of the model's output for a full-scale sine of 101.6 kHz (13
cycles in 256 updates at 2 MS/s), the condition of the sfdr row. The output
is sampled eight times an update, so the images of the updates around
2 MHz and its multiples show too. The sfdr row searches for spurs up to
1 MHz.

.. image:: plots/model_spectrum.png

The drawn core, from ``make layout-plot``. Main devices are blue, replica
devices orange and dummies grey; the replica load's trim legs (above and
below the dividers) and their switches (at the left of the array's outer
rows) are part of the replica and orange.

.. image:: plots/core_layout.png

Planted faults
--------------

The sign-off runs each planted fault on a copy of the project and expects a
named check to fail. Each is a slip that a designer could make.

.. list-table::
   :header-rows: 1
   :widths: 30 45 25

   * - patch
     - slip
     - caught by
   * - replica_load_unscaled
     - replica load drawn at the main load's resistance instead of three
       times it, in schematic and layout
     - core_gain row of the core's configuration
   * - replica_miller_drawn_82um
     - replica Miller capacitor drawn 82 um square instead of 28 um, in
       schematic and layout, which the model's fit follows only in part
     - model_settling row (model against transistors)
   * - ldac_same_edge_takes_din
     - a load on a write edge takes din instead of the input register
     - logic_bench row (testbench)
   * - replica_feedback_short
     - replica feedback units drawn 68.55 um long instead of 86.55 um, in
       the layout alone
     - LVS of the core's configuration
   * - trim_pairs_reversed
     - the five trim pairs wired to the trim register in reverse order, in
       schematic and layout, so trim0 switches the 16-step pair
     - trim_monotonic row (trim bench at tt)
