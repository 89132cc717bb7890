Design failures
===============

Each failure met while building TARMON, with its cause and its fix. Every figure is from a
simulation in ngspice, run with ``signoff sim signoff/tarmon.toml BENCH`` for the bench
named in the note, or from a scratch deck where the note says so. Figures are schematic
unless the note names the extracted core.

Divider
-------

Threshold drift at 125 C from mux leakage
   With a 2 um mux nfet, the junction leakage of the 32 string nodes (about 25 pA each)
   loaded the string and moved the threshold by +0.44 mV at the rail at 125 C. The nfet
   was cut to 0.42 um and the off-gate load was repeated on the twin node with dummy
   gates, after which the drift over temperature was 0.05 mV or less (``divider_op`` at
   the three corners).

Decoder leakage at ff, 125 C
   With L = 0.15 um logic the decoder drew 2.9 uA from the core at ff_hot, from about
   140 devices that are off. At L = 0.35 um it draws 3.5 nA (``divider_op``, ff_hot).

Clock kick not common-mode
   The reference node lacked the junction, overlap and n-well load of the 31 off mux
   gates on the tap, so the two inputs saw different kicks and left -2.15 mV of tap less
   reference at the decision instant. Dummy off gates, an equal n-well and an equal wire
   load on ```ref``` brought it to +0.71 mV, in a scratch deck whose stand-in pair had its
   source and drain pulsed at 10 MHz. With the real comparator, ``residue`` gives -1.7 mV
   at code 16 at tt, which trim removes; its drift is in the design review.

Mux resistance read as noise
   Reading the path resistance from an operating point with a 1 nA test current gave a
   drop of a few microvolts, close to ngspice's vntol, and figures that did not vary
   smoothly with code. The ``mux`` bench takes a ``.tf`` transfer resistance instead.

Operating point with the flag held
   With hysteresis, the operating point of a bench at a fixed rail can come up with the
   flag asserted and the foot of the string shorted, and the bench then sees the rising
   threshold. In a scratch copy of ``residue`` at tt with trim_run low, tap less reference
   at the operating point was -17.0, -16.2 and -15.5 mV at codes 0, 16 and 31, against
   +0.15, +0.14 and +0.14 mV with trim_run high. The residue figures hid the step (-1.83,
   -1.75 and -1.63 mV against -1.84, -1.77 and -1.64 mV), because the deck subtracts the
   operating point's difference. Benches that hold the rail near the trip now hold
   trim_run high, every carried falling read first lifts the rail until the flag
   releases, and the ``mode`` bench starts 20 mV above the falling threshold.

Comparator and tail mirror
--------------------------

Latch offset
   With minimum-size M3 to M6 the latch added up to 3 mV of input-referred offset in one
   sample, because their threshold mismatch of 12 to 21 mV is divided only by the
   preamplifier gain (scratch 8-sample run at tt). At 2/0.5 um they add about 0.35 mV
   sigma in the same kind of run, and the decision delay stays near 1 ns
   (``comparator_step``).

Noise bandwidth
   With only about 10 fF on P and Q the preamplifier's noise bandwidth was 85 MHz and
   the input-referred estimate 0.28 mV at tt (``noise``). An 8 fF MIM capacitor from P
   to Q brought it to 0.19 mV with the settling constant still under 10 ns
   (``comparator_step``).

Kick on the mirror's bottom gates
   When the tail node falls to ground in evaluation, the four tail devices enter triode
   and pull charge from their common gate, a 25 mV kick that swung the aux current from
   0.6 to 1.8 uA. A 1 pF MIM capacitor on that gate reduced the ripple to about 15 %
   peak to peak (``mirror_sweep``).

Gain lost to the bias source's shunt
   The bench's 10 Mohm across the bias source takes 7.5 % of the 1 uA, so the static
   tail is 3.7 uA and the gain at tt fell to 9.0. R1 and R2 were raised from 200 to
   220 kohm, which restored 9.76 (``comparator_step``, tt).

Threshold read before the input networks settled
   The trim and chatter benches started every bisection step from an operating point and
   read decisions 3 and 4, while the clock kick left in the input networks settles by
   about 0.6 a cycle. Their thresholds came out about 1 mV at the rail below the one the
   running part shows at decision 30 (``settling``, tt and ss_cold). The searches now
   carry one transient and hold each new level until a step of its size has settled, so
   the read lands within 0.1 mV of the 30-cycle read at both corners. At 0.2 mV of
   resolution the rounding alone left -0.13 mV at ss_cold, so the trim search now stops
   at 0.1 mV.

P and Q overshoot in the conventional cell
   In the conventional Strong Arm of the comparison, P and Q rise to 2.68, 2.40 and
   2.82 V at tt, ss_cold and ff_hot for about 0.3 ns after the clock rises
   (``plain_step``). The input pair turns on from below threshold while P and Q float,
   and the kit's quasi-static charge model (xpart = 0) takes 40 % of the new channel
   charge, about 10 fC, from the drains, which hold about 10 fF. In scratch copies of
   those runs the peak fell to 1.83, 1.64 and 2.02 V once the pair's channel charge went
   wholly to its source, while zero junction areas, zero overlap in S1 and S2, or the
   latch NMOS gates held at the core each left it within 0.03 V at tt, so neither the
   junction areas nor bootstrapping through the latch is the cause. With zero junction
   areas the peak reaches 3.10 V at ff_hot, because S1's drain junction no longer clamps
   P. The cell is wired and sized as intended and was left unchanged, since the decision
   delay moves by under 20 ps without the overshoot. The comparator takes the same kick,
   from 1.33 to 1.72 V at tt (scratch copy of ``comparator_step``), and stays below the
   core only because its loads hold P lower.

Output latch
------------

Hysteresis of the core check at sf_cold
   At sf_cold (sf, 1.62 V, -40 C) the check released at 1.488 V and engaged at
   1.473 V, a hysteresis of 15 mV against about 50 mV elsewhere (``release``, crossings).
   The first stage compared correctly, but its lvt pair held the bias node near 0.46 V,
   so the drain on the tap side could not fall below about 0.47 V, and ``Mready``, a
   standard pfet whose threshold is 1.11 V there, could not beat its sink until the core
   itself was high enough. A standard-vt pair of the same area (2/2 um) puts the bias
   node near 0.35 V, and the check now releases at 1.455 V and engages at 1.405 V at
   sf_cold, with 50 to 52 mV of hysteresis at every corner and crossing. An lvt
   ``Mready`` was tried and rejected, because the starved first stage then released the
   hold at 0.77 V on the cold power-up ramp.

Core check released with no bias current
   The second-stage pull-up was a pfet_01v8 at L = 0.15 um, whose off leakage of about
   10 pA outran the pull-downs, so the check released at 1.72 V with no bias. At
   L = 0.35 um, with lvt leakage defaults on the first-stage output and on ``ready``, the
   check holds with no bias at every corner (``release``).

Engage too early at ss_cold
   The second-stage pull-up at 1/0.5 um was too weak at about 1 V of gate drive, and the
   hysteresis shrank to 35 mV. At 2/0.35 um with the sink cut to an eighth of the
   reference-side current it is 48 to 52 mV (``release`` at the three corners).

Flag late on the cold power-up ramp
   Below about 0.6 V of core at -40 C nothing conducts more than the ramp couples in, so
   ``ready`` rode up with the core and the flag passed half the core only at 0.77 V. Three
   14 fF MIM capacitors tie the hold nodes to their hold levels and an lvt pull-up on the
   flag driver brings the flag above half the core from 0.55 V (``release``, ss_cold).

Pending decision taken at release (ff_hot)
   In ``powerup`` at ff_hot the core check released 15 ns into an evaluation whose healthy
   decision was already on the comparator outputs, and the flag fell 0.9 ns before the
   release crossed half the core: a hold margin of -0.88 ns (``signoff run``). The release
   now waits for a precharge, when both comparator outputs are high, so only a decision
   started after it can clear the flag. The margin at ff_hot is +50.8 ns in the CI run
   kept in ``ci_output.txt``.

Layout
------

Empty GDS from a second layout run
   Magic's ``load`` read back the ``.mag`` that the previous run had saved, whose
   generated device cells had never been written, and the GDS came out with no shapes.
   Each leaf's section now deletes its old ``.mag`` before loading it.

Sizes halved to integers
   In the out_latch and divider scripts Tcl's ``expr`` divided integer sizes from the
   device table as integers. A device of L = 1 um put its source and drain vias onto its
   gate, and S_h's half finger came out 2 um in place of 2.5 um, so its gate contact's
   metal 1 touched its drain and source and shorted S_h to vss (a netgen run on the
   divider without its decoder). Every size is now read as a real number.

Wells and taps on the wrong rows
   The first out_latch drew its n-taps under the nmos rows, and Magic found 72 diff/tap.10
   errors. p-taps now sit under the nmos and n-taps under the pmos. In the divider's
   select rows the pfet generator draws its n-well 0.5 um past its gate contact, which
   left the nmos and pmos poly contacts of each column 0.265 um apart (423 li and licon
   errors). The pmos is now drawn without a contact and its poly gate is carried to the
   nmos contact.

Metal spacing and area at vias
   Via pads centred on gate contacts came within 0.115 um of the source and drain
   contacts (met1.2), metal 4 ended flush with via3 (via3.5), a MIM's bottom-plate via2
   landed inside the capacitor (met3.6), metal 3 pads of the tap and ref vias came within
   1.34 um of the MIMs (capm.11 and capm.2b_a), and a 0.4 um metal 3 wire met a 0.5 um
   pad with a notch (met3.2). Gate lanes now start beyond the highest gate contact, metal
   4 runs 0.2 um past its vias, the plate's via sits between the capacitor and its
   contacts on a 0.5 um pad, the caps sit 0.95 um higher, and that wire is 0.5 um wide.
   Seven input pins of the divider began as 0.1 um metal 2 slivers (m2 width and area),
   and the hyst and flag pins sat 0.455 um apart (m2.2). The pins are now full-width lanes
   about 0.9 um apart.

Nets merged or left open in the divider
   Four LVS faults were found before the divider matched. The metal 4 wires of tap and ref
   crossed because the two caps stood in the opposite order to their pins, which merged
   the two nets. The foot via on Rfill's outer head sat on node0's metal 2 wire and merged
   node0 with foot. S_h's drain via landed above the end of the foot wire and left the
   drain open. The tap and ref straps of the mux and twin columns began above row 0 and
   left that row's sources open. The caps now stand over their own pins, the foot via
   sits on the lower part of the head, the foot wire starts at the drain wire's height,
   and both straps reach row 0. Magic also found no substrate tap within 15 um of S_h
   (LU.2), and a tap strip tied to its source now sits beside it.

Fault patch no longer applied
   A reworded comment in ``make_divider.py`` was part of the context of
   ``hyst_ignores_trim_run.patch``, which then failed ``git apply``. The comment was
   restored, and each patch is checked with ``git apply --check`` after a generator
   edit.

Extracted divider doubles the CPU of every macro bench
   With all four leaves extracted the monitor bench took 202 s of CPU at tt against 97 s
   with the divider and out_latch as schematics, the two runs side by side. A trim sample
   took 393 against 195 s and the model bench 350 against 178 s. The out_latch alone
   changes nothing measurable. In scratch copies of the monitor deck, three at a time and
   one thread each, the extracted divider without its 2,427 wiring capacitors took 104 s
   of CPU against 131 s with them, and keeping only the capacitors on the string, node,
   tap, ref and twin nets took 133 s, as much as keeping all. In two earlier trios, whose
   runs used two threads, removing the capacitors of the string's inner nodes saved 19 and
   29 %.
   The kit's resistor model already puts a capacitor at each end
   of every unit, so these nodes were not new states. Set against a pair of the old and
   new decks run side by side (93 and 161 s), the divider's extracted devices without any
   wiring capacitance would cost about 1.4 times the schematic's. That part was not
   traced further. The extraction holds, among others, the 62 dummy gates drawn one by
   one where the schematic held two instances with m = 31. The extraction is signed off
   as Magic gives it, and the time-outs of the benches that hold the divider were raised
   with it (README, Run time).

Bench scripting
---------------

Residue vector lost between analyses
   The 32-code residue deck stored each code's figure after ``destroy all``, by an index
   vector that had lived in the destroyed plot, so every entry kept its initial value
   and the spacing came out as -1 mV. The figure is now stored before the plot is
   destroyed, with the loop counter held in the constant plot.

Carried transient ran past its stop
   In the CI run on a clean clone, the trim search of one sample (ss_cold, sample 7) never
   paused at 5.405 us and ran on to the end of its 200 us transient, so the bench failed
   and cost 17 minutes. The search stopped with ``stop when time = T``, which ngspice
   meets only at a point within a few ulps of T. It now stops at the first point at or
   after T, which lies within one 10 ns step and still in precharge, and the pause is
   checked to lie in that window. The same sample then finished at every point.

Glitch figure taken for a missing unit prefix
   Signoff refused the ``latch_hold`` row at 0.12 mV against a 50 mV bound, taking so
   small a value for a figure printed without its prefix. The glitch really is a tenth of
   a millivolt, so the bench lists ``glitch_mv`` as printed.

ngspice control blocks
   Several figures vanished or runs were voided by the control language: a vector named
   like a circuit node reads the node, a name with a digit after an underscore does not
   print, a string compared with ``if`` raises a warning that voids the run, and a vector
   made with ``let`` in one plot is lost when the next analysis starts. A variable name
   built inside another, as ``$threshold{$code}``, is not expanded either, which voided
   the first ``divider_op`` run with hysteresis. Benches use letter-first names, numeric
   loop cases, explicit plot names, and ``set`` variables read back by literal names.

Late decision read in mid-swing
   In the CI run on a clean clone of 22f1c63, one trim sample (ss_cold, sample 2) stopped
   at 1.62 V, -40 C with a flag of 0.466 V at a read. With 0.34 mV left at the input,
   outp and outn both fell to about 0.6 V, near the NMOS threshold at that corner, and
   hung there for about 30 ns before they parted, so the decision landed 45 to 50 ns
   into evaluation, just before the clock fell. The out_latch then set the flag and held
   it, as it should. The carried reader sampled each decision 5 ns before the clock fell
   and caught the flag in mid-swing. It now samples 4 ns after the clock falls, where the
   latch holds the decision through precharge, as the trim logic sees it at the next
   rising edge. A decision still unresolved when the clock falls is cleared by the reset
   and changes nothing. The same sample then read all five points (scratch run with the
   CI run's header and netlist).

Convergence warning at a new point's first pause
   Every carried search logs "Too many iterations without convergence" once at the first
   pause of each new supply and temperature point, after ngspice has refused that pause's
   breakpoint as lying in the past of the previous point's paused transient. The pause
   itself lands within one step of its time, as the reader checks, and the message shows
   in the passing trim, chatter and model runs of that CI run alike, so it is left as
   seen. Neither its cause in ngspice nor any effect on the transient after it was
   traced.

Samples compared across a netlist change
   The eight trim samples at tt were rerun on the commit before hysteresis to compare them
   part by part with the CI run, and five of the eight trimmed to another code, sample 4
   from 14 to 16. The divider had gained R_h, its filler, S_h and the two gates, and a
   fixed seed deals its mismatch draws to the devices in netlist order, so the same seed
   made different parts. Such runs are compared by their statistics only, and a shift of
   one part's threshold is measured within one netlist.

Out_latch state flips for a nanosecond
   In carried reads at tt, the out_latch's state pair flipped in one time step of 0.3 to
   0.6 ns on a decision of small overdrive that cleared the flag, with neither its set
   nor its clear input active, and was put back by the clear within about a nanosecond.
   The flag showed a 1 ns pulse, once in about 400 cycles, with the largest step at 10 ns
   and again at 1 ns, and with Gear integration. Nothing drives that pair at that instant,
   and at reltol 1e-4 or 3e-4 or trtol 1 the same sequence ran with no short pulse, so
   the flip is numerical (scratch runs of the chatter search and holds). A carried read
   samples each decision 4 ns after the clock falls, about 50 ns after the pulse has
   ended, and never sees it, but the ``chatter`` bench counts every edge, so it ran at
   reltol 3e-4, which cost it 2.8 times the CPU. ngspice takes no change of reltol
   between a ``stop`` and a ``resume``, so the whole bench runs at it.
   In the CI run on a clean clone of c62ef4e, the bench counted two edges at ss_cold,
   1 mV under the trip. A scratch run with the latch's nodes saved showed the state pair
   set for 7 ns in the evaluation of a decision whose outputs hung near 0.6 V, with
   ``set_b``, ``clear_b`` and ``hold_b`` all high, until that decision resolved to a clear
   and cleared it; the next decision set the flag. The same run at reltol 1e-4 counted no
   edge, in 233 s of CPU at ss_cold, so the bench now runs at 1e-4.

Icarus runs once in a process
   In ``d_cosim``, Icarus refuses a second analysis in the same process ("This VVP
   simulation has already run and can not be reused"), even in a newly loaded circuit,
   and its outputs stay at zero. The trim bench therefore loads the search circuit and
   the bisection circuit one after the other into one ngspice, from the same seed, and
   checks with a witness transistor that both drew the same mismatch.

Unknown levels from the input bridges
   With in_low below in_high, the adc_bridge passes an unknown between them, and the
   kit's clock-gate model took the clock's edge into the unknown as a rising edge, so the
   search started one cycle early. The bridges now switch at half the core with no
   unknown band.

CI past its landing limit on a slow host
   A clean clone of 436e7e1, run as CI runs it on a host where the monitor bench at tt
   took 265 s of CPU against 81 s on the host of the kept run, failed after 103.6
   minutes: every model run passed its 30-minute time-out, so model_agreement,
   hysteresis_points and hysteresis_agreement had no figure. A trim sample there took
   908 s, 3.4 times the monitor bench. A read's decisions cost what any cycle of the
   macro costs, so the cost lay in the number of cycles that the bisection took, about 90
   a falling point, and in the search's time points (next note). Threshold reads now hold
   a settled start and ramp the rail through the trip, the model's residue runs take 2 ns
   steps, the offset reads start from a 6 mV bracket, and every bench's time-out is at
   least four times its longest run on such a host. CI prints the monitor bench's CPU as
   its unit and its own wall time in it. A faster search, at trtol 7, was tried and
   dropped (next note). The run still took 17.0 units on a clean clone of 5b788be. The
   search now runs at trtol 7 with a check of its codes (notes below), the current bench
   on klu, the falling bench's slow ramp over 100 mV in place of 200 mV, ``make`` runs
   the logic's flow beside the monitor bench and ``make test`` runs the tests beside both
   configurations, the core's at nice 10; the run on af85e07 took 14.4 units. In that run
   the chatter and mode benches took 413 and 79 s, so that their time-outs were only 3.6
   and 3.8 times those runs on a host three times slower; they were raised to 85 and 25
   minutes, the mode bench's after it took 94 and 98 s in the CI runs of 6c35311 and
   4898330, and to 160 and 40 minutes once the divider was extracted.

Core configuration starved at the lowest priority
   With ``signoff/core.toml`` at nice 19 beside the macro's configuration, so that its
   offset runs would take only the cores that the macro left idle, five of its 90 offset
   runs had not finished after their 10-minute time-out (CI run on a clean clone of
   24cef8d): a run that started in the first minute waited behind the macro's eight
   benches, and one took 1021 s of wall time for about 7 s of CPU. At nice 10 the longest
   took 166 s (CI run of 1add58a). The configuration runs at nice 10, and its offset
   bench's time-out is 37 minutes, four times 166 s on a host 3.3 times slower.

Search at trtol 7 depends on the environment
   ngspice lowers trtol from 7 to 1 whenever a circuit holds XSPICE 'A' devices
   ("Reducing trtol to 1 for xspice 'A' devices"), so the trim search, with the RTL in
   ``d_cosim``, takes 101 time points a cycle against 49 for the same circuit without the
   logic, and 1.26 s of CPU a cycle against 0.46 to 0.49 s (scratch runs at tt, four to
   six at once). ``perf`` put 92 % of a trim sample's samples in libngspice and 0.2 % in
   Python, and a transient paused at every decision cost no more than a plain one (0.47
   against 0.49 s a cycle), so neither the pauses nor the vector copies were the cost.
   ``set xtrtol=7`` gave the search the trtol of every other transient at half the CPU,
   and in the working tree every sample trimmed as before but one near a code edge. In the
   CI run on a clean clone of c62ef4e, though, the eight samples at ss_cold trimmed to
   codes 13, 4, 5, 4, 13, 13, 4 and 13, and four of them could not be read. The same
   ``signoff sim`` in that clone with the same empty HOME and CI=true gave 13 and 4 again,
   while the working tree gave 14 and 18, with identical netlists, headers and logic,
   and its transient took other time steps from the first one on. With trtol 1 both
   places gave 14 and 18. A scratch copy of the trim run, at trtol 1 but saving only the
   search's outputs, gave code 4 for the nominal part at ss_cold in two of three runs,
   while a plain script of the same search gave 16 in every one of its runs, with or
   without the saves, and dumping the waveforms made the failing case pass. Under
   valgrind, the first cycles of the search read uninitialised values in ``digital.cm``,
   the code models of the bridges. The search then went back to trtol 1 with every node
   saved, and the cause in ngspice was not traced further.

Search codes lost with the flag held from the operating point
   The wrong codes of the run above follow one pattern. Against the codes that the same
   samples trim to in every other run (14, 18, 17, 16, 14, 15, 18 and 15), every part
   that keeps bit 4 lost it, and bit 3 too, whose trial code 8 asserts the flag of every
   part (16, 17 and 18 became 4 or 5), while the parts under 16 kept bits 3 and 2 and
   lost bit 1 (14 and 15 became 13). At ss_cold the operating point comes up with the
   flag asserted, and for a part that keeps bit 4 the flag does not move until the trial
   of bit 3: in a scratch run of the nominal part's search it first fell at 2.75 us
   (extracted core). Through the whole first bit the logic's view of the flag therefore
   rests on the level that the input bridge handed over at the operating point, where the
   uninitialised reads lie, and a logic that saw the flag low there drops bit 4 as those
   parts did, and bit 3 as well, since the flag stays asserted through both trials
   without an event. The loss of bit 1 in the parts under 16 is not explained by this.
   The failure did not come back in this work: the same clone and command gave 14 and 18
   at trtol 7, and the nominal part gave 16 in four scratch runs at trtol 7 (one with the
   reset and trim_run edges moved off the clock's rising edges, with which they coincide
   in the bench) and four at trtol 1, with and without the saves. The bench now feeds the
   logic's flag input through a source that is low for the first 20 ns and follows the
   flag after, so that the logic learns the flag's first level from an event, and after
   the search it replays the logic's algorithm (``tarmon.model.search``) on the flag
   sampled just before each of the 120 clock edges of the search, checks that the code
   pins carry each decision's trial code, and fails the run as a simulation failure if
   the logic's code differs. Unit cases in ``tests/test_trim.py`` give known parts across
   the codes, parts that hold and release the flag through the first bit, logics that
   lost bit 4 or bit 1 against their waveform, and garbled waveforms. With that check the
   search runs at trtol 7 again, in 52 s of CPU against 105 s at trtol 1 for the same
   sample at tt (scratch runs, two at once). Over 8 samples at three corners and the
   three nominal parts (``signoff sim`` of the trim and model benches at 1add58a's search
   against the CI run of 9ce5ead), every code and figure equalled that of trtol 1 but tt
   sample 8's (next note).

A sample on the knife edge of the search
   tt sample 8 trims to 16 at trtol 7 and to 15 at trtol 1. Its 24 decisions at code 16
   read 111111110101011010101011 at trtol 7 and 111111110101010101010101 at trtol 1
   (scratch runs of the bench's search on the extracted core, flag read just before each
   edge): after the eight settling decisions the flag alternates from one decision to the
   next, and the 16 counted votes reach 9 in one run and 8 in the other. The part sits
   where the search's own votes tie, so the integration's error decides the bit, as the
   comparator's noise would in silicon. Its trimmed error at the five points moves from
   +2.4 to +5.6 mV to -3.6 to -0.4 mV, one step, and stays within the limit either way.

Carried reads kept every node
   The carried reader ran ``delete all`` before each pause, and ngspice's ``delete``
   removes saved nodes as well as stops, so every node of the macro was kept and a trim
   process held 1.07 GB. The reader now saves the vectors that it reads before the
   transient starts and deletes only its own stop, by the number that ``status`` lists.
   With the search also saving only its outputs, a trim process peaked at 0.71 GB
   (``/usr/bin/time``, eight samples at tt). The search now keeps every node again
   (the search notes above), and the memory of that version was not measured.

Ramp read given a turn one decision late
   In the CI run on a clean clone of c62ef4e, the nominal part's rising threshold at
   ss_cold, 1.98 V and 125 C read 3.05620 V, 4.2 mV above the model, so
   hysteresis_agreement failed. The input difference had climbed by the ramp's 0.17 mV a
   decision to -0.01 mV, and then stood at +2.85 mV at the next decision, the one whose
   flag read released, so the trip was placed between the two, 4.4 mV too high. The
   decision before had resolved late, and its kick or its release had moved the tap
   before the next evaluation. Where the inputs jump by more than three steps of the
   ramp, or the flag has already turned when the next inputs are sampled, the read now
   gives the turn to the decision before. The same run then read 3.05175 V, with the four
   other points unchanged to the last digit (CI run of 0351d81). Unit cases put the flag
   5, 45 and 70 ns behind its decision, with a held flag that lowers the divider's ratio,
   and fail by up to 6.6 mV without the rule.

Reads of one part move with the decision they land on
   Ramp reads of the same part after holds of 10, 25, 40 and 70 decisions from the
   operating point gave 3.00245, 3.00252, 3.00255 and 3.00256 V (sample 3 at 27 C, 1.8 V)
   and 3.00157, 3.00176, 3.00185 and 3.00147 V (sample 5 at 125 C, 1.98 V), scratch runs
   at tt. The input difference had settled to 0.003 mV at the rail by decision 16 and
   stayed within 0.01 mV of its end value to decision 150, so it is the comparator's trip
   that moves, by up to 0.4 mV at the rail at 125 C. A held level shows the same: sample 5
   asserted at 3.0016 V only after 26 decisions, and never at 3.0020 V in 100. A
   threshold read is therefore repeatable only to that band, whatever its resolution,
   and the ramp reads differ from the bisection they replaced by up to 0.5 mV at single
   points (design review, CI1). The anchor waits for decision 16, where the input
   difference has settled; nothing in the bench can fix a trip that moves.

Model, logic and flow
---------------------

Kit flip-flops lose their state in the current bench
   With the routed logic in the kit's standard-cell subcircuits, the search counter
   jumped from 3 to 1 at a clock edge at ngspice's default reltol of 1e-3, at every
   largest step tried (1, 5 and 10 ns), with both matrix solvers and with gear
   integration. Adding 0.1 fF to every node did not help. At reltol 1e-4 the registers
   hold, and the bench checks the code bus at three instants (16, 16 and then 8 in the
   search) and prints no current if any of them is wrong (``signoff sim
   signoff/tarmon.toml current``, tt).

Current bench at the end of CI
   The first green CI run on a clean clone took 30.2 minutes, over the half hour that CI
   aims at. The signoff runs its rows in the order of the specification, so the current
   bench, 9.6 minutes long at reltol 1e-4, started only after the trim samples and ended
   3 minutes after every other bench. At reltol 3e-4 the registers still hold, the core
   current moves from 9.68 and 15.40 uA to 9.72 and 15.47 uA, and the bench takes 6.4 in
   place of 9.3 CPU minutes (``signoff sim``, tt, each run alone). With reltol 1e-3 and
   trtol 1 it took 8.1 minutes.

Clock tree of large buffers
   The flow's default clock tree of clkbuf_16 cells made the search draw 16.5 uA from the
   core against 14.6 uA with clkbuf_2 and clkbuf_4, both without wire loads, for a
   26-register tree at 10 MHz. The tree is limited to the two small buffers
   (``current`` at tt).

Repeated values dropped from a table of figures
   The first population script read each trim sample's five errors from signoff's
   ``values.csv``, which lists a value that repeats within one sample only once. Five of
   the 30 samples of ``make trim-population`` came with four values, which the script
   refused, and the first draft of the trimmed-threshold plot placed such a sample's
   values at the wrong points. The script and the plots now read each sample's own
   output, and refuse a sample that does not hold all five points.

Model short of the drift over temperature
   The model took its drift from the bare core's offset at the five points and the
   divider ratios at -40, 27 and 125 C, and placed the nominal part 0.6 to 1.1 mV low at
   125 C and up to 0.8 mV high at -40 C against the transistor trim (``model`` bench at
   the three corners, extracted core). The 30-sample transistor trim shows the same drift
   in its mean, 1.3 to 1.4 mV from -40 to 125 C, where the model's mean moved by 0.1 to
   0.2 mV.
   The kick residue was taken at the trim point only.
   Copies of the ``residue`` deck at the five points (tt, extracted core) put the residue
   of code 16 at -1.68 mV at 1.62 V, -40 C and -2.11 mV at 1.62 V, 125 C, which is 1.3 mV
   at the rail, the drift that the model missed. The residue also depends on the
   decisions before it. After released decisions it lies about 0.3 mV lower at the tap
   than after asserted ones, and with S_h on it lies 0.07 mV lower again. The model bench
   now reads the residue at the five points after released decisions, as a falling read
   sees it, and adds its change from the trim point to the offset drift. It reads it once
   more with S_h on after asserted decisions for the rising threshold. The nominal part
   then lies within -0.31 to +0.60 mV of the transistor trim at the three corners, and
   its rising threshold within -0.92 to +0.65 mV (``model`` bench, extracted core).

Residue read asserting on the extracted divider
   With the divider drawn, the model bench at tt stopped with "decisions [False, False,
   False, False, False, False, True, False] at a rail of 3.0060 V, 1.80 V, 27 C, where
   all should be released". Its residue reads held the rail 9 mV above the nominal code 16
   threshold, 3.5 mV above the part's falling trip before the drawing. The kick residue
   at code 16 is 1.0 mV more negative at the input on the extracted divider (``residue``
   at tt, -2.96 against -1.94 mV, both runs side by side), so the trip rose by about
   3 mV at the rail and the seventh decision turned. The reads now sit 13 mV above the
   nominal threshold, which moves the residue they take by about 0.01 mV at the tap.

Flow under a parallel make
   The first CI run on a clean clone failed after 2 s: ``make -j 2 layout logic`` handed
   its job server to the flow's own make through the environment, and the flow's stages
   ran side by side and lost a floorplan file ("No rule to make target
   2_1_floorplan.sdc"). ``flow/run.py`` now starts the flow without the parent make's
   flags.

Compiled logic not found from a capitalised folder
   The CI run of ``.ci/run`` in a clone under ``mktemp -d`` (``/tmp/tmp.NrGATRBy87``) failed
   trimmed_error and model_agreement: every trim search printed "tmp.nrgatrby87/.../
   tarmon_trim.vvp: Unable to open input file", and one sample then hung at the start of
   its transient until its 30-minute limit. ngspice lowercases the d_cosim model card,
   sim_args included, and the earlier CI clones lay under lowercase folders, so they
   never showed it. The trim and model benches now hand d_cosim the path relative to the
   project's root, whose folders are lowercase, and fail at once if that path is not
   lowercase.
