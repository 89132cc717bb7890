Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the requirements and the plan. Each finding below came with a failing case;
the plan was changed for every one, and the table keeps the case, its severity, the fix
and the test or run that covers it, with the result where it has run. A second review of
the plan added S1 and S2.

Results in the first table are schematic simulations in ngspice unless a row says
otherwise. The design benches run with ``make design`` (``build/design/BENCH.txt``); the
rows run in ``signoff run signoff/tarmon.toml``. Corners are tt (1.8 V, 27 C), ss_cold
(ss, 1.62 V, -40 C, resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low).
Input-referred figures are at the comparator input, threshold figures at the rail. Since
all four leaves were drawn, every row of the macro except noise simulates Magic's
extraction of each leaf. Before that, the rows simulated the extracted comparator and tail
mirror with the divider and the out_latch as schematics.

The design has no feedback amplifier, and no block is self-biased: the tail mirror takes
its current from the ``ibias`` pin, and the core check is an open-loop comparator with
positive feedback for its hysteresis. Stability and start-up runs therefore do not
apply; the core check's behaviour with no bias current is in R1.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 20 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - R1
     - serious
     - The hold released at vref plus a PMOS threshold, 1.1 V to 1.78 V over corners, so
       at ss_cold on a 1.62 V core it never released.
     - Ratio core check: 20/29 of the core (20/28 once released) against vref in a
       static comparator biased from the tail mirror's aux output, about 50 mV of
       hysteresis, output holding with no bias.
     - ``release`` bench at the three corners; ``powerup_hold`` and ``function`` rows at
       every corner.
     - Release 1.455, 1.455, 1.457 V and engage 1.403, 1.403, 1.406 V at tt, ss_cold,
       ff_hot (hysteresis 52, 52, 51 mV), with the tail mirror extracted and after the
       change to the check's pair that the sf_cold crossing asked for (see the crossings
       below). With no bias the check holds. Rows met, see the README.
   * - R2
     - serious
     - A 1.0 V tap through five gate levels at ss_cold: nfet_01v8 and pfet_01v8 are off,
       and the tap's time constant reaches microseconds.
     - One-level mux of pfet_01v8_lvt (well on the mux output) and nfet_01v8_lvt gates,
       at most 5 kohm each at ss_cold.
     - ``mux`` bench (every code at 0.95, 1.00, 1.05 V); ``flag_delay`` at ss_cold.
     - Worst path 2.42, 3.53, 1.79 kohm at tt, ss_cold, ff_hot; with 8 mismatch samples
       at ss_cold 3.77 kohm. ``flag_delay`` met at every corner. The worst crossing is
       sf_cold with 3.70 kohm.
   * - R3
     - serious
     - The clock kick on the 0.3 pF input gates, filtered by networks that differ, gave
       tens of mV at the rail that drift over corners.
     - Twin network (always-on mux gate copy, the string's own units, equal 1 pF) and
       dummy off gates on the reference node; 8 settling cycles in the search.
     - ``residue`` bench, codes 0, 16 and 31, within 0.7 mV of the trim-point value;
       ``trimmed_error`` row.
     - Residue at the decision instant, codes 0/16/31: -1.80/-1.72/-1.61 mV at tt,
       -1.61/-1.57/-1.49 mV at ss_cold, -2.10/-1.98/-1.82 mV at ff_hot. Against tt the
       code-16 value moves +0.16 and -0.26 mV; the spread over codes is at most 0.28 mV.
       The absolute residue (about -5 mV at the rail) is trimmed out. At the crossings
       the code-16 residue lies between -1.42 and -2.28 mV and the spread over codes is
       at most 0.23 mV (extracted core).
   * - R4
     - serious
     - At small overdrive both outputs fall to about 0.7 V before one recovers, under a
       NAND's switching point, so the flag pulsed in a healthy cycle.
     - Detectors switching near a third of the core; set and clear each need one output
       low with the other high.
     - ``latch_step`` (cycles with both outputs dipping to 0.7 V); ``chatter`` bench,
       rail 1, 3 and 10 mV either side of the trip for 50 cycles.
     - ``latch_step``: flag moves at most 0.12 mV in the cycles that must change nothing
       (detectors at 0.559, 0.561, 0.486 V). ``chatter``: no edge at 3 and 10 mV at any
       corner, none at ss_cold; at 1 mV above the trip 18 edges at tt and 2 at ff_hot,
       and 1 at 1 mV below at ff_hot. These are full decisions that alternate, not
       partial outputs: the decision kick through the input pair's gate-drain
       capacitance lingers in the input networks. Open, see ``signoff/pending``. With
       the settled trip of C1 and the extracted core, the rail 1 mV below the trip gives
       1, 1 and 4 edges in 50 cycles at tt, ss_cold and ff_hot, 1 mV above it none, and
       the ``chatter_far`` row holds 3 and 10 mV at every corner (CI run).
   * - R5
     - serious
     - With a healthy rail the powerup figure could not go negative on an early release,
       and a missing event left a stale value.
     - Two ramps, healthy rail and 2.85 V; flag above half the core from 0.9 V; any fall
       with the low rail is negative; no event gives no figure.
     - ``powerup_hold`` row at every corner; unit cases in ``tests/test_measure.py``
       (flag low at 0.9 V, no decision, early fall, fall with a low rail).
     - Row met at every corner (see the README). The unit cases pass.
   * - R6
     - moderate
     - The falling bench credited raw error, started at one clock phase and could time
       a flag left high by the operating point.
     - Delay from the part's own static trip plus 15 ns, worst of four clock phases,
       flag required low before each fall.
     - ``flag_delay`` row; unit cases for the worst of four in both orders, a flag high
       before the fall, a missing phase.
     - Row met at every corner. The unit cases pass.
   * - R7
     - moderate
     - Separate analyses at -40 and 125 C lost the searched code or searched again.
     - One search with the RTL in ``d_cosim``, then ``code_in`` takes the found code with
       ``trim_run`` low and the threshold is read at five supply and temperature
       points; the code at the mux is printed at each point; an unfinished search gives
       no figure.
     - ``trimmed_error`` row.
     - Met at every corner. Icarus runs once a process, so the threshold reads run in a
       second circuit in the same ngspice with the same seed; a witness transistor shows the
       same mismatch draw. The planted copy that leaves ``code_in`` at 16 is not built
       yet.
   * - R8
     - moderate
     - The delay budget left out the mux and the input gate; at ss_cold lag and raw shift
       gave 365 to 700 ns.
     - Lag budgeted as (R_th + R_mux)(C_tap + C_gs); trimmed error in place of raw error.
     - ``flag_delay`` at ss_cold.
     - Met (see the README). The tap lag is 137 ns at tt and 170 ns at ss_cold, over the
       plan's 100 ns line; the sum stays under 400 ns.
   * - R9
     - moderate
     - A 267 ohm step in res_high_po is 22 to 43 % head resistance without a
       temperature coefficient, so codes 0 and 31 drift 1.4 to 2.8 mV.
     - Steps 5.73 um wide; bottom and top units with the same head share as the steps.
     - ``divider_op``: codes 0, 16, 31 at -40, 27 and 125 C.
     - Worst drift over temperature 0.05 mV at the rail at every corner.
   * - R10
     - moderate
     - In a tree mux each code's five gates mismatch, changing the level spacing by 0.7 to
       1.4 mV sigma.
     - The one-level mux of R2.
     - ``residue_codes`` over all 32 codes with 8 mismatch samples at tt and ss_cold
       (``make residue-mismatch``).
     - Within one sample the spacing of neighbouring levels departs from 6 mV with a
       sigma of 0.035 to 0.051 mV; the worst single step over all samples is off by
       -0.11 to +0.12 mV at tt and -0.04 to +0.20 mV at ss_cold, whose steps are 0.08 mV
       long on average. The absolute level of a code moves with a sigma of 7.5 mV from
       the string's resistor mismatch, which trim removes. Schematic core.
   * - R11
     - moderate
     - The logic in ``d_cosim`` draws nothing from the core, so the current row missed its
       clock load.
     - Logic clock gated by the kit's clock-gate cell; the current bench takes the
       synthesised logic once the flow exists.
     - ``core_current`` with the gate-level logic.
     - Met at tt in ``signoff run`` (CI). The routed logic in kit cells, with
       its extracted wire loads, adds about 0.1 uA while trim_run is low (core 9.72 uA) and
       draws 15.47 uA with the macro during a search, against the 30 uA limit. The clock
       tree is limited to clkbuf_2 and clkbuf_4, because clkbuf_16 cost 1.9 uA more in the
       search.
   * - R12
     - serious
     - Post-trim thresholds fold into a 6 mV window, so a model 0.4 mV off near a code
       boundary misses by 5.6 mV.
     - The model takes its raw threshold and step from a front-end transient and prints
       both codes.
     - ``model_agreement`` row at every corner, and once with the bare core's offset.
     - ``model`` bench (``signoff run``): the model less the transistors after trim,
       five points each, -0.63 to +0.81 mV at tt, -0.88 to +0.78 mV at ss_cold and -1.09
       to +0.39 mV at ff_hot; both trim the nominal part to code 16. With the bare core's
       offset (``make model-bare``, tt) the raw threshold at code 16 is 2.9958 V where the
       front end gives 3.0023 V, and the model picks code 15 where the transistors pick
       16. Its threshold still lands -1.16 to +0.28 mV from theirs, because its 6.5 mV
       miss is close to one whole step (6.14 mV) and folds back. Extracted core.
   * - R13
     - moderate
     - Hysteresis as a code offset runs out of codes near code 0.
     - Hysteresis, when it comes, shorts a bottom segment of the string while the flag is
       asserted.
     - Model and RTL test over codes 0 to 31.
     - Built as planned: S_h shorts R_h at the foot of the string at every code, so no
       code runs out (``divider_op`` with the flag high, H4 below). The model gives every
       code of an ideal divider its nominal hysteresis at the five points, 54.1 mV at
       code 0 down to 46.3 mV at code 31 (``tests/test_model.py``). The RTL bench's
       parts cover codes 0 to 31, with trim_run high and so hysteresis off, as in the
       search.
   * - S1
     - moderate
     - After a finished search, trim_run falls while the logic's clock is gated, so no
       register sees it; a second rise finds the old state, detects no start and returns
       the old code. An interrupted search resumed with earlier bits.
     - The logic clock runs while trim_run or its registered copy is high; when trim_run
       is sampled low the search state and trim_done clear and trim_code is kept.
     - ``tests/rtl/tarmon_trim_tb.sv``: repeated and interrupted searches without reset.
     - Fixed. Every search takes 121 clock edges and finds its own code.
   * - S2
     - moderate
     - The offset row is judged on the schematic while the specification binds it on the
       extracted comparator.
     - The 30-sample offset bench runs on the extracted core in its analog configuration.
     - ``offset_sigma`` on the extracted core.
     - ``signoff run signoff/core.toml`` simulates the offset bench on Magic's extraction
       of the comparator and tail mirror, with the out_latch schematic as its load:
       sigma 1.78, 1.77, 1.83 mV and mean +0.31, +0.31, +0.32 mV at tt, ss_cold, ff_hot
       (30 samples). Signoff judged the row unmet while the load was not drawn, as its
       manual says (D1 below). With the out_latch drawn and extracted the sigma is 1.78,
       1.77 and 1.83 mV, and the row is met. On the schematic the same
       bench gives sigma 1.53, 1.50, 1.62 mV and mean +0.10, +0.06, +0.12 mV
       (``make offset-corners``, which keeps the schematic leaves).

Review of the first build and the core layout
---------------------------------------------

The first whole-macro build and the plan for the drawn core went through one more review
by reading, by a reviewer who had no part in either. C1 was measured before it was fixed,
in a transient of the whole macro at tt with the rail 0.4 mV under the code-16 trip: tap
less reference at the decision instant moved from +0.64 mV at the operating point to
-1.13 mV, settling by a factor of about 0.6 a cycle.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 20 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - C1
     - serious
     - The trim, chatter and model benches bisected the threshold from decisions 3 and 4
       after an operating point, about 1 mV at the rail short of the running part's
       threshold, while the search votes on settled decisions.
     - One transient is carried through each search (``stop when`` and ``resume`` with
       ``alter``). The first level is read at decisions 10 and 11, every later level is
       held until a rail step of its size has settled to 0.02 mV at a factor of 0.55 a
       cycle, then read at two decisions. The bracket starts at 3 mV and widens on a
       failed end; both searches stop at 0.1 mV. A ramp read on settled decisions later
       replaced the bisection (CI1 below).
     - ``settling`` design bench at tt and ss_cold: code-16 threshold read at decisions
       3 to 4, 12 to 15 and 30 to 31 after an operating point and by the carried read,
       and the offset bench's core read at decisions 1 to 2, 12 to 15 and 30 to 31.
     - Against the read at decisions 30 to 31: decisions 3 to 4 give -0.97 and
       -1.02 mV at tt and ss_cold, decisions 12 to 15 give +0.21 and -0.04 mV, and the
       carried read as the trim bench takes it gives +0.03 and -0.08 mV. The offset
       bench's read at decisions 1 to 2 is within 0.02 mV at the input. The trim bench
       costs 20 % more CPU a sample (schematic core, runs before the core was drawn).
       Near the trip the running part asserts in a repeating pattern over a band of
       about 0.5 mV, so any two-decision read, the 30-cycle one included, lands within
       that band (see the README).
   * - C2
     - minor
     - The single MIM from Q to P put its bottom plate on P only.
     - C1A and C1B, 1.4 um square each, in anti-parallel, each node taking one top
       plate, mirrored about the pair's centre line.
     - LVS; ``residue`` and the offset mean at the three corners before and after.
     - LVS matches both. Without mismatch the extracted core has an input offset of
       -0.27, -0.21, -0.17 mV at tt, ss_cold, ff_hot against +0.02, +0.01, +0.02 mV on
       the schematic (``signoff sim signoff/core.toml offset --samples 0``, with and
       without ``--schematic``). Over 30 samples the mean is +0.31, +0.31, +0.32 mV
       extracted (``signoff run signoff/core.toml``) against +0.10, +0.06, +0.12 mV on
       the schematic (``make offset-corners``). The extracted outn carries 0.16 fF more than outp, whose
       regeneration start this shifts. Residue at code 16 on the extracted core is -1.77,
       -1.59, -2.04 mV (``residue``, ``signoff sim`` at the three corners) against -1.72,
       -1.57, -1.98 mV on the schematic before the split (first build), and the spread over codes 0, 16 and 31 is at most 0.31 mV.
   * - C3
     - minor
     - With the core drawn, the noise row would simulate extra capacitance on P and Q
       and read low on a figure the specification binds on the schematic.
     - The noise deck instantiates renamed copies of the schematic leaves for the
       binding figure and the extracted core beside it, printed as
       ``input_noise_extracted_estimate_mv``.
     - ``noise`` row at every corner.
     - Schematic 0.187 mV at tt and extracted estimate 0.135 mV, because the extracted
       P and Q carry about 20 fF each (``signoff sim``, tt). The CI figures are in the
       README.
   * - C4
     - minor
     - The noise and comparator_step benches loaded the outputs with stand-in inverters
       and the aux pin with a follower, unlike the out_latch.
     - Both benches load the comparator with the out_latch itself, on its own supply.
     - ``noise`` and ``comparator_step`` at the three corners, before and after.
     - Noise is unchanged to four digits (0.1865, 0.1283, 0.2800 mV), because the outputs
       sit at the core in precharge. The decision delay at 1 mV rises from 0.96, 1.17,
       0.90 ns to 0.99, 1.19, 0.94 ns at tt, ss_cold, ff_hot, and the comparator's
       current from 5.69 to 5.76 uA at tt (schematic core).
   * - C5
     - serious
     - The comparator and tail mirror schematics held ideal wire-load capacitors, which
       LVS refuses.
     - The drawn leaves hold none; the tail wire between the two cells keeps its 3 fF
       estimate in ``tarmon_core.spice``.
     - ``lvs`` in ``signoff/core.toml``.
     - Matched: comparator 20 devices and 8 ports, tail_mirror 15 devices and 5 ports.

Crossings
---------

Each block's shortest bench ran once at the five crossings (``make crossings``, with the
comparator and tail mirror extracted). ff_low_hot is ff at 1.62 V and 125 C;
ss_cold_rc_low is ss at 1.62 V and -40 C with resistors and capacitors low;
ff_hot_rc_high is ff at 1.98 V and 125 C with them high; sf_cold and fs_cold are at
1.62 V and -40 C. Every block works at every crossing, so no crossing became a corner of
the macro's configuration.

.. list-table::
   :header-rows: 1
   :widths: 28 14 14 14 14 14

   * - Figure
     - ff_low_hot
     - ss_cold_rc_low
     - ff_hot_rc_high
     - sf_cold
     - fs_cold
   * - mux worst path (kohm)
     - 2.43
     - 3.53
     - 1.79
     - 3.70
     - 2.26
   * - trim step at the rail (mV)
     - 5.91
     - 6.07
     - 5.92
     - 6.00
     - 6.00
   * - comparator decision at +-0.5 mV, delay (ns)
     - right, 1.55
     - right, 1.59
     - right, 1.14
     - right, 1.18
     - right, 1.51
   * - tail current at 0.3 V against 0.5 V
     - 0.998
     - 0.998
     - 0.999
     - 0.999
     - 0.998
   * - detector switching point (V, share of core)
     - 0.44, 0.27
     - 0.56, 0.35
     - 0.49, 0.25
     - 0.47, 0.29
     - 0.60, 0.37
   * - latch glitch in non-deciding cycles (mV)
     - 0.12
     - 0.05
     - 0.11
     - 0.00
     - 0.04
   * - core check release, engage (V)
     - 1.457, 1.406
     - 1.455, 1.403
     - 1.457, 1.406
     - 1.455, 1.405
     - 1.456, 1.404
   * - release on the 10 us ramp (V)
     - 1.474
     - 1.474
     - 1.485
     - 1.474
     - 1.474
   * - residue at code 16, spread over codes 0, 16, 31 (mV)
     - -2.26, 0.23
     - -1.42, 0.22
     - -2.28, 0.16
     - -1.70, 0.19
     - -1.63, 0.19

The first crossing run found the core check's hysteresis at sf_cold down to 15 mV
(release 1.488 V, engage 1.473 V). The block still worked, but the check's pair was
changed at the cause (see the failure notes), and the release and ramp rows above are
from the ``release`` bench after that change.

The drawn core
--------------

``layout/core.tcl`` places the kit's device generators at fixed coordinates and joins
them with straight wires (``doc/core_layout.png``, written by ``doc/plot_layout.py``).

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Group
     - As drawn
     - Against the plan
   * - input pair
     - eight 5 um fingers at L = 1.35 um in two rows, ABBA over BAAB, a tied-off dummy
       at each row end, inside a substrate ring
     - as planned
   * - P and Q
     - tracks between the rows mirrored about the horizontal centre line, risers and
       capacitor wiring mirrored about the vertical one; extracted 19.56 and 19.57 fF
     - ABBA allows no exact mirror of P onto Q about the vertical line; the tail riser
       on metal 3 crosses only the upper row's middle fingers, and tail couples 3.22 fF
       to P and 3.17 fF to Q
   * - outp and outn
     - cross-coupling wires of equal length at two heights; extracted 5.56 and 5.72 fF
     - not an exact mirror; outn couples 0.55 fF to Q where outp couples 0.34 fF to P,
       which with the 0.16 fF difference gives the systematic offset in C2 (about
       -0.2 mV at the input, trimmed out, drifting 0.1 mV over the corners)
   * - loads R1, R2
     - eight 27.5 um strips each, ABBA four times, one dummy strip at each side, in a
       substrate ring
     - as planned, with eight segments in place of four to fit under the pair
   * - C1A, C1B
     - anti-parallel, between the pair and the latch, not over the pair
     - as planned
   * - latch and resets
     - M3, M7, M4 in one row, the PMOS in one n-well above, mirrored about the vertical
       centre line
     - as planned
   * - tail mirror
     - bottom row dummy, MB1, MB2, MB5, MB0, MB3, MB4, dummy; the cascodes above in the
       same order; C1 and C2 over the devices and R0; a substrate ring
     - six devices leave no centre column, so the tail units' centroid lies half a pitch
       (1.7 um) from MB0 and MB5 one pitch away
   * - R0
     - ten 14 um segments in series
     - each segment adds the model's head resistance, so R0 simulates 6.2 % above the
       schematic's single device (148.9 against 140.3 kohm at tt, an operating point of
       the kit's model), and ibias sits 8 mV higher above bg at 0.92 uA

Wiring capacitances in this table are totals from ``signoff extract signoff/core.toml``.
The comparator is 22.4 by 73.8 um (1654 um2), the tail mirror 45.2 by 22.9 um
(1034 um2). DRC in the kit's KLayout deck and Magic's full rules, LVS and PEX pass in
``signoff run signoff/core.toml``.

Comparison with a conventional Strong Arm
-----------------------------------------

``xschem/strongarm_plain.sch`` is the comparator without its preamplifier. It has the
same input pair, latch, reset devices, clocked tail M7 and clock buffer at the same sizes,
and minimum PMOS switches precharge P and Q to the core. The static tail, R1, R2, C1A and
C1B are left out. Its tail pin is the pair's common source, and
``spice/tarmon_core_plain.spice`` leaves it open while the tail mirror stays in place to
bias the out_latch. ``make comparison`` runs both cells on their schematics at tt, ss_cold
and ff_hot into ``build/comparison/`` and writes ``summary.md``. It took 44 CPU-minutes
and 15 minutes of wall time with three simulations in parallel, about 3 CPU-minutes for
each corner of each offset and noise bench.

The offset of both cells comes from the same input bisection over 30 fixed-seed samples
(``offset`` and ``offset_plain``, ``tarmon/offset.py --core``). The ``noise`` row's
``.noise`` needs current in the pair during precharge and does not apply to the
conventional cell, so both cells are compared on a transient estimate of the noise at the
decision (``noise_decision`` and ``noise_decision_plain``, ``tarmon/decision_noise.py``).
Every transistor and poly resistor of the cell gets a current source across its channel or
body. Its density is the device's white drain noise in the kit's ``.noise`` model at 1 GHz,
taken at the device's bias along the noiseless trajectory with the inputs balanced, and
flicker noise is left out. Its waveform is seeded Gaussian noise held for 1 ns in the
precharge and for 20 ps from 0.5 ns before the clock edge. Each of 200 runs is one
decision from the operating point with the inputs balanced. The spread of outp - outn over
the runs, divided by the noiseless gain from the input to outp - outn, is the estimate at
the instant that gain reaches 100. Read at gains of 30 and 300 instead, it moves by at
most 8 %, and its standard error from 200 runs is 5 %.

The sources were checked in three ways. On an RC they give kT/C within 1 % (4000 runs,
and the unit test with 1000). In the comparator at tt they hold 1.70 mV on P - Q at the
clock edge, where ``.noise`` at P - Q gives 1.80 mV from 1 MHz to 10 GHz. A gain taken
for each run from a pair of runs at +-0.2 mV with the same seed changes the estimate by
less than 2 % (60 seeds at tt), so the timing jitter that the sources add does not bias
the fixed gain.

.. list-table::
   :header-rows: 1
   :widths: 40 15 15 15 15

   * - Figure (schematic)
     - Comparator
     - Conventional
     - Ratio
     - Paper's ratio
   * - offset sigma, 30 samples, tt
     - 1.53 mV
     - 1.96 mV
     - 0.78
     - 0.66
   * - offset sigma, 30 samples, ss_cold
     - 1.50 mV
     - 1.96 mV
     - 0.76
     -
   * - offset sigma, 30 samples, ff_hot
     - 1.63 mV
     - 1.97 mV
     - 0.83
     -
   * - noise at the decision, transient estimate, tt
     - 0.203 mV
     - 0.405 mV
     - 0.50
     - 0.72
   * - noise at the decision, transient estimate, ss_cold
     - 0.146 mV
     - 0.343 mV
     - 0.43
     -
   * - noise at the decision, transient estimate, ff_hot
     - 0.287 mV
     - 0.583 mV
     - 0.49
     -
   * - decision delay at 1 mV, tt, ss_cold, ff_hot
     - 0.99, 1.19, 0.94 ns
     - 1.10, 1.35, 0.99 ns
     - 0.90, 0.88, 0.95
     - 1.01
   * - comparator current at 10 MHz, tt, ss_cold, ff_hot
     - 5.76, 5.35, 6.65 uA
     - 3.47, 3.10, 4.36 uA
     - 1.66, 1.73, 1.53
     -

The paper reports an improvement of 33.8 % in offset sigma (8.09 against 5.36 mV) and
28.5 % in noise, post-layout in 55 nm at 1 V and 2 GHz, with both comparators sized for
equal delay. The conditions here differ: SKY130 at 1.8 V, a 10 MHz clock that leaves 50 ns
for preamplification, a conventional cell that keeps the comparator's sizes and so decides
later, schematics, and 30 samples. The ratio of two sigmas from 30 samples each lies
within a factor of 0.73 to 1.36 of its true value at 90 % confidence, so the offset ratios
above (0.76 to 0.83) resolve neither a difference from the paper nor an improvement at
all. The three corners use the same seeds and do not confirm one another. Both cells share
the input pair, sized for 1.5 mV, which limits what the preamplifier can remove from the
offset. The noise improvement is larger here than in the paper. The paper's P - Q reached
about 2.4 times the input in 250 ps of preamplification, while the static gain here is 9.8
at tt (``noise`` bench). For reference, the ``noise`` row's ``.noise`` estimate of the
comparator is 0.187, 0.128 and 0.280 mV at the three corners.

Over 200 fixed-seed samples at tt (``signoff sim signoff/tarmon.toml offset`` and
``offset_plain`` with ``--schematic --samples 200``, run outside CI), the offset sigma is
1.594 mV for the comparator and 1.798 mV for the conventional cell, with means of +0.161
and +0.065 mV. The ratio is 0.887, and its 95 % interval from the F distribution with 199
and 199 degrees of freedom is 0.772 to 1.020 (a bootstrap with a fixed seed, pairing the
samples by seed, gives 0.772 to 1.018). The paired offsets are uncorrelated (r = -0.006).
The comparator's offset is about 11 % lower, but 200 samples still do not resolve the
improvement at 95 %. Each run took about 23 CPU-minutes.

In the conventional cell P and Q rise above the core for about 0.3 ns after the clock
edge, to 2.68, 2.40 and 2.82 V at tt, ss_cold and ff_hot (``plain_step``). The input pair
turns on from below threshold while P and Q float, and the kit's quasi-static charge
model (xpart = 0) takes 40 % of the pair's new channel charge, about 10 fC, from the
drains, which hold about 10 fF. Scratch copies of ``plain_step`` changed one suspect at a
time. Giving the pair's channel charge wholly to its source took the peak to 1.83, 1.64
and 2.02 V at the three corners. Zero junction areas on the six devices at P and Q, zero
overlap in S1 and S2, or the latch NMOS gates held at the core each left it within 0.03 V
at tt. The kit's non-quasi-static option still gave 2.42, 2.17 and 2.64 V. The cell is
therefore right as drawn in its schematic, and its figures above stand. Without the
overshoot its decision delay moves by under 20 ps. The comparator takes the same kick, from
1.33 to 1.72 V at tt in a scratch copy of ``comparator_step``, and its P and Q stay below
the core (1.76 V at most at tt, ``comparator_step`` at 10 mV) only because the loads hold
them lower before the edge.

Review of the hysteresis plan and of the built macro
-----------------------------------------------------

The plan's sections on hysteresis and on the drawn blocks were read against the built
macro by one reviewer with no part in either, and the built macro was reviewed on its
netlists, its CI run and the power-up and falling waveforms. Figures are from the CI run
named in the README unless a row names another run. H1 and H6 were answered when the
out_latch and the divider were drawn.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 20 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - H1
     - serious
     - Once the divider and out_latch are drawn, the faults that patch their generators
       would no longer reach the extracted netlists that the rows simulate.
     - A layout script takes its sizes from the generator that writes the schematic, and
       a fault's build remakes the layout.
     - ``signoff run signoff/tarmon.toml --only faults`` after each block is drawn.
     - ``layout/out_latch.tcl`` and ``layout/divider.tcl`` read every size and terminal
       net from their generator's ``--table``, and each generator fault's build runs
       ``make netlists layout``. In the CI run of 2999f84, with both blocks extracted,
       ``trim_step_5mv`` reads 4.89 to 5.03 mV on the extracted divider and
       ``detector_sizes_swapped`` leaves latch_step at ff_hot with no detector switching
       point; both are caught.
   * - H2
     - moderate
     - With the rail at a code's nominal threshold the flag asserts and S_h shorts R_h,
       so the residue, residue_codes and settling benches read the rising threshold.
     - Those benches and ``mux`` hold trim_run high, which turns hysteresis off.
     - ``residue`` at tt, once with trim_run low.
     - With trim_run high, ``residue`` at tt gives -1.84, -1.77 and -1.64 mV at codes 0,
       16 and 31 (``signoff sim`` with the divider of commit 9637ab7), against -1.80,
       -1.72 and -1.61 mV before hysteresis. A scratch copy with trim_run low came up from
       its operating point with the flag already asserted, and tap less reference there
       was -17.0, -16.2 and -15.5 mV against +0.15, +0.14 and +0.14 mV, the R_h step of
       about 51, 49 and 47 mV at the rail. The residue figures hid the step, because the
       deck subtracts the operating point's difference (failure note).
   * - H3
     - moderate
     - A lift above V_R after every read and a rising read at all five points of every
       sample would bring a trim sample to about 1,500 cycles, and CI to 45 to 50
       minutes.
     - Lift only after an asserted read. Read V_R at 0.5 mV at the trim point for each
       sample, and at all five points only for the nominal part in the model bench.
     - CPU of one trim sample; the whole CI run.
     - A trim sample at tt runs 616 cycles, 126 of them the search, in 3.7 CPU-minutes
       (``signoff sim``, two samples in a row, commit 1341291), against 613 cycles and
       4.6 minutes before hysteresis. The lifts and the rising read added about 200
       cycles. A read that stops at the first decision that turns the flag, and KLU in
       place of SPARSE, won them back. Stopping early moved three of one sample's five
       falling thresholds by 0.09 to 0.28 mV, which is how well a 0.1 mV read near the
       trip repeats. The CI runs took 32.0 and 30.9 minutes on 8 cores (commits 1341291
       and 0a819ea), the one before those two changes 36.0 (README, Run time).
   * - H4
     - minor
     - Two string units (3.69 kohm) would give 59.7, 56.9 and 54.3 mV at codes 0, 16 and
       31, not 50.
     - R_h near 3.2 kohm, sized for 50 mV at code 16.
     - ``divider_op`` with the flag high at codes 0, 16 and 31.
     - R_h is 3.35 kohm, two 0.69 by 2.43 um segments, with a 5.73 by 4.87 um filler,
       sized with the switch's in-circuit 90 ohm at tt. ``divider_op``: 54.09, 49.96 and
       46.24 mV at codes 0, 16 and 31 at tt, 54.26, 50.07 and 46.30 mV at ss_cold, and
       53.39, 49.38 and 45.74 mV at ff_hot. S_h leaves 2.6, 2.4 and 3.7 % of R_h in
       parallel, so the 3 % bound holds at ss_cold, where it was set. At ff_hot, with low
       resistors and a hot switch, the share moves the hysteresis by about 1 %.
   * - H5
     - minor
     - With hysteresis, the release printed as an error would sit about 55 mV above
       3.000 V and not be an error.
     - The monitor compares the release with the nominal V_R of code 16.
     - Unit cases with a known hysteresis; the function row at three corners.
     - Unit cases in ``tests/test_measure.py``: a known 50 mV step gives no release
       error, and a part without hysteresis gives -43 mV. The function row at tt,
       ss_cold and ff_hot: trip +1.9, -2.1 and +1.9 mV, release +8.1, +10.1 and +8.1 mV
       against the nominal rising threshold of 3.047 V.
   * - H6
     - minor
     - Gates for ``hyst`` drawn in the hand-written macro would never be drawn or
       extracted.
     - ``hyst`` = flag and not trim_run, made inside the divider leaf beside S_h, with
       ``flag`` and ``trim_run`` as divider pins.
     - LVS of the divider, once it is drawn.
     - The inverter and NOR (``Mhyst_inverter``, ``Mhyst_nor``) and S_h are devices of
       the divider schematic, typed out by ``xschem/make_divider.py``, and are drawn in
       the divider's layout. LVS of the divider matches 645 devices and 13 ports
       (``signoff run signoff/core.toml``).
   * - D1
     - moderate
     - The core's offset row stood in ``signoff/pending`` with a 'tool:' reason, while
       signoff's manual says that a row whose bench holds an undrawn cell stays open.
     - The reason says that the out_latch is not drawn yet, and the row closes when it
       is.
     - ``signoff run signoff/core.toml`` ends in SIGNOFF PASS once the out_latch is drawn.
     - The out_latch is drawn. ``signoff/core.toml`` ends in SIGNOFF PASS in the CI run of
       2999f84, with sigma 1.78, 1.77 and 1.83 mV on the extracted comparator, tail
       mirror and out_latch, and the row has left ``signoff/pending``.
   * - D2
     - minor
     - The conventional Strong Arm's P and Q overshoot the core by up to 0.9 V, with no
       cause traced.
     - Trace it; mend the cell if it is wrong.
     - ``plain_step`` with P and Q plotted, and one failure note.
     - Traced to the pair's channel charge, which the kit's quasi-static model takes 40 %
       from the floating drains when the pair turns on. Junction areas and
       bootstrapping through the latch are ruled out. The cell is right and was not
       changed, so the comparison's figures stand (see the comparison below and the
       failure note).
   * - D3
     - minor
     - The transistors' post-trim mean moves 1.3 to 1.4 mV from -40 to 125 C, the
       model's only 0.1 to 0.2 mV, because the model takes the kick residue at the trim
       point only.
     - The model takes the residue's drift from block runs at the five points.
     - ``make population`` beside ``make trim-population``.
     - The model bench reads the residue of code 16 at the five points after released
       decisions and adds its change from the trim point to the offset drift.
       ``make population`` beside ``make trim-population`` (30 samples, tt, both at
       commit 1341291): from -40 to 125 C the model's mean at tt moves by 1.38 and
       1.78 mV at 1.62 and 1.98 V, the transistors' by 1.52 and 1.62 mV. The
       transistors' mean lies about 0.8 mV above the model's at every point, which is
       the search's vote shift described below.
   * - D4
     - serious
     - ``make`` failed on a fresh clone, because its monitor target did not build the
       layout that ``signoff/tarmon.toml`` simulates.
     - The monitor and design targets depend on the layout. ``.ci/run`` runs ``make``
       and then ``make test`` on the clean clone.
     - ``.ci/run`` on a clean clone with an empty HOME.
     - ``.ci/run`` on a clean clone of 0a819ea with an empty HOME ran ``make``, which
       built the netlists and the layout and ran the monitor bench at tt, and then
       ``make test``. It passed in 30.9 minutes (``doc/ci_output.txt``), as did the run
       on 1341291 in 32.0.
   * - D5
     - minor
     - Read later: the flag delay row named no start level, no document put vref before
       the core, and the power-up figure read as time past the first decision.
     - Datasheet and README say each.
     - Reading.
     - Mended.

With hysteresis the trimmed error leans positive. The search votes with hysteresis off,
where the part near its threshold decides in an alternating pattern, and the kick residue
depends on those decisions. For the nominal part at tt, 9 of 16 votes assert up to
3.00173 V, while its falling threshold from a released flag, as in use, is 3.00239 V
(scratch run of both reads in one transient, extracted core). A code is kept only when
its falling threshold lies about 0.66 mV above the trim rail, so the trimmed falling
threshold at 27 C falls within about -2.3 to +3.7 mV. The CI run's 24 samples lie within
-2.0 to +3.6 mV there, with means of +1.30, +0.91 and +0.76 mV at tt, ss_cold and ff_hot,
against a window of ±3 mV before hysteresis. The plan's budget of ±2 mV for votes near the
edge holds it. The model's population still places the search at the released falling
threshold and does not carry this shift.

Review of CI on a slow host and of the top-cell plan
-----------------------------------------------------

A clean clone of 436e7e1 was run as CI runs it, with an empty HOME, on a host where the
monitor bench at tt took 265 s of CPU against 81 s on the host of the kept CI output.
It failed after 103.6 minutes (23.5 units of that bench) because every model run passed
its time-out. The plan's section on the drawn macro was read by one reviewer who had no
part in it (T1 to T5). Every finding was accepted. CI1 to CI3 are that review's S1 to S3,
renamed here because the first table already has an S1 and an S2. T1 to T5 bind the top
cell, which is not drawn yet.

.. list-table::
   :header-rows: 1
   :widths: 5 8 25 22 20 20

   * - ID
     - Severity
     - Failing case
     - Fix
     - Test or run
     - Result
   * - CI1
     - serious
     - CI took 103.6 minutes on the slow host, past the model bench's 30-minute time-out
       at every corner; a trim sample there took 3.4 units and the model run more than
       6.8.
     - Threshold reads hold a settled start and ramp the rail through the trip (README,
       Threshold reads), offset reads start from a 6 mV bracket, the model's residue
       runs take 2 ns steps, the current bench idles for 10 cycles in place of 20, and
       every bench's time-out is four times its longest run on such a host. ``.ci/run``
       prints the monitor bench's CPU as its unit and its wall time in that unit.
     - ``.ci/run`` on a clean clone; the README's run-time table.
     - ``.ci/run`` on a clean clone of 0351d81 with an empty HOME passed in 33.7
       minutes, 11.8 units of the monitor bench's 172 s of CPU on that host, against
       22.9 units for the kept run of 0a819ea; on the slow host that is about 52
       minutes. A trim sample takes 1.58 units and a model run 2.68, against 2.80 and
       5.79 before on that host (README, Run time). Every row keeps its samples,
       corners and points, and ``signoff/tarmon.toml`` ends in SIGNOFF PASS with 4 of 4
       faults caught. The run on 5b788be, with the same benches and equal figures, took
       39.6 minutes and 17.0 units of a monitor bench of 140 s read at its start, over
       the plan's 14 units; the host's speed moved by up to 1.6 times during this work.
       Then the search went to trtol 7 with a check of its codes against its flag
       waveform (CI2), the current bench to klu, the falling bench's slow ramp to 100 mV,
       ``make`` ran the logic's flow beside the monitor bench, ``make test`` ran the tests
       beside both configurations, and ``signoff/core.toml`` ran at nice 10. The run on
       af85e07 passed in 1415 s, 14.4 units of a 98.2 s monitor bench, with its
       processes taking 9302 s of CPU, 82 % of the 8 cores. That is within the 15
       units of the CI budget and over the plan's 14, which stays in
       ``signoff/pending``. Three more runs of the same
       benches took 12.3, 14.7 and 9.0 units (the last kept in ``doc/ci_output.txt``,
       on 4898330), with the unit read by ``make`` between 94.1 and 169.6 s while the
       wall times lay between 1386 and 1533 s (README, Run time), so a single run's
       figure carries the unit's spread.
   * - CI2
     - moderate
     - The carried reader's ``delete all`` kept every node (1.07 GB a trim process), and
       a trim cycle cost 1.47 s against 0.83 s for the monitor deck, with the cause not
       found.
     - The reader saves what it reads and deletes only its own stop. A profile placed the
       cost.
     - ``perf`` on eight trim samples; scratch transients with and without a pause at
       every decision; memory and CPU of the trim bench under ``/usr/bin/time``.
     - 92 % of the trim's CPU lay in libngspice and 0.2 % in Python. A transient paused
       at every decision cost 0.47 s a cycle against 0.49 s without pauses (scratch, tt,
       four to six runs at once), and reading the vectors took microseconds. The search
       with ``d_cosim`` took 101 time points a cycle against 49, because XSPICE sets
       trtol to 1, at 1.26 s a cycle. The rest was the number of cycles: a falling
       bisection took about 90 a point. The ramp read takes 37 on average and 81 at
       most (the 120 falling reads of the CI run of 0351d81), so a trim sample runs 203
       cycles on average after its 126-cycle search, against about 490. At trtol 7 the
       search's codes had once gone wrong in CI; with its first flag level handed to
       the logic as an event and its code checked against a replay of its own flag
       waveform, it now runs at trtol 7 in half the CPU (52 against 105 s for one
       sample, scratch), and every code of 27 searches equalled that of trtol 1 but one
       sample's, whose votes tie (failure notes).
   * - CI3
     - minor
     - The failure note on the out_latch's one-nanosecond flip said that a carried read
       samples 5 ns before the next edge.
     - The note says 4 ns after the clock falls.
     - Reading.
     - Mended, with the flip seen again at reltol 3e-4 at ss_cold (failure notes).
   * - T1
     - serious
     - The top's schematic would include ``cwire_tail`` through ``tarmon_core.spice``, an
       ideal capacitor that LVS refuses.
     - Every wire-load estimate moves to one file that only schematic runs include.
     - LVS of the top.
     - Open: the top cell is not drawn.
   * - T2
     - serious
     - A flat macro renames ``v(xdut.xlatch.hold_b)``, so the powerup and mode posts would
       find no column.
     - Decks name probed nodes with ``let`` and the posts read those names.
     - powerup and mode on the flat macro.
     - Open: the top cell is not drawn. The carried reads of the trim, chatter and model
       benches also probe ``v(xdut.tap)`` and ``v(xdut.ref)`` and will need the same.
   * - T3
     - serious
     - A divider layout script that takes sizes but not terminal nets from the generator
       would miss ``hyst_ignores_trim_run``.
     - The layout script takes each device's terminal nets from the generator's table.
     - ``signoff run signoff/tarmon.toml --only faults`` with the divider drawn.
     - The divider's scripts join every terminal to the net that the generator's table
       names, so under the patch the NOR's two trim_run gates are drawn on vss, and LVS
       matches the patched schematic (scratch copy). In the CI run of 2999f84 the mode row
       on the extracted divider catches the fault with one error at tt.
   * - T4
     - moderate
     - A flat extraction adds dummies and wiring to every macro bench, and 15 to 20 % more
       CPU would put the old run past its limits.
     - Time one trim sample and one model run on the flat extraction before its layout
       key goes in, and keep the whole run within the budget.
     - The run-time table in units.
     - Open for the flat macro. For the four leaves, before their layout keys went in,
       pairs of ``signoff sim`` runs at tt, old and new netlists side by side, took 195
       and 393 s for one trim sample and 178 and 350 s for the model bench (97 and 202 s
       for the monitor bench). The CI run of 2999f84 took 12.9 units of the new
       monitor bench, within the budget, and the time-outs follow its longest runs
       (README, Run time).
   * - T5
     - minor
     - The floor plan's 15,000 um2 was below the leaves' measured outlines (about
       17,600 um2).
     - Take the floor plan from the leaves' measured outlines.
     - The top's area figure.
     - Open: the top cell is not drawn.

Figures before and after the change of the threshold reads, from the CI runs on clean
clones of 0a819ea (bisection) and 0351d81 (ramp reads), and after the search moved to
trtol 7 (af85e07), extracted core:

.. list-table::
   :header-rows: 1
   :widths: 28 24 24 24

   * - Row, tt / ss_cold / ff_hot
     - 0a819ea
     - 0351d81
     - af85e07
   * - trimmed_error
     - -1.4..+5.6 / -1.9..+5.3 / -3.0..+3.8 mV
     - -1.4..+5.6 / -1.9..+5.4 / -3.0..+3.5 mV
     - -3.6..+3.9 / -1.9..+5.4 / -3.0..+3.5 mV
   * - hysteresis
     - 48.3..50.3 / 48.3..49.9 / 48.9..49.9 mV
     - 48.5..50.0 / 48.3..49.8 / 48.6..50.6 mV
     - 48.5..50.0 / 48.3..49.8 / 48.6..50.6 mV
   * - hysteresis_points
     - 48.7..49.4 / 48.7..49.8 / 48.7..49.8 mV
     - 48.5..49.5 / 48.4..49.7 / 48.6..50.1 mV
     - 48.5..49.5 / 48.4..49.7 / 48.6..50.1 mV
   * - model_agreement
     - -0.11..+0.29 / 0.00..+0.37 / -0.22..+0.24 mV
     - -0.11..+0.27 / -0.05..+0.18 / -0.43..0.00 mV
     - -0.11..+0.27 / -0.05..+0.18 / -0.43..0.00 mV
   * - hysteresis_agreement
     - +0.04..+0.52 / -0.44..+0.60 / -0.26..+0.52 mV
     - 0.00..+0.37 / -0.45..+0.35 / -0.42..+0.32 mV
     - 0.00..+0.37 / -0.45..+0.35 / -0.42..+0.32 mV
   * - core_current, idle and searching
     - 9.72, 15.48 uA
     - 9.73, 15.47 uA
     - 9.73, 15.47 uA
   * - function, flag_delay, powerup_hold, offset_sigma, noise, rail_current, trim_step,
       latch_hold, chatter_near_trip, chatter_far, mode, logic and flow rows
     - as in the README of 0a819ea
     - equal to the last printed digit
     - equal to the last printed digit, but the flag delay at ss_cold, 266.940 ns
       against 266.934 ns

Between 5b788be (the same benches as 0351d81) and af85e07, 227 of the 235 values in
``values.csv`` are equal to their last digit. Mismatch sample 8 at tt trims to code 16
where it trimmed to 15, so its five trimmed errors moved from +2.4..+5.6 mV to
-3.6..-0.4 mV and its hysteresis from 49.71 to 49.46 mV. Its 16 counted votes at code 16
alternate and reach 9 at trtol 7 and 8 at trtol 1 (scratch runs of the search, failure
notes): the part sits at the search's own tie, where the integration's error decides the
bit as the comparator's noise does in silicon. The move is one trim step and leaves the
row 11 mV inside its limit. The core current moved by 0.04 % with the current bench on
klu, and the flag delay at ss_cold by 0.006 ns with the shorter slow ramp of the falling
bench, which finds the same static trip to the printed digit.

At tt, against a bisection run of 436e7e1 on the host of the CI run (same netlist and
seeds, ``signoff sim``), every sample trimmed to the same code, the 40 falling thresholds
moved by -0.01 mV on average, with a spread of 0.18 mV and at most 0.50 mV, and the
eight hysteresis figures by at most 0.35 mV. These moves exceed the 0.1 mV
resolution because a part's trip itself moves with the decision at which a read lands,
by up to 0.4 mV at the rail at 125 C with the input difference settled (failure notes),
and a bisection landed 50 to 90 decisions after the operating point where a ramp read
lands after 20 to 40. The rising reads keep their 0.5 mV step. The ends of the ranges
above move by at most 0.7 mV (the hysteresis at ff_hot), and every row keeps its margin:
the largest trimmed error is 5.6 mV against a limit of 15 mV, and both agreements stay
within ±0.5 mV against limits of ±3 mV.

The drawn out_latch and divider
-------------------------------

The out_latch and the divider are drawn by ``layout/out_latch.tcl`` and
``layout/divider.tcl`` (with the divider's MOS cell in ``layout/divider_devices.tcl``), which
read each device's size and terminal nets from the generator's ``--table``. Their ideal
wire loads and estimated well diodes left the schematics. DRC, LVS and PEX pass for all
four leaves in ``signoff run signoff/core.toml``, and the datasheet's Layout section gives
each leaf's arrangement and area.

.. list-table::
   :header-rows: 1
   :widths: 22 39 39

   * - Group
     - As drawn
     - Against the plan
   * - detectors
     - detect_p and detect_n with their restore inverters in two rows of the logic
       column, one the mirror image of the other about the line between them
     - as planned
   * - core check string
     - one array of 31 strips of 70 um: the 9 upper units at slots 1, 4, 8, 11, 14, 17,
       20, 24 and 27, the 20 lower units between them, a dummy at each end
     - as planned; the metal 3 spines of the logic's nets run over the right part of the
       array
   * - core check pair
     - Mpair_ref and Mpair_tap side by side as mirror images about the logic column's
       axis, with Mload_ref and Mload_tap likewise in the row below
     - one device each, so the shared centroid is a mirror about one axis
   * - trim steps
     - 31 steps and Rfill in 16 rows of two strips, turning at alternate sides so each
       junction sits level with its node pin, a dummy row above and below
     - as planned
   * - string and twin
     - 0.69 by 2.8 um units in columns beside the trim block (top and foot of the string)
       and beside the ref well (twin), each column with end dummies
     - as planned
   * - mux and twin gates
     - one row a code, the mux pair at the row's end in one n-well on tap; the twin gate
       and its 62 dummies in a column of their own in an n-well on ref
     - the dummies are drawn one by one where the schematic has m = 31
   * - decoder
     - rows of kit devices: 12 predecode rows with the code buffers and the hyst gate,
       then the 32 select rows, mirrored in pairs to share wells and rails
     - as planned
   * - Ctap and Cref
     - side by side over their pins at the top of the devices cell
     - as planned

Each row's figure before and after the drawing, from the CI runs on clean clones of
4898330 (comparator and tail mirror extracted, divider and out_latch schematic, with their
wire-load estimates) and 2999f84 (all four leaves extracted):

.. list-table::
   :header-rows: 1
   :widths: 20 22 22 36

   * - Row, tt / ss_cold / ff_hot
     - 4898330
     - 2999f84
     - Move
   * - function, trip and release
     - +1.9, +8.1 / -2.1, +10.1 / +1.9, +8.1 mV
     - +3.9, +14.1 / +1.9, +12.1 / +7.9, +14.1 mV
     - up to 6.0 mV against a margin of 86 mV; the kick residue (below)
   * - flag_delay
     - 243 / 267 / 219 ns
     - 272 / 272 / 249 ns
     - +29 and +30 ns at tt and ff_hot, more than a tenth of the margin; the tap's
       network
   * - powerup_hold, healthy rail
     - 48.8 / 47.0 / 20.5 ns
     - 50.6 / 49.0 / 39.3 ns
     - +18.8 ns at ff_hot, more than a tenth of its margin; the margin grew
   * - trimmed_error
     - -3.6..+3.9 / -1.9..+5.4 / -3.0..+3.5 mV
     - -2.1..+4.3 / -3.3..+3.1 / -3.3..+4.6 mV
     - ends move by up to 2.3 mV, more than a tenth of the margin; other parts
   * - hysteresis
     - 48.5..50.0 / 48.3..49.8 / 48.6..50.6 mV
     - 48.2..52.0 / 47.7..51.8 / 48.3..52.2 mV
     - the largest moves by 2.0 mV, more than a tenth of the margin; other parts
   * - hysteresis_points
     - 48.5..49.5 / 48.4..49.7 / 48.6..50.1 mV
     - 48.6..49.6 / 48.5..49.4 / 48.3..49.7 mV
     - within 0.4 mV
   * - model_agreement
     - -0.11..+0.27 / -0.05..+0.18 / -0.43..0.00 mV
     - -0.19..-0.02 / -0.17..+0.16 / -0.37..+0.33 mV
     - up to 0.33 mV, a tenth of the margin at ff_hot; the nominal part trims to 17
   * - hysteresis_agreement
     - 0.00..+0.37 / -0.45..+0.35 / -0.42..+0.32 mV
     - -0.30..+0.38 / -0.11..+0.23 / -0.24..+0.58 mV
     - up to 0.30 mV, just over a tenth of the margin at tt and ff_hot; the nominal part
       trims to 17
   * - core_current, idle and searching
     - 9.73, 15.47 uA
     - 10.45, 16.28 uA
     - +0.81 uA against a margin of 14.5 uA
   * - trim_step, latch_hold
     - 6.00 / 6.07 / 5.92 mV; 0.00 / 0.05 / 0.12 mV
     - 6.00 / 6.07 / 5.92 mV; 0.01 / 0.11 / 0.05 mV
     - none that counts against the limits
   * - offset_sigma, offset_sigma_extracted, noise, rail_current, chatter, mode, logic and
       flow rows
     - 
     - 
     - equal to the printed digit

The kick residue at code 16 at tt, tap less reference at the decision instant, is -2.96 mV
on the extracted divider against -1.94 mV on its schematic (``residue``, both runs side by
side). The extracted tap sees 1.72 pF at 10 MHz against 1.52 pF before and ref 1.52
against 1.42 pF (``divider_op`` at tt in the CI run of b6ace68, against a ``signoff sim``
run with the divider schematic), so the two networks now differ by 0.20 pF where they
differed by 0.10 pF. The tap and ref nets themselves carry 162 and 166 fF of extracted
wiring, so the difference lies beyond them, through the mux gate on node16 and the string,
and it was not split further. The residue moves the trip up by about 3 mV at the rail, which shows
in the raw function row and moves the nominal part's code from 16 to 17, and trim removes
it. The drift of the residue over supply and temperature is within the trimmed error and
agreement rows above. The larger tap capacitance lengthens the tap network's time
constant (about 90 kohm with 1.7 pF) by about 13 %, which adds its lag to the flag delay
at 1 V/us. The power-up margin is the wait from the hold's release to the flag's first
clearing decision, so it moves with where the release falls in the clock period. At
ff_hot it grew by 18.8 ns with the extracted hold path, which carries 16 fF of wiring on
hold_b against the 3 fF estimate. The release and fall instants were not compared
separately.

The extraction renumbers the devices and draws the twin's 62 dummies one by one, so each
mismatch sample of 2999f84 draws a different part from the sample of the same number
before. The eight samples at tt trimmed to codes 16 to 18 where those of 4898330 trimmed to
14 to 18. The trimmed error and hysteresis rows are therefore new draws of eight parts,
and their ranges move as a new draw moves them, within ±4.6 mV and 47.7 to 52.2 mV. The
nominal part draws no mismatch, and its hysteresis at the five points moved by at most
0.4 mV. Its agreement rows moved by up to 0.30 mV, with the part now at code 17.

Matching tap and ref again, by loading the twin node with the equal of the 32 node wires
that the tap reaches through its mux gate, is open. Every row holds with the networks as
drawn.

The ``release`` bench on the extracted out_latch (``signoff/core.toml``, CI run of b6ace68)
was plotted and read. On the slow sweep the hold releases as the check's tap crosses
vref at 20/29 of the core and engages again at 20/28, as the row's figures say. On the
10 us ramp at tt, ``ready`` rose just before the bench's decision at 8.25 us began. The hold
started to fall, the decision then pulled ``quiet`` low, and the hold came back from 0.73
of the core without turning ``hold_b``. The hold released at the next precharge, 8.30 us,
where the schematic with its wire-load estimates released at 8.20 us with no dip. This is
the release gate working as drawn: a release begun as a decision starts is taken back.
The dip's depth depends on where ``ready`` rises in the clock period. At ss_cold and
ff_hot in the same run the hold stays above 0.99 and 0.87 of the core before it releases.
The powerup_hold row, which runs the whole macro, keeps 39 to 51 ns of margin.
