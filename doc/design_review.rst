Design review
=============

The plan was reviewed before design work by reviewers who had no part in it and were
given only the requirements and the plan. Each finding below came with a failing case;
the plan was changed for every one, and the table keeps the case, its severity, the fix
and the test or run that covers it, with the result where it has run. A second review of
the plan added S1 and S2.

All results are schematic simulations in ngspice. The design benches run with
``make design`` (``build/design/BENCH.txt``); the rows run in ``signoff run
signoff/tarmon.toml``. Corners are tt (1.8 V, 27 C), ss_cold (ss, 1.62 V, -40 C,
resistors and capacitors high) and ff_hot (ff, 1.98 V, 125 C, low). Input-referred
figures are at the comparator input, threshold figures at the rail.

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
     - Release 1.458, 1.460, 1.459 V and engage 1.406, 1.411, 1.408 V at tt, ss_cold,
       ff_hot (hysteresis 52, 48, 51 mV). With no bias the check holds. Rows met, see
       the README. Crossings not run yet.
   * - R2
     - serious
     - A 1.0 V tap through five gate levels at ss_cold: nfet_01v8 and pfet_01v8 are off,
       and the tap's time constant reaches microseconds.
     - One-level mux of pfet_01v8_lvt (well on the mux output) and nfet_01v8_lvt gates,
       at most 5 kohm each at ss_cold.
     - ``mux`` bench (every code at 0.95, 1.00, 1.05 V); ``flag_delay`` at ss_cold.
     - Worst path 2.42, 3.53, 1.79 kohm at tt, ss_cold, ff_hot; with 8 mismatch samples
       at ss_cold 3.77 kohm. ``flag_delay`` met at every corner.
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
       The absolute residue (about -5 mV at the rail) is trimmed out.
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
       capacitance lingers in the input networks. Open, see ``signoff/pending``.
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
       ``trim_run`` low and the threshold is bisected at five supply and temperature
       points; the code at the mux is printed at each point; an unfinished search gives
       no figure.
     - ``trimmed_error`` row.
     - Met at every corner. Icarus runs once a process, so the bisection is a second
       circuit in the same ngspice with the same seed; a witness transistor shows the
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
     - ``residue`` over all 32 codes with 8 mismatch samples.
     - Not run yet. Step sigma from ``divider_op`` with 8 samples at tt is 0.03 mV, in a
       run made before the dummy gates on the reference node were added.
   * - R11
     - moderate
     - The logic in ``d_cosim`` draws nothing from the core, so the current row missed its
       clock load.
     - Logic clock gated by the kit's clock-gate cell; the current bench takes the
       synthesised logic once the flow exists.
     - ``core_current`` with the gate-level logic.
     - Not built yet (pending). The clock gate is in the RTL.
   * - R12
     - serious
     - Post-trim thresholds fold into a 6 mV window, so a model 0.4 mV off near a code
       boundary misses by 5.6 mV.
     - The model takes its raw threshold and step from a front-end transient and prints
       both codes.
     - ``model_agreement`` row.
     - Not built yet (pending).
   * - R13
     - moderate
     - Hysteresis as a code offset runs out of codes near code 0.
     - Hysteresis, when it comes, shorts a bottom segment of the string while the flag is
       asserted.
     - Model and RTL test over codes 0 to 31.
     - Not built yet (pending).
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
     - Not built yet: the core is not drawn. Schematic sigma 1.20 mV at tt (30 samples).
       Listed in ``signoff/pending``.
