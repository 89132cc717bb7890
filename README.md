# TARMON

TARMON is a trimmed brown-out monitor hard macro in SKY130 for a power-management chip. It watches a 3.3 V rail and asserts `flag` when the rail falls through 3.000 V, within ±15 mV after production trim, from −40 to 125 °C on a 1.62 to 1.98 V core. A res_high_po string divides the rail by about three, a 5-bit tap mux moves the ratio in 6 mV steps at the rail, a Strong Arm comparator with an integrated static preamplifier compares the tap with the 1.000 V reference at 10 MHz, and a static latch holds the decision on `flag`. Once `flag` is asserted, a switch shorts a segment at the foot of the string, so the flag releases only when the rail rises through a threshold about 50 mV higher. The trim logic runs a binary search with a majority of 16 decisions at each step, with that hysteresis off.

```
 vrail ──┬──────────────┐
         │ divider      │ tap ─────►┌────────────────┐ outp ─►┌────────────┐
         │ string, mux, │           │ comparator     │        │ out_latch  │──┬──► flag
 vref ───┤ twin, R_h    │ ref ─────►│ (static preamp │ outn ─►│ detectors, │  │
         │ with S_h     │           │  Strong Arm)   │        │ hold, core │  │
         └─▲────▲────▲──┘           └───────▲────────┘        │ check      │  │
  code[4:0]│    │    │ flag                 │ tail            └─────▲──────┘  │
           │    │    └──────────────────────┼───────────────────────┼─────────┤
           │    │ trim_run          ┌───────┴─────┐  aux            │         │
           │    │                   │ tail_mirror │─────────────────┘         │
    ┌──────┴────┴─┐                 └───────▲─────┘                           │
    │ tarmon_trim │◄── flag ────────────────┼─────────────────────────────────┘
    │ (RTL)       │                         ibias
    └──────▲──────┘
   clk, rst_n, trim_run, code_in
```

## Results

Every figure below was simulated in ngspice, or run in Icarus and OpenROAD, by `signoff run` in the CI run of `.ci/run` on a clean clone of commit 6c54a4d under `mktemp -d` with an empty HOME, whose output is kept in `doc/ci_output.txt`. Every figure in the table equals, to its printed digit, the one this README printed for the runs on 8a3bb28, b6ace68 and 2999f84, the last the first with all four analog leaves drawn (the later commits changed only time-outs and documents), but one: check_release at ss_cold is 1.4555 V, which the README printed as 1.456 V and the datasheet, from the same runs, as 1.455 V. The earlier runs' value files are not kept, so only the printed digits were compared. The run first built and ran the README's `make`, then `make test`, in 2268 s of wall time on 8 cores, 11.2 units of the 201.7 s of CPU that the monitor bench took at tt at its start; the runs of 8a3bb28, b6ace68 and 2999f84 took 2040, 2185 and 3096 s, 13.3, 12.6 and 12.9 units (see Run time). `signoff/tarmon.toml` ended in SIGNOFF PASS, 22 of 22 rows and 4 of 4 planted faults, and `signoff/core.toml` in SIGNOFF PASS, with DRC, LVS and PEX of the four leaves, its 4 rows and 2 of 2 planted layout faults. That clone had no `../shared` beside it, so signoff judged its lock check not applicable, and `signoff lock` in the working tree compares the two locked files. Rows marked extracted simulate Magic's extraction of all four drawn leaves (`layout/core.tcl`, `layout/out_latch.tcl`, `layout/divider.tcl`), each leaf extracted on its own; the wiring between the leaves is not drawn. The noise row stays on schematic copies of the leaves, as the specification binds it there, and the extracted estimate is printed beside it. A threshold error is at the rail and after trim unless marked raw. Offset and noise are at the comparator input. The datasheet is `doc/datasheet.rst`; its plots and its population come from the run on commit 1341291, before the threshold reads changed and before the divider and out_latch were drawn. The design review compares every row with its figure before the drawing.

| Row | Netlist | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|---|
| function: raw trip error at code 16, and release error against the nominal rising threshold | extracted | ±96 mV | +3.9, +14.1 mV | +1.9, +12.1 mV | +7.9, +14.1 mV |
| flag_delay: 1 V/us fall from the corner's healthy rail, worst of four clock phases | extracted | ≤ 400 ns | 272 ns | 272 ns | 249 ns |
| powerup_hold: flag release less the core check's release, healthy rail; end of run less the core check's release, low rail, flag never falls | extracted | ≥ 0 ns | 50.6, 5694 ns | 49.0, 4790 ns | 39.3, 6482 ns |
| trimmed_error: 8 samples, five supply and temperature points each | extracted | ±15 mV | −2.1 to +4.3 mV | −3.3 to +3.1 mV | −3.3 to +4.6 mV |
| offset_sigma: 30 samples (stretch 2 mV) | extracted | ≤ 4 mV | 1.78 mV | – | – |
| offset_sigma_extracted: 30 samples, `signoff/core.toml` | extracted | ≤ 4 mV | 1.78 mV | 1.77 mV | 1.83 mV |
| noise: estimate from `.noise` (stretch 0.3 mV) | schematic | ≤ 0.6 mV | 0.19 mV | 0.13 mV | 0.28 mV |
| noise, extracted estimate (information) | extracted | – | 0.13 mV | 0.10 mV | 0.19 mV |
| rail_current: worse of trim_run low and searching | extracted | ≤ 10 µA | 8.27 µA | – | – |
| core_current: worse of trim_run low and searching, with the routed logic in kit cells | extracted | ≤ 30 µA | 16.28 µA (10.45 µA with trim_run low) | – | – |
| model_agreement: model less transistors after trim, five points | model, extracted | ±3 mV | −0.19 to −0.02 mV | −0.17 to +0.16 mV | −0.37 to +0.33 mV |
| trim code of the nominal part, model and transistors | model, extracted | – | 17, 17 | 17, 17 | 17, 17 |
| logic_bench: mismatches against the model, 356 parts, 427 searches | RTL | 0 | 0 | – | – |
| logic_reset: outputs unknown after reset | RTL | 0 | 0 | – | – |
| flow_violations: routing violations | routed | 0 | 0 | – | – |
| flow_slack: worst setup or hold slack, slow and fast Liberty, 5 % derate | routed | ≥ 0 ns | 0.257 ns | – | – |
| trim_step: mean step at the rail | extracted | 5.82 to 6.18 mV | 6.00 mV | 6.07 mV | 5.92 mV |
| latch_hold: flag movement in non-deciding cycles | extracted | ≤ 50 mV | 0.01 mV | 0.11 mV | 0.05 mV |
| hysteresis: rising less falling threshold, 8 samples at 27 °C and 1.8 V | extracted | 35 to 65 mV | 48.2 to 52.0 mV | 47.7 to 51.8 mV | 48.3 to 52.2 mV |
| hysteresis_points: the same for the nominal part at the five points | extracted | 35 to 65 mV | 48.6 to 49.6 mV | 48.5 to 49.4 mV | 48.3 to 49.7 mV |
| hysteresis_agreement: model's rising threshold less the transistors', five points | model, extracted | ±3 mV | −0.30 to +0.38 mV | −0.11 to +0.23 mV | −0.24 to +0.58 mV |
| chatter_near_trip: flag events 1 mV from the settled trip | extracted | 0 | 0 | 0 | 0 |
| chatter_far: flag events 3 and 10 mV from the settled trip | extracted | 0 | 0 | 0 | 0 |
| mode: wrong flag events on each change of mode | extracted | 0 | 0 | 0 | 0 |
| check_release: core check's release on a slow core sweep, out_latch alone, `signoff/core.toml` | extracted | 1.40 to 1.50 V | 1.456 V | 1.455 V | 1.458 V |
| divider_trim_step: mean step at the rail, divider alone, `signoff/core.toml` | extracted | 5.82 to 6.18 mV | 6.00 mV | 6.07 mV | 5.92 mV |

The rows from trim_step down are the design's own. The logic and flow rows are judged at tt alone, since the RTL has no corner and the flow times its own slow and fast Liberty. In `signoff/core.toml`, DRC (the kit's KLayout deck and Magic's full rules), LVS and PEX pass for all four leaves, with areas of 1654 (comparator), 1034 (tail mirror), 2672 (out_latch) and 15601 µm² (divider). The release of the function row is 12 to 14 mV above the nominal rising threshold, because the 20 mV/µs ramp adds its lag in each direction. The chatter bench runs at reltol 1e-4 (see the failure notes).

Every planted fault is caught in the same run:

| Fault | Caught by |
|---|---|
| `trim_step_5mv.patch`: tap fractions stepped by 5 mV, which the divider's layout follows | trim_step at 4.89 to 5.03 mV on the extracted divider |
| `detector_sizes_swapped.patch`: out_latch detector sizes swapped, in the generator and so in the layout | latch_hold, whose latch_step run at ff_hot finds no detector switching point |
| `tie_keeps_bit.patch`: the trim logic keeps a bit on a tie | logic_bench, 55 mismatches |
| `hyst_ignores_trim_run.patch`: hyst follows the flag in the search too, with the NOR's trim_run gates wired to vss in the divider's layout | mode, one error at tt |
| `pair_drain_track.patch`: an input-pair drain on the wrong track (`signoff/core.toml`) | LVS of the comparator |
| `node_wire_off_by_one.patch`: the node12 pin's wire lands on node13 in the divider's layout (`signoff/core.toml`) | LVS of the divider |

CI prints `signoff/pending`. The design benches and their results are in `doc/design_review.rst`, the design failures in `doc/failures.rst`. The one unit test kept as an expected failure is `test_short_settling_is_seen` in `tests/test_offset.py`, a listed miss: a whole search with too little settling lands only 31 µV off on its test signal, and the single-step case beside it catches the fault.

## Model

`tarmon/model.py` places the falling threshold of code c at the rail from the divider's tap ratio k(c, T), the reference and the effective input offset. At the trim point (27 °C, 1.8 V) it takes the raw threshold of code 16 and its step to code 17 from a front-end transient (divider, twin, comparator, latch and the bench's vref network), so the kick residue of the two input networks is in it, and it spaces the other codes by the ratios. Away from the trim point the threshold moves with k(c, T), with the bare core's offset drift at each supply and temperature point, and with the drift of the kick residue, read at code 16 at each point as `benches/residue.sp` reads it, after released decisions as a falling read sees it. The rising threshold of code c, with the flag asserted, comes from the same trip level at the tap through the released ratio k'(c) = (k(c) − r)/(1 − r), where r = R_eff/R_tot and R_eff is R_h less R_h in parallel with S_h's on-resistance. R_tot and R_h are taken at −40, 27 and 125 °C, and the on-resistance at the five points, since S_h's gate swings to the core supply. The trip level moves by the difference between the kick residue after asserted decisions with S_h on and that after released decisions with S_h off, both at the trim point. The comparator's noise, with the kT/C of the two input networks, sets the chance that a decision asserts at a given distance from the trip, and the binomial tail of 9 or more of 16 sets the chance that a bit is kept. The search is the logic's own: 24 decisions a bit, of which the first 8 settle and are not counted.

The `model` bench (`tarmon/model_bench.py`) runs these block simulations at its corner through `$SIGNOFF_HEADER` and `$SIGNOFF_NETLIST`, writes them to `model_parameters.json` in its run folder, runs the transistor trim of the nominal part as the `trim` bench does, and prints the model's threshold less the transistors' at the five points (`agreement_mv`) with both codes. Beside it at each point it prints the transistors' rising less falling threshold (`hysteresis_mv`) and the model's rising threshold less theirs (`hysteresis_agreement_mv`). `TARMON_MODEL_OFFSET=bare` swaps the front-end threshold and step for the bare core's offset and leaves out the kick residue (`make model-bare`). `tarmon/population.py` draws 10,000 parts a corner with a fixed seed and the extracted core's offset sigma (`make population`), and `make trim-population` runs the transistor trim of 30 samples at tt beside it. Their results are in `doc/datasheet.rst`. The population also gives the spread of the hysteresis at each point. The unit tests in `tests/test_model.py` and `tests/test_model_bench.py` hold known answers for an ideal divider with and without hysteresis, planted step and sign errors, worst picks in both orders and refused parameter files.

## Flow and the logic in the current bench

The trim logic is placed and routed by the stock OpenROAD-flow-scripts in `$FLOW_HOME` on sky130hd, configured in `flow/`. Yosys reads `rtl/tarmon_trim.sv` through read_slang, and the kit's clock-gate cell `sky130_fd_sc_hd__dlclkp_1` from the RTL is kept through the flow, so the logic's clock stops while trim_run and its registered copy are low. The flow repairs timing at two corners, slow (`sky130_fd_sc_hd__ss_n40C_1v60`) and fast (`sky130_fd_sc_hd__ff_n40C_1v95`), with a hold margin of 0.1 ns and a setup margin of 0.2 ns. Timing is repaired once more after the clock tree is built, with the SDC read again, so that port budgets count from the registers' mean clock arrival. The tree may use only clkbuf_2 and clkbuf_4, because the default tree of clkbuf_16 made the search draw 16.5 µA from the core, against 14.6 µA with clkbuf_4 (both without wire loads).

`flow/run.py` runs the flow into `build/flow/`, which it empties first, and then times the routed netlist with its extracted parasitics in OpenROAD at both corners. It prints the routing violations left after detailed routing (`violations`) and the worst of the four slacks (`worst_slack_ns`), with the four slacks beside them. It fails when the flow fails, when a report is missing, when the violation count of `5_route_drc.rpt` differs from the router's metrics, when check_setup finds an unconstrained path, or when the clock gate is missing from the netlist. Slacks are rounded down to the picosecond.

| Constraint (`flow/tarmon_trim.sdc`) | Value |
|---|---|
| clk | 100 ns, uncertainty 0.25 ns setup and 0.05 ns hold |
| derate | 0.95 early and 1.05 late, on cells and nets |
| rst_n, trim_run, code_in input delay | 1 ns min, 20 ns max |
| flag input delay | 2 ns min, 50 ns max, since the flag moves while the comparator evaluates |
| output delay | 0 ns min, 20 ns max |
| input driver, output load | sky130_fd_sc_hd__buf_2, 20 fF |

Port delays count from the mean clock arrival at the registers (`at_mean_arrival` of `/opt/signoff/sdc.tcl`).

The current bench holds the macro and the routed logic, converted into the kit's standard-cell subcircuits by `tarmon/verilog_to_spice.py` (`build/logic/tarmon_trim.spice`, made by `make logic`), with each net's extracted wire capacitance from the flow lumped to ground. The kit's cell subcircuits carry no junction areas and no wiring of their own, so the logic's switching current is a low estimate. The logic is powered from the core, clocked from `clk`, and reads the macro's flag, while its code outputs drive the macro's code pins and code_in is tied to 16 through 1 kΩ. Rail and core current are averaged over the 10 cycles from 0.55 µs with trim_run low, and over the 20 cycles from 2.15 µs, five cycles into a search that starts at the clock edge at 1.65 µs. The idle current repeats every cycle, so 10 cycles give the same average as 20 did: 9.727 µA of core current at tt in the CI run named under Results, against 9.722 µA over 20 cycles in the CI run on a clean clone of c62ef4e. The worse of each pair is judged. The bench runs at reltol 3e-4, because at the default of 1e-3 the kit's flip-flops lost their state at clock edges, and on ngspice's klu solver, which took 0.59 of the CPU of the default sparse solver with the same currents to four digits (`signoff sim`, tt, two runs at once). It reads the code bus at three instants (16 while idle, 16 and then 8 during the search, as the flag stays low at a healthy rail) and prints no rail_ua or core_ua if any of them differs. The same RTL test bench also runs on the routed netlist (`make gate-test`).

The figures below are from the CI run named under Results.

| Figure | Limit | Result |
|---|---|---|
| flow_violations | 0 | 0 |
| flow_slack (worst of the four below) | ≥ 0 ns | 0.257 ns |
| setup slack, slow and fast | – | 45.192 ns, 48.563 ns |
| hold slack, slow and fast | – | 0.545 ns, 0.257 ns |
| rail_current (worse of idle and search) | ≤ 10 µA | 8.27 µA (idle) |
| core_current (worse of idle and search) | ≤ 30 µA | 15.47 µA (search) |
| core current, trim_run low | – | 9.73 µA |
| core current, search | – | 15.47 µA |

## Use

    make          # netlists from the schematics and the four leaves' layouts, then the monitor bench at tt, with the logic's flow beside them
    make logic    # the logic's flow and its routed netlist in kit cells, for the current bench
    make layout   # GDS of the four drawn leaves from layout/*.tcl into build/layout/
    make test     # unit tests, the RTL test on the RTL and the routed netlist, and signoff run on every configuration in signoff/, all beside each other, with every configuration but tarmon at nice 10

| Target | Runs |
|---|---|
| `make design` | the design benches (mux, residue, rail_step, release, chatter, settling and the block benches) at tt, ss_cold and ff_hot into `build/design/` |
| `make crossings` | each block's shortest bench at the five crossings of `benches/crossings.toml` into `build/crossings/` |
| `make residue-mismatch` | the 32-code residue bench with 8 mismatch samples at tt and ss_cold |
| `make offset-corners` | the offset bench on the schematic core, 30 samples at the three corners |
| `make rtl` | the trim logic's cocotb bench around the model and its reset test, as the `rtl` bench runs them |
| `make comparison` | the comparator beside the conventional Strong Arm `strongarm_plain` (offset over 30 samples, noise, delay and current at the three corners, schematic) into `build/comparison/`, with `summary.md` |
| `make plot` | `doc/core_layout.png` from the four leaves' GDS, with KLayout's Python module (`$PYTHON_EXE`) |
| `make flow` | the OpenROAD flow on the trim logic into `build/flow/`, with its violations and slacks |
| `make gate-test` | the RTL test bench on the routed netlist of the logic |
| `make model-bare` | the model bench at tt with the bare core's offset in place of the front-end threshold and step |
| `make population` | the model bench at the three corners, the core's offset over 30 samples there, and the model's population of 10,000 parts a corner into `build/population/` |
| `make trim-population` | the transistor trim of 30 mismatch samples at tt into `build/population/trim/`, which `make population` then sets beside the model |
| `make datasheet-plots` | `doc/trimmed_threshold.png`, `doc/thresholds.png`, `doc/population.png` and `doc/flag_delay.png` from a signoff run (`RUN`, `RUN_LABEL`) and `build/population/`, with matplotlib |

## Threshold reads

The trim, chatter and model benches read the rail threshold of the running part in one transient for each supply and temperature point, so the part keeps running between reads. At every decision the reader samples the comparator's input difference (tap less ref, half a nanosecond before evaluation starts), the divider's ratio (tap over rail) and the flag, 4 ns after the clock falls, where the out_latch holds the decision through precharge.

A falling read starts from a released flag. The rail is held at a start level above the threshold until the input difference has settled, and then lowered by 0.1 mV a decision until a decision asserts the flag. The trip lies between the input differences of that decision and the one before, and is taken at their middle. A decision at the trip can resolve late, and either turn the flag after its own read, so that the hysteresis switch moves the tap before the next evaluation, or kick the inputs so far that the next decision turns. Where the inputs jump by more than three steps of the ramp, or the flag has already turned when the next inputs are sampled, the turn is given to the decision before. It is carried back to the rail through the settled difference at the start and the divider's ratio there, so the tap's lag behind the moving rail does not enter the figure. A rising read starts from the asserted flag, rises by 0.5 mV a decision and stops at the first release. The resolution of both reads is their step, ±0.05 and ±0.25 mV at the rail, as for the bisection that they replaced.

The hold at the start ends when the change of the input difference from one decision to the next, taken as a single-pole response that shrinks by at most 0.6 a cycle, leaves less than 0.02 mV at the rail. A rail step settles by 0.51, 0.58 and 0.43 a cycle at tt, ss_cold and ff_hot (`rail_step` design bench), and a sum of steps through that one pole settles as one exponential, so the hold counts from the step actually applied, the switching of the hysteresis switch included. It never ends later than a step of the applied size needs at 0.6 a cycle, nor before decision 16 after the operating point, where the difference had settled to 0.003 mV at the rail (scratch run at tt and at 1.98 V, 125 C). The operating point often comes up with the flag held, so every transient starts with the rail 80 mV above the start, for a falling read, until a decision releases the flag. A start that turns the flag while it is held lies on the wrong side of the threshold, and the read moves it twice its margin further and starts again.

The first falling read of the trim bench starts 3 mV above 3.000 V, a read at a new temperature 2.4 mV above the last threshold, and a read at a new supply 0.8 mV above the last threshold at its temperature. A rising read starts 2.5 mV below the last falling threshold plus the nominal hysteresis of the trimmed code. A read that does not turn the flag within 20 mV, or a transient past 2000 cycles, fails.

Without hysteresis the running part did not settle to one decision near its threshold. The decision kick that lingers in the input networks made the flag assert in a repeating pattern over a band of about 0.5 mV of the rail. The `settling` design bench, which holds trim_run high and so reads the part without hysteresis as the search sees it, measured the asserted share of decisions 20 to 59 around the read at decisions 30 to 31 (schematic core, before it was drawn):

| Rail against decisions 30 to 31 | −0.5 mV | −0.3 mV | −0.1 mV | +0.1 mV | +0.3 mV |
|---|---|---|---|---|---|
| asserted share, tt | 0.60 | 0.55 | 0.35 | 0.30 | 0 |
| asserted share, ss_cold | 1 | 0.78 | 0.33 | 0 | 0 |

The kick also depends on the decisions before it. After released decisions the residue leaves the tap about 0.3 mV lower than after asserted ones, so the falling threshold from a released flag, which the part shows in use, lies up to about 1 mV at the rail above the level at which the search's alternating votes reach 9 of 16. The trimmed error therefore leans positive (see the datasheet).

## Trim logic

The search in `rtl/tarmon_trim.sv` is checked by two Icarus runs, which the `rtl` bench (`python3 -m tarmon.rtl`, also `make rtl`) starts one after the other. Both compile the RTL with the kit's cell models, so the clock gate is the real `sky130_fd_sc_hd__dlclkp_1`.

The cocotb bench `tests/rtl/trim_model_bench.py` puts the threshold model in place of the comparator. Twenty nanoseconds after every rising clock edge it reads `code`, asks the model part whether the flag asserts at 2.997 V with the next standard normal draw of the part's seeded stream, and drives `flag` with the answer, so the logic samples that decision at the next rising edge as it would the out_latch. Decision 0 of a search is the one after the first rising edge that follows the rise of `trim_run` (or the release of `rst_n` with `trim_run` held high). The draws of decisions 0 to 119 go to `model_search` in that order, and the bench counts a failure for each of these mismatches:

| Check | Failure |
|---|---|
| trim_code | `trim_code` differs from `model_search` on the same draws, from decision 120 on |
| sequence | `code` at a decision from 0 to 119 differs from the code that the model's search tries at that index |
| done_early, done_late, done_time | `trim_done` is high before decision 120's edge, low from it on while `trim_run` is high, or rises at any other time than 120 clock periods after decision 0's edge |
| hold | `code` differs from the result while `trim_run` stays high after the search |
| code_in | `code` differs from `code_in` with `trim_run` low, in any cycle or after any change of `code_in` |
| reset | `trim_code` or `trim_done` is not zero 1 ns after `rst_n` falls |

Parts are built from every `tests/cases/model_*.json` and differ only in their input offset. For `model_ideal.json` (code c trips at 3.000 V + (15.5 − c) × 6 mV, 0.2 mV comparator noise, 1 pF networks) there are eight parts within one noise sigma of each of the 31 code edges, 100 parts spread over the whole range, and four parts beyond each end, which trim to codes 0 and 31. Each part in turn runs one of five cases: a single search, two searches without a reset, a search cut short by `trim_run` falling and then a whole one, a reset midway with `trim_run` dropped before the release and then a whole search, and a reset midway with `trim_run` held high, after which the search starts again at the release. `trim_run` changes at eight phases of the cycle, and `code_in` moves at random throughout. The bench prints `failures = N`, and a run that crashes or stops early prints no `failures` figure and exits non-zero.

The reset test `tests/rtl/tarmon_trim_reset_tb.sv` starts with every input unknown, asserts `rst_n` and prints the unknown output bits, summed over six points: in reset with the other inputs still unknown, with the clock running, with `trim_run` low and `code_in` known, with `trim_run` high, after the release, and after a whole search on a steady flag. While `trim_run` and `code_in` are unknown only `trim_code` and `trim_done` are counted, because `code` follows those inputs.

| Figure (`signoff sim signoff/tarmon.toml rtl --corner tt`) | Result |
|---|---|
| parts, of which within a noise sigma of a code edge | 356, 269 |
| whole searches checked | 427 |
| failures | 0 |
| unknown_outputs | 0 |

In 27 of the searches on parts near an edge the result is not the model's `likely_code`, so the bench sees the votes' noise reach the result. The planted fault `tests/faults/tie_keeps_bit.patch` keeps a bit on a tie of 8 votes; the bench counts 55 failures with it, 21 of them wrong trim codes, and `signoff run signoff/tarmon.toml --only faults` reports it caught by logic_bench.

The trim and model benches run the same RTL, compiled by Icarus, in ngspice's `d_cosim` beside the transistor macro (`tarmon/trim.py`). The search runs at trtol 7, the value of every other transient, where ngspice would lower it to 1 for a circuit with XSPICE devices, and takes half the CPU (52 against 105 s for one sample at tt, scratch runs of the bench's search, two at once). The logic's flag input is low for the first 20 ns and follows the flag after, so that its first level reaches the logic as an event. After the search the bench replays the logic's algorithm (`tarmon.model.search`) on the flag read just before each of the 120 clock edges, up to the edge at which `trim_done` rises, checks that the code pins carry each decision's trial code a quarter period after its edge, and fails as a simulation failure if the replay's code differs from the logic's. This guards against a co-simulation whose logic does not act on the flag that the macro gives, as in one CI run in which every sample at ss_cold trimmed to a wrong code (see the failure notes); `tests/test_trim.py` holds its known answers and failing cases.

## Run time

Hosts of one kind differ by three times or more in speed, and a CI run that has not finished in 120 minutes does not land, so every cost is counted in units of the CPU time of the monitor bench at tt on the same host. `make` runs that bench under `/usr/bin/time` and writes its CPU seconds to `build/monitor_cpu.txt`, and `.ci/run` prints them as the unit, with its own wall time in units.

| CI run of `.ci/run` on a clean clone | Unit | Wall time | Units |
|---|---|---|---|
| 0a819ea, kept before this change | 81 s | 30.9 min | 22.9 |
| 436e7e1, on a slow host, failed on the model's time-outs | 265 s | 103.6 min | 23.5 |
| 0351d81 | 172 s | 33.7 min | 11.8 |
| 5b788be, the same benches | 140 s | 39.6 min | 17.0 |
| 9ce5ead, current bench on klu, shorter slow ramp, `make` steps beside each other, with scratch runs beside it | 121 s | 31.1 min | 15.3 |
| 1add58a, the search at trtol 7 with its replay check, `signoff/core.toml` at nice 10 | 88.6 s | 25.9 min | 17.5 |
| 24cef8d, `signoff/core.toml` at nice 19; failed, five of its offset runs past their time-out | 122 s | 22.3 min | 10.9 |
| af85e07, nice 10 again | 98.2 s | 23.6 min | 14.4 |
| b10ddb6, documents only; all 235 values equal to those of af85e07 | 120 s | 24.6 min | 12.3 |
| 6c35311, chatter and mode time-outs raised, tests and documents; all values equal | 94.1 s | 23.1 min | 14.7 |
| 4898330, mode time-out raised; all values equal | 169.6 s | 25.6 min | 9.0 |
| 2999f84, all four leaves drawn and extracted | 239 s | 51.6 min | 12.9 |
| b6ace68, time-outs from the run of 2999f84 and documents; all values equal | 173.8 s | 36.4 min | 12.6 |
| 8a3bb28, documents; all values equal | 153.0 s | 34.0 min | 13.3 |
| 6c54a4d, documents; every figure equal to its printed digit; kept in `doc/ci_output.txt` | 201.7 s | 37.8 min | 11.2 |

The runs of 0351d81 and 5b788be differ only in time-outs, tests and documents, and gave equal figures. The last four changed the benches as listed, and the figures of the run of af85e07 equal those of 5b788be but three (see Results); of the three runs between, only the trim and model rows of 9ce5ead were compared, against the search at trtol 7 (failure notes). The host's speed moves: the monitor bench took between 104 and 172 s of CPU on it in the first runs, and 88.6, 122 and 98.2 s at the start of the last three, read each time with the logic's flow beside it. Between the runs of 1add58a and 24cef8d, 40 minutes apart, the unit rose by 38 % while the same bench inside the two signoff runs took 162 and 134 s of wall time. A single run's figure in units therefore carries about a third of spread. The last four runs simulate the same benches with the same figures and took 1386 to 1533 s of wall time, while the unit read at their start took 98.2, 120, 94.1 and 169.6 s, so they count 14.4, 12.3, 14.7 and 9.0 units: within the 15 of the CI budget, and over the 14 that the plan allows in two of them (`signoff/pending`). The run of af85e07's processes took 9302 s of CPU (`times`), 82 % of its 8 cores, and that of 4898330's 10044 s. On a host as slow as the one that failed, it would take about 63 minutes. Before the drawing every bench's `minutes` was set the same way from the runs of 0351d81, 5b788be, af85e07, 6c35311 and 4898330.

With the divider and out_latch drawn every bench that holds the divider costs about twice its CPU. Before their layout keys went into `signoff/tarmon.toml`, pairs of `signoff sim` runs at tt, the old and the new netlists side by side, took 97 and 202 s for the monitor bench, 195 and 393 s for one trim sample, and 178 and 350 s for the model bench. The out_latch alone changes nothing measurable (failure notes). Since the unit is the monitor bench, the benches that hold the divider keep their figures in units, and the offset, noise, RTL and flow benches and the layout checks shrink in them. The run of 2999f84 took 16,100 s of CPU (`times`), against 9302 and 10044 s for those of af85e07 and 4898330, and 12.9 units of a monitor bench of 239 s; that of b6ace68 took 13,940 s of CPU and 12.6 units of 173.8 s, that of 8a3bb28 13,140 s and 13.3 units of 153.0 s, and that of 6c54a4d 14,805 s and 11.2 units of 201.7 s. On a host three times slower than this one the runs of 8a3bb28 and 6c54a4d would take about 102 and 113 minutes. On the host that failed the run of 436e7e1, whose monitor bench took 265 s before the drawing, the new unit would be near 530 s, and 11.2 to 13.3 units would be 99 to 117 minutes, close to the 120 that a run may take to land (`signoff/pending`). In the run of 8a3bb28 the longest bench, chatter, took 563 s, under a sixth of its time-out on a host three times slower. In the run of 6c54a4d, timed from the first to the last file that each bench wrote in its run folder, the longest were the model at tt and ss_cold (658 and 657 s) and chatter at ss_cold (638 s); on a host three times slower every bench would take at most a quarter of its time-out, the largest share being one offset sample of `signoff/core.toml` at tt (240 s against 50 minutes). The time-outs were set from the longest run of each bench in the run of 2999f84, four times over on a host three times slower: chatter 784 s (160 minutes), model 768 s (155), trim 662 s (135), current 501 s (175 kept), monitor 314 s (80), falling 220 s (80), flow 178 s (40), mode and powerup 178 s (40 and 65), and in `signoff/core.toml` at nice 10, offset 240 s a sample (50), release 394 s (95) and divider_op 65 s (20).

CPU of each bench at tt under `/usr/bin/time` with `signoff sim`, in units. The first column is the README's table at commit 1341291 on the host of the kept run of 0a819ea (unit 81 s). The next two were measured on the host of the CI run of 0351d81, four to six simulations at a time, at commits 436e7e1 (before) and 0351d81, against the mean of two monitor runs in the same session, 159 and 120 s, whose spread shows how far the host's speed moved during it. The last was measured after the CI run of af85e07 on the same host, eight and then five simulations at a time, against the mean of a monitor run in each batch, 127 and 106 s:

| Bench | Runs in CI | 1341291, host of 0a819ea | 436e7e1 | 0351d81 | af85e07 |
|---|---|---|---|---|---|
| monitor | 3 | 0.96 | | 1.00 (139 s) | 1.00 (117 s) |
| falling (slow ramp over 200 mV, then 100 mV) | 3 | 1.04 | | 0.99 | 0.80 |
| powerup | 3 | 0.59 | | 0.54 | 0.72 |
| mode | 3 | 0.52 | | 0.56 | 0.64 |
| current, with the logic in kit cells (idle 20 cycles, then 10; klu from af85e07) | 1 | 4.22 | | 4.25 | 2.76 |
| noise | 3 | 0.07 | | 0.03 | 0.03 |
| chatter (reltol 3e-4, then 1e-4) | 3 | 2.07 | 1.99 | 2.35 | 2.52 |
| offset, 30 samples | 1 (and 3 in `signoff/core.toml`) | 3.11 | | 1.88 | 2.01 |
| trim, one sample (search at trtol 7 from af85e07) | 24 | 2.74 | 2.80 | 1.58 | 1.34 |
| model | 3 | 5.48 | 5.79 | 2.68 | 2.64 |
| rtl | 1 | 0.15 | | 0.09 | 0.11 |
| flow (no corners) | 1 | 1.04 | | 0.78 | 0.94 |

The benches that did not change moved by up to 0.18 units between the last two columns (powerup, mode, chatter, offset, flow), which is the spread of the unit between sessions. The current bench, the falling bench and the trim sample fell by more than that; the model, whose search now takes about 50 s less of its 300 s, moved by less than that spread. A trim sample runs the 126 cycles of its search, now at trtol 7 like every other transient, and then about 200 cycles of reads, against about 490 before the ramp reads (design review, CI2). The model bench runs the same search and reads both thresholds at the five points, and its block runs take 125 s of CPU at tt (divider ratios 16 s, bare offsets 37 s, front end 25 s, kick residues 46 s, scratch run alone). The chatter bench's holds run at reltol 1e-4 (see the failure notes). The faults check reruns the trim step, latch hold, mode and logic rows after the spec check (117 s in the CI run of af85e07), with the mode bench's three corners one after another.

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command), ngspice 45 with libngspice and its `d_cosim` code model for Icarus, xschem, Magic, Icarus Verilog, GNU make, GNU time (`/usr/bin/time`, for the unit below), and Python 3 with NumPy and cocotb 2.1 (`.ci/run` installs these three); Yosys, OpenROAD and KLayout with OpenROAD-flow-scripts under `$FLOW_HOME` for the logic's flow; and the SKY130 kit (sky130A) under `$PDK_ROOT`. The layout plot needs KLayout's Python module, and the datasheet plots need matplotlib. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and symbols; `divider.sch` and `out_latch.sch` are typed out by `make_divider.py` and `make_out_latch.py` |
| `layout/` | the Magic scripts of the drawn leaves: `core.tcl` (comparator and tail mirror), `out_latch.tcl`, and `divider.tcl` with the divider's MOS cell in `divider_devices.tcl`; the last two read the generators' device tables |
| `spice/` | the core (`tarmon_core`) and the macro (`tarmon`) above the leaves |
| `rtl/` | `tarmon_trim.sv`, the trim search |
| `flow/` | the OpenROAD-flow-scripts configuration of the trim logic (`config.mk`, `tarmon_trim.sdc`, `post_cts.tcl`) and `run.py`, which runs it and reads its reports |
| `benches/` | ngspice decks of the rows and the design benches; `crossings.toml`, the crossing corners for `make crossings` |
| `tarmon/` | Python: the model and its bench, the population, the offset bisection and the carried threshold reads, the trim bench, the logic's benches, the decision-noise estimate, waveform measurements, the gate-level netlist converter |
| `tests/` | unit tests, the RTL test, `faults/` (planted faults), `cases/` and `fixtures/` |
| `signoff/` | the macro's configuration, the drawn leaves' configuration (`core.toml`), the lock's copy and `pending` |
| `doc/` | the datasheet, design review, failure notes, the kept CI output, and the plots with their scripts |
