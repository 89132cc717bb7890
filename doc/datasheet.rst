TARMON brown-out monitor
========================

TARMON is a trimmed brown-out monitor hard macro in SKY130 for a power-management chip.
It watches a 3.3 V rail and asserts ``flag`` while the rail is below a falling threshold
of 3.000 V, which production trim places within ±15 mV from -40 to 125 C on a 1.62 to
1.98 V core. A res_high_po string divides the rail by about three, and a 5-bit
transmission-gate mux picks one of 32 taps. A Strong Arm comparator whose input pair
also works as a static preamplifier during precharge compares the tap with the 1.000 V
reference ten million times a second, and a static latch holds each decision on
``flag``. Once asserted, ``flag`` releases only when the rail rises through a second
threshold about 50 mV higher. The trim logic finds the code by a binary search with a
majority of 16 decisions at each step.

Every threshold error in this datasheet is at the rail and after trim, unless it is
marked raw. Offset and noise are at the comparator input; multiply by about three for
the rail.

Block diagram
-------------

::

            vrail                                          vdd
              |                                             |
        +-----+------+  tap (1 pF)   +-----------------+  outp  +-------------+
        |  divider   |-------------->| comparator      |------->| out_latch   |---+---> flag
        |  one-level |               | (static preamp  |------->| detectors,  |   |
        |  32:1 mux  |  ref (1 pF)   |  Strong Arm)    |  outn  | reset-hold, |   |
        |  + twin    |-------------->|                 |        | core check  |   |
        |  R_h, S_h  |<--------------------------------------------------------- flag
        +-----+------+               +--+----------+---+        +------+------+   |
          ^   |   ^ ^                   |          | tail              |          |
    code[4:0] vss vref trim_run   clk --+    +-----+-------+           |          |
          |                                  | tail_mirror |<-- ibias  |          |
   +------+--------+                         +-------------+                      |
   | tarmon_trim   |<---------------------------------------------------------- flag
   | search, votes |--> trim_code[4:0], trim_done
   +---------------+<-- clk, rst_n, trim_run, code_in[4:0]

The reference reaches the comparator through a twin of the tap's network (one
always-on mux gate, a resistor of the string's own units equal to the tap's Thevenin
resistance of about 89 kohm, and an equal capacitor), so the charge that each clock
edge kicks into the two inputs stays common-mode as far as the two networks match.

Pins
----

.. list-table::
   :header-rows: 1
   :widths: 22 12 18 48

   * - Pin
     - Direction
     - Level
     - Function
   * - vrail
     - input
     - 0 to 3.6 V
     - monitored rail, top of the divider
   * - vdd, vss
     - supply
     - 1.62 to 1.98 V
     - core supply and ground
   * - vref
     - input
     - 1.000 V
     - reference, source impedance up to 10 kohm with 2 pF
   * - ibias
     - input
     - 1 uA
     - bias current into the pin, mirrored to the comparator's static tail
   * - clk
     - input
     - core
     - 10 MHz, 50 % duty; low is precharge, high is evaluation
   * - rst_n
     - input
     - core
     - trim logic reset, active low
   * - trim_run
     - input
     - core
     - high starts and holds the trim search, and turns hysteresis off
   * - code_in[4:0]
     - input
     - core
     - trim code in normal operation
   * - flag
     - output
     - core
     - asserted when the rail falls below the falling threshold, released when it rises
       through the rising one
   * - trim_code[4:0], trim_done
     - output
     - core
     - search result and its strobe

Operating conditions
--------------------

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Parameter
     - Min
     - Typ
     - Max
   * - core supply vdd
     - 1.62 V
     - 1.80 V
     - 1.98 V
   * - junction temperature
     - -40 C
     - 27 C
     - 125 C
   * - rail vrail (healthy)
     - 
     - 3.30 V
     - 3.60 V
   * - reference vref, present before vdd reaches 0.9 V
     - 
     - 1.000 V
     - 
   * - bias current into ibias
     - 
     - 1 uA
     - 
   * - clock frequency
     - 
     - 10 MHz
     - 
   * - flag load
     - 
     - 20 fF
     - 

The characteristics below are simulated at three corners: tt (typical process, 1.80 V,
27 C, healthy rail 3.30 V), ss_cold (slow, 1.62 V, -40 C, resistors and capacitors high,
3.15 V) and ff_hot (fast, 1.98 V, 125 C, resistors and capacitors low, 3.60 V). Every
bench feeds the rail and core through 1 ohm, vref through 10 kohm with 2 pF, the clock
through 50 ohm with 1 ns edges and ibias from a 1 uA source with 10 Mohm and 1 pF across
it.

Electrical characteristics
--------------------------

Figures marked CI come from ``signoff run`` in the CI run of ``.ci/run`` named in the
README's results, on Magic's extraction of the four drawn leaves (extracted), or on the
schematic leaves where the table says so. Figures marked model come from ``tarmon/model.py`` with parameters from
block runs at the same corner. Limits are the specification's.

.. list-table::
   :header-rows: 1
   :widths: 34 12 11 11 11 9 12

   * - Parameter
     - Netlist
     - tt
     - ss_cold
     - ff_hot
     - Limit
     - Source
   * - threshold error after trim, 8 mismatch samples, five supply and temperature points each
     - extracted
     - -2.1 to +4.3 mV
     - -3.3 to +3.1 mV
     - -3.3 to +4.6 mV
     - ±15 mV
     - CI, trimmed_error
   * - rising less falling threshold after trim, the same samples at 27 C and 1.8 V
     - extracted
     - 48.2 to 52.0 mV
     - 47.7 to 51.8 mV
     - 48.3 to 52.2 mV
     - 35 to 65 mV
     - CI, hysteresis
   * - rising less falling threshold after trim, nominal part, five points
     - extracted
     - 48.6 to 49.6 mV
     - 48.5 to 49.4 mV
     - 48.3 to 49.7 mV
     - 35 to 65 mV
     - CI, hysteresis_points
   * - raw trip error at code 16, and release error against the nominal rising threshold (raw)
     - extracted
     - +3.9, +14.1 mV
     - +1.9, +12.1 mV
     - +7.9, +14.1 mV
     - ±96 mV
     - CI, function
   * - raw threshold at code 16, 27 C and 1.8 V (raw)
     - extracted
     - 3.0063 V
     - 3.0054 V
     - 3.0070 V
     - 
     - CI, model bench
   * - trim step at the rail, mean of 31
     - extracted
     - 6.00 mV
     - 6.07 mV
     - 5.92 mV
     - 5.82 to 6.18 mV
     - CI, trim_step
   * - flag delay after a 1 V/us fall from the corner's healthy rail, worst of four clock
       phases, with 15 mV of trimmed error
     - extracted
     - 272 ns
     - 272 ns
     - 249 ns
     - ≤ 400 ns
     - CI, flag_delay
   * - power-up: flag release less the core check's release, healthy rail
     - extracted
     - 50.6 ns
     - 49.0 ns
     - 39.3 ns
     - ≥ 0
     - CI, powerup_hold
   * - offset sigma before trim, 30 samples
     - extracted
     - 1.78 mV
     - 1.77 mV
     - 1.83 mV
     - ≤ 4 mV
     - CI, offset_sigma_extracted
   * - input noise, estimate from .noise in precharge
     - schematic
     - 0.19 mV
     - 0.13 mV
     - 0.28 mV
     - ≤ 0.6 mV
     - CI, noise
   * - rail current
     - extracted
     - 8.27 uA
     - 
     - 
     - ≤ 10 uA
     - CI, rail_current
   * - core current, trim logic idle and searching
     - extracted, logic as kit cells
     - 10.45, 16.28 uA
     - 
     - 
     - ≤ 30 uA
     - CI, core_current
   * - model falling threshold less transistors' after trim, five points
     - model, extracted
     - -0.19 to -0.02 mV
     - -0.17 to +0.16 mV
     - -0.37 to +0.33 mV
     - ±3 mV
     - CI, model_agreement
   * - model rising threshold less transistors' after trim, five points
     - model, extracted
     - -0.30 to +0.38 mV
     - -0.11 to +0.23 mV
     - -0.24 to +0.58 mV
     - ±3 mV
     - CI, hysteresis_agreement
   * - flag edges after the first assertion, rail held 1, 3 and 10 mV above and below the settled trip for 50 cycles
     - extracted
     - 0
     - 0
     - 0
     - 0
     - CI, chatter_near_trip, chatter_far
   * - wrong flag events on each change of mode
     - extracted
     - 0
     - 0
     - 0
     - 0
     - CI, mode
   * - core check release, engage
     - extracted
     - 1.456, 1.402 V
     - 1.455, 1.401 V
     - 1.458, 1.405 V
     - 1.40 to 1.50 V (release)
     - CI, check_release in ``signoff/core.toml``
   * - trim logic after place and route, setup and hold slack at the kit's slow and fast
       Liberty with 5 % derate, routing violations
     - routed
     - 45.192, 0.257 ns, 0
     - 
     - 
     - ≥ 0 ns, 0
     - CI, flow_slack, flow_violations
   * - trim logic against the model, mismatches; outputs unknown after reset
     - RTL
     - 0; 0
     - 
     - 
     - 0; 0
     - CI, logic_bench, logic_reset

Normal operation
----------------

While ``trim_run`` is low, ``code`` follows ``code_in`` and the trim logic's clock is
gated off by the kit's clock-gate cell. The logic then adds about 0.1 uA to the core
current, mostly the clock-gate cell's own clock input. The threshold
of code c is 3.000 V + (15.5 - c) x 6 mV, so the 32 levels sit half a step off the
target and span ±93 mV, and any raw error within ±96 mV trims to within ±3 mV.

During precharge (clock low) the input pair carries the mirrored static tail of 4 uA
into its clocked resistive loads, so nodes P and Q hold an amplified copy of tap less
reference when evaluation starts. In evaluation (clock high) the clocked tail adds the
dynamic current and the latch regenerates. The out_latch sets ``flag`` when outp falls
and clears it when outn falls, and holds it through precharge and through any cycle in
which neither output makes a full decision. ``flag`` therefore changes within the
evaluation phase of the first decision after a crossing, and the logic samples it at the
next rising clock edge.

A crossing is seen after the wait for the next evaluation, the lag of the tap network and
the decision itself. The lag builds up over the first few hundred ns of a fall, so at the
slow corner a fall that starts higher in the rail range than the corner's healthy rail
gives a longer delay than the row's. This follows from the tap network's time constant;
no bench of the project runs a fall from above the healthy rail. At 1 V/us the flag delay
depends on where the crossing falls in the clock period (``doc/flag_delay.png``).

.. image:: flag_delay.png

Hysteresis
----------

While ``flag`` is asserted in normal operation, an NMOS switch S_h (10/0.15 um in two
fingers) shorts a segment R_h of 3.35 kohm at the foot of the string. The divider's
``hyst`` node drives S_h and is ``flag`` and not ``trim_run``, made by an inverter and a
NOR gate on the core inside the divider. Shorting R_h takes the same share r of the
string at every code, so a tap ratio k falls to (k - r)/(1 - r), and the rail must rise
by about 50 mV more before the tap reaches the reference again. A filler segment makes R_h
up to two string units, so the falling thresholds and their trim are as they would be
without it. R_h is sized for 50 mV at code 16 with the switch's on-resistance at tt, and
the step shrinks as the code rises, because R_h is a larger share of the string below a
lower tap.

The rising threshold less the falling one at the rail, from operating points of the
divider with the flag low and high (``divider_op`` in the CI run named in the README,
extracted divider), and the share of R_h that S_h's on-resistance leaves in circuit:

.. list-table::
   :header-rows: 1
   :widths: 40 20 20 20

   * - Figure
     - tt
     - ss_cold
     - ff_hot
   * - hysteresis, code 0
     - 54.31 mV
     - 54.46 mV
     - 53.64 mV
   * - hysteresis, code 16
     - 50.17 mV
     - 50.26 mV
     - 49.60 mV
   * - hysteresis, code 31
     - 46.43 mV
     - 46.47 mV
     - 45.95 mV
   * - S_h in parallel with R_h, share of R_h
     - 2.2 %
     - 2.0 %
     - 3.3 %

.. list-table::
   :header-rows: 1
   :widths: 40 12 48

   * - State
     - hyst
     - Threshold in force
   * - normal operation, flag released
     - low
     - falling threshold, trimmed
   * - normal operation, flag asserted
     - high
     - rising threshold
   * - power-up hold
     - high
     - rising threshold
   * - trim search (trim_run high)
     - low
     - falling threshold, so that each of the 16 votes is a fresh decision

Each switching of S_h moves the tap about 17 mV at the input away from the threshold, in
the direction that confirms the decision that caused it, and the tap settles with its own
time constant. The ``mode`` bench shows each change of mode with the code pins at 16 and
no logic. In the CI run, at tt, ss_cold and ff_hot, a dip below the falling threshold
in the search released the flag 2.3, 2.3 and 2.3 cycles after the rail returned 20 mV
above it. After ``trim_run`` fell with the flag asserted, the flag held through all 20
cycles at 25 mV above the falling threshold and released 2.3, 2.3 and 1.3 cycles after
the rail reached 75 mV above it.

The plot shows both thresholds after trim over temperature for the nominal part at each
corner (``model`` bench, which trims the nominal part with the transistors), and each
trim sample's thresholds at 27 C and 1.8 V (``trim`` bench, eight samples a corner), all
from the run on commit 1341291, with the core extracted and the divider and out_latch
schematic. The plot was not remade after the drawing.

.. image:: thresholds.png

Trim procedure
--------------

The part is trimmed once, at 27 C and 1.8 V.

1. Hold vrail at 2.997 V, half a step under 3.000 V, with the clock running and rst_n
   high.
2. Raise ``trim_run``. From the top bit, each step sets its bit on ``code``, waits 8
   cycles for the tap to settle, counts the flag over the next 16 decisions, and keeps
   the bit when 9 or more say that the rail is below the threshold. A tie clears it.
3. After 120 cycles ``trim_code`` holds the result and ``trim_done`` rises. ``code``
   keeps the result while ``trim_run`` stays high.
4. Store ``trim_code`` and drive it on ``code_in``, then lower ``trim_run``.

The search votes with hysteresis off. Near its threshold the part then decides in an
alternating pattern, and the kick residue that the two input networks keep depends on
those decisions. For the nominal part at tt, 9 of 16 votes assert up to 3.00173 V, while
the falling threshold that the part shows in use, from a released flag, is 3.00239 V (a
scratch run of both reads in one transient, extracted core, divider and out_latch
schematic). A code is therefore kept
only when its falling threshold lies about 0.66 mV above the trim rail, and the trimmed
falling threshold at 27 C falls within about -2.3 to +3.7 mV of 3.000 V rather than ±3 mV.
The eight samples a corner of the CI run lie within -2.3 to +2.9 mV there, with means of
+1.34, +0.28 and +1.32 mV at tt, ss_cold and ff_hot. A trim rail about 0.3 mV lower
would centre the window. The trim procedure keeps 2.997 V, and the error budget holds
the shift.

The flag is sampled on the rising clock edge one cycle after the decision that made it.
Lowering ``trim_run`` clears the search state and ``trim_done`` and keeps ``trim_code``;
the next rise starts a whole new search. A search interrupted by ``trim_run`` or by
``rst_n`` leaves nothing behind that the next search uses.

Power-up behaviour
------------------

The out_latch holds ``flag`` asserted while the core is too low for the comparator to be
trusted. A ratio core check compares 20/29 of vdd (20/28 once released) with vref and
releases the hold at 1.455 V of core with about 50 mV of hysteresis (``release`` bench
in ``make design``, tail mirror extracted, 1.455 to 1.457 V over the three corners). The flag then stays asserted until the first
valid decision. On a 10 us core ramp from 0 V, the flag is held from 0.9 V of core until
that decision at every corner. With a healthy rail the flag falls within that decision,
and with a low rail it never falls. The hold needs vref at 1.000 V before the core
reaches 0.9 V. Without the reference the hold releases early, and the flag can fall with
the rail below the threshold. This follows from the core check's ratio; no bench of the
project powers up with vref late.

The hold asserts ``flag``, so ``hyst`` rises with the core and the rising threshold is in
force from the start. A part that powers up with the rail between the two thresholds
therefore keeps ``flag`` asserted after the hold releases, until the rail rises through
the rising threshold. With the rail 25 mV above the falling threshold, the ``mode`` bench
saw the flag stay asserted for 4.8, 3.9 and 5.6 us after the hold released at tt,
ss_cold and ff_hot, to the end of its run.

Trimmed population
------------------

The spread of trimmed parts comes from the model, which draws 10,000 parts a corner
with a fixed seed (``make population``). Each part takes an input offset from a normal
distribution with the extracted core's offset sigma at that corner (1.78, 1.77 and
1.83 mV, from the 30-sample run of the core's offset bench in the same target), runs the
search at 2.997 V with its 16 votes drawn from the binomial distribution that the
comparator's noise sets, and is then read at the five supply and temperature points.
The model's parameters come from the ``model`` bench at each corner: the divider ratio of
every code at -40, 27 and 125 C, the bare core's offset at the five points, the noise
estimate with the kT/C of the two 1.3 pF input networks (0.156, 0.143 and 0.172 mV at
the input), the raw threshold at codes 16 and 17 from a transient of the front end at
27 C and 1.8 V, and the kick residue of code 16 at the five points. Every part carries
the nominal part's drift.

The table gives the mean, sigma and extremes of the threshold error in mV at each point.
The model's columns come from ``make population`` and the transistor trim of 30 mismatch
samples at tt beside them from ``make trim-population`` (extracted core, divider and
out_latch schematic), both run at commit 1341291 with the population step of the
Makefile's recipe, before the drawing.

.. list-table::
   :header-rows: 1
   :widths: 16 21 21 21 21

   * - Point
     - model tt
     - model ss_cold
     - model ff_hot
     - transistors tt, 30 samples
   * - 1.80 V, 27 C
     - +0.09, 1.75, -3.29 to +3.40
     - +0.07, 1.74, -3.34 to +3.46
     - +0.06, 1.73, -3.41 to +3.36
     - +0.91, 1.92, -2.20 to +3.98
   * - 1.62 V, -40 C
     - -0.14, 1.75, -3.51 to +3.17
     - -0.32, 1.74, -3.72 to +3.08
     - -0.69, 1.73, -4.15 to +2.61
     - +0.41, 1.90, -2.34 to +3.28
   * - 1.62 V, 125 C
     - +1.24, 1.75, -2.13 to +4.56
     - +1.22, 1.74, -2.19 to +4.62
     - +0.53, 1.73, -2.94 to +3.83
     - +1.93, 1.98, -1.55 to +5.58
   * - 1.98 V, -40 C
     - -0.54, 1.75, -3.91 to +2.77
     - -0.81, 1.74, -4.21 to +2.58
     - -0.58, 1.73, -4.04 to +2.72
     - +0.25, 2.00, -2.91 to +3.19
   * - 1.98 V, 125 C
     - +1.24, 1.75, -2.13 to +4.56
     - +1.18, 1.74, -2.23 to +4.58
     - +1.04, 1.73, -2.42 to +4.35
     - +1.87, 1.89, -1.55 to +4.92

The trimmed error is mostly the quantization of the 6 mV step, which alone gives a
uniform spread of ±3 mV with a sigma of 1.73 mV. The model's sigma agrees with that, and
its extremes stay within -4.21 to +4.62 mV at every corner and point. The 30 transistor
samples have a sigma of 1.89 to 2.00 mV and extremes of -2.91 and +5.58 mV. Over -40 to
125 C their mean moves by 1.52 mV at 1.62 V and 1.62 mV at 1.98 V, and the model's at tt
by 1.38 and 1.78 mV. Most of this drift is the kick residue of the two input networks,
which the model reads at the five points. The transistors' mean lies about 0.8 mV above
the model's at every point, because the search keeps a code only 0.66 mV above the trim
rail (see Trim procedure), which the model's search does not carry.

The rising threshold less the falling one has, in the model, a mean of 48.6 to 49.8 mV
and a sigma of 0.15 mV at every corner and point. The model gives every part the same
divider, so the sigma comes from the spread of codes alone. The 30 transistor samples,
whose resistors carry their own mismatch, spread from 47.4 to 50.3 mV at 27 C and 1.8 V
with a sigma of 0.79 mV.

The model row takes its raw threshold from the front end rather than from the bare core,
because the kick residue of the two input networks moves the threshold by about 10.5 mV at
the rail at tt (3.0063 V from the front end against about 2.9958 V from the bare core's
offset of -0.28 mV, ``model`` bench in the CI run named in the README, extracted). With the bare core's offset in its place (``make model-bare``, run
before the divider was drawn, when the residue moved the threshold by 6.5 mV), the model
picked code 15 where the transistors trimmed to code 16. Its post-trim threshold was then
still within -1.16 to +0.28 mV of theirs, because the miss is close to one whole step
(6.14 mV) and folds back into the window. For a part whose trip lies near a code edge,
a far smaller error slips the code, and the threshold then misses by nearly a whole step.

.. image:: trimmed_threshold.png

.. image:: population.png

Comparison with a conventional Strong Arm
-----------------------------------------

The comparator's input pair works as a static preamplifier during precharge, as in "An
Improved Strong Arm Comparator With Integrated Static Preamplifier". To see what this
buys here, the offset and noise benches were run on a conventional Strong Arm of the same
input pair, latch, reset devices, clocked tail and sizes, without the static tail and the
resistive loads (``xschem/strongarm_plain.sch``, ``make comparison``, schematic, 30
samples for offset). The ``noise`` row's ``.noise`` needs current in the pair during
precharge, so both cells are compared on a transient estimate of the noise at the
decision, in which every device carries a seeded source of its own thermal noise.

.. list-table::
   :header-rows: 1
   :widths: 36 16 16 16 16

   * - Figure (schematic, make comparison)
     - This comparator
     - Conventional
     - Ratio
     - Paper's ratio
   * - offset sigma, tt, ss_cold, ff_hot
     - 1.53, 1.50, 1.63 mV
     - 1.96, 1.96, 1.97 mV
     - 0.78, 0.76, 0.83
     - 0.66
   * - noise at the decision, transient estimate, tt, ss_cold, ff_hot
     - 0.203, 0.146, 0.287 mV
     - 0.405, 0.343, 0.583 mV
     - 0.50, 0.43, 0.49
     - 0.72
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

The paper reports 33.8 % less offset sigma and 28.5 % less noise than its conventional
Strong Arm, post-layout in 55 nm at 1 V and 2 GHz with both sized for equal delay. Here
the noise estimate halves, more than the paper's improvement. The 50 ns of precharge at
10 MHz let the static gain reach 9.8 at tt (``noise`` bench), where the paper's P - Q
reached about 2.4 times the input. Over 30 samples the offset sigma falls by 17 to 24 %,
which that many samples cannot tell from none. Over 200 samples at tt (``signoff sim``
with ``--samples 200``, schematic, outside CI) the sigmas are 1.594 and 1.798 mV, a ratio
of 0.887 with a 95 % interval of 0.772 to 1.020. The comparator's offset is about 11 %
lower, and even 200 samples do not resolve that from no improvement. Both cells share the
input pair, which is sized for 1.5 mV and dominates the offset. The static tail costs
about 2.3 uA of core current. In the conventional cell P and Q overshoot the core by up
to 1 V for about 0.3 ns at the clock edge (2.68 V at tt, ``plain_step``). The input pair
turns on from below threshold while P and Q float, and the kit's quasi-static charge
model takes 40 % of its new channel charge from the drains. The cell is right, and its
figures stand. The design review has the method and its checks.

Layout
------

All four analog leaves are drawn by short Magic scripts that place the kit's device
generators at fixed coordinates and join them with straight wires. The comparator and
tail mirror come from ``layout/core.tcl``. The out_latch (``layout/out_latch.tcl``) and the
divider (``layout/divider.tcl``, with its MOS cell from ``layout/divider_devices.tcl``) take
every device's size and terminal nets from the device table of the generator that writes
their schematic (``--table``), so a change in the generator reaches the layout. DRC (the
kit's KLayout deck and Magic's full rules), LVS in netgen and extraction pass for all
four in ``signoff run signoff/core.toml``. The top cell that joins the leaves and the trim
logic's placement beside it are not drawn.

.. list-table::
   :header-rows: 1
   :widths: 16 20 12 52

   * - Leaf
     - Outline
     - Area
     - Arrangement
   * - comparator
     - 22.4 by 73.8 um
     - 1654 um2
     - input pair in eight fingers, ABBA over BAAB, with tied-off end dummies; load
       resistors as interdigitated strips with end dummies; two anti-parallel MIMs
       between P and Q
   * - tail_mirror
     - 45.2 by 22.9 um
     - 1034 um2
     - one row of mirror units and one of cascodes in the same order with a dummy at
       each end; R0 in ten segments; decoupling MIMs over the devices
   * - out_latch
     - 35.8 by 74.6 um
     - 2672 um2
     - the core check's 29 units of 70 um in one array of 31 strips, the 9 upper units
       spread symmetrically among the 20 lower ones, a dummy at each end; a logic column
       beside it in which the two detectors are mirror images about the line between
       their rows and the check's pair and loads sit side by side about one axis
   * - divider
     - 86.3 by 180.8 um
     - 15601 um2
     - a column of 44 device rows (predecode below, one row a code above, with the select
       gates, the mux pair in an n-well on tap and the twin gate with its 62 dummies in an
       n-well on ref); the 31 trim steps and Rfill in 16 rows of two strips between dummy
       rows, each row level with its node pins; the string's 210 units in two columns
       beside them, the top of the string above its foot, and the twin string's 48 units
       beside the ref well, every column with end dummies; Ctap and Cref side by side
       over their pins

The areas are from ``signoff run signoff/core.toml`` in the CI run named in the README.
The four leaves hold 20,961 um2.

The macro has these views:

.. list-table::
   :header-rows: 1
   :widths: 18 42 40

   * - View
     - Source
     - Made by
   * - schematic
     - ``xschem/*.sch``; ``divider.sch`` and ``out_latch.sch`` are generated
     - ``xschem/make_divider.py``, ``xschem/make_out_latch.py``
   * - SPICE
     - ``build/xschem/*.spice`` with ``spice/tarmon_core.spice`` and ``spice/tarmon.spice``
       above the leaves
     - ``make netlists``
   * - GDS
     - ``build/layout/*.gds``, one a leaf
     - ``make layout`` from ``layout/*.tcl``
   * - extracted
     - the flat netlist of each leaf with its wiring capacitance, which every row but
       noise simulates
     - signoff's extraction of the GDS (Magic), matched by netgen
   * - model
     - ``tarmon/model.py`` with parameters from the model bench
     - ``signoff sim signoff/tarmon.toml model``, ``make population``

.. image:: core_layout.png

Limitations
-----------

The leaves are extracted one by one, so the wiring between them (tap and ref from the
divider to the comparator, outp and outn, the tail, flag) is not in any figure. The top
cell and the trim logic are not drawn. The noise figures are estimates, because ngspice
has no periodic noise analysis and its devices are silent in transient.

The model's drift over temperature comes from the bare core, the divider ratios and the
kick residue of code 16, and its population gives every part the nominal part's drift and
divider. Its search decides at the falling threshold from a released flag, about 0.66 mV
above where the transistors' votes reach 9 of 16, and its spread of the hysteresis leaves
out the mismatch of R_h and the string.

In the current bench the trim logic is the routed netlist in the kit's standard-cell
subcircuits with the extracted wire capacitance of each net. The cells' own netlists
carry no junction areas or internal wiring, so the current while searching is a low
estimate.

When ``trim_run`` rises, ``code`` shows ``trim_code`` until the first clock edge of the
search, for up to one period. The 8 settling cycles of the first step cover it.

The search votes with hysteresis off, where a part near its threshold decides in an
alternating pattern, while in use the falling threshold is met from a released flag.
The kick residue differs between the two histories, so the trimmed falling threshold
leans positive by about 0.7 mV at 27 C (see Trim procedure).
