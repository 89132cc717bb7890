# TARMON

TARMON is a trimmed brown-out monitor hard macro in SKY130 for a power-management chip. It watches a 3.3 V rail and asserts `flag` when the rail falls through 3.000 V, within ±15 mV after production trim, from −40 to 125 °C on a 1.62 to 1.98 V core. A res_high_po string divides the rail by about three, a 5-bit tap mux moves the ratio in 6 mV steps at the rail, a Strong Arm comparator with an integrated static preamplifier compares the tap with the 1.000 V reference at 10 MHz, and a static latch holds the decision on `flag`. The trim logic runs a binary search with a majority of 16 decisions at each step.

```
 vrail ──┬─────────────┐
         │ divider     │ tap ─────►┌────────────────┐ outp ─►┌────────────┐
         │ string, mux │           │ comparator     │        │ out_latch  │──► flag
 vref ───┤ and twin    │ ref ─────►│ (static preamp │ outn ─►│ detectors, │
         └──────▲──────┘           │  Strong Arm)   │        │ hold, core │
                │ code[4:0]        └───────▲────────┘        │ check      │
         ┌──────┴──────┐                   │ tail            └─────▲──────┘
         │ tarmon_trim │◄── flag     ┌─────┴───────┐  aux          │
         │ (RTL)       │             │ tail_mirror │───────────────┘
         └─────────────┘             └─────▲───────┘
   clk, rst_n, trim_run, code_in           ibias
```

## Results

Every figure below is from the schematics (no block is drawn yet), simulated in ngspice by `signoff run signoff/tarmon.toml` in the CI run of `.ci/run` on a clean clone whose output is kept in `doc/ci_output.txt`; that run ended in SIGNOFF OPEN. A threshold error is at the rail and after trim unless marked raw; offset and noise are at the comparator input.

| Row | Limit | tt | ss_cold | ff_hot |
|---|---|---|---|---|
| function: raw trip and release error at code 16 | ±96 mV | +1.9, +8.1 mV | −0.1, +10.1 mV | +1.9, +10.0 mV |
| flag_delay | ≤ 400 ns | 243 ns | 243 ns | 220 ns |
| powerup_hold: margin, healthy and low rail | ≥ 0 ns | 44.7, 5791 ns | 46.5, 4792 ns | 50.8, 6497 ns |
| trimmed_error: 8 samples, five supply and temperature points each | ±15 mV | −3.0 to +2.1 mV | −3.4 to +2.1 mV | −4.3 to +5.5 mV |
| offset_sigma: 30 samples (stretch 2 mV) | ≤ 4 mV | 1.20 mV | – | – |
| noise: estimate from `.noise` (stretch 0.3 mV) | ≤ 0.6 mV | 0.19 mV | 0.13 mV | 0.28 mV |
| rail_current | ≤ 10 µA | 8.27 µA | – | – |
| core_current | ≤ 30 µA | 8.72 µA | – | – |

The release of the function row is higher than the trip because the 20 mV/µs ramp adds its lag in each direction. The model, the logic's bench and reset test, and the flow are not built yet, and stand in `signoff/pending` with every other open item; CI prints the list. The design benches and their results are in `doc/design_review.rst`, the design failures in `doc/failures.rst`.

## Use

    make          # netlists from the schematics, then the monitor bench at tt
    make test     # unit tests, the RTL test and signoff run on every configuration in signoff/

`make design` runs the design benches (mux, residue, release, chatter and the block benches) at tt, ss_cold and ff_hot into `build/design/`.

## Run time

The whole macro costs about 0.5 s of CPU for each 100 ns clock cycle with a 10 ns largest step (monitor at tt). CPU of each bench at tt, measured on this machine:

| Bench | Runs at tt | CPU |
|---|---|---|
| monitor | 1 | 2.6 min |
| falling | 1 | 2.9 min |
| powerup | 1 | 1.2 min |
| current | 1 | 0.3 min |
| noise | 1 | under 0.1 min |
| offset | 30 samples | 4.0 min |
| trim | 8 samples | 47.6 min |

The whole `signoff run` took 135 CPU-minutes and 17.5 minutes of wall time on 8 cores; the whole of `.ci/run` on a clean clone took 15 to 19 minutes in three runs. If CI passes 30 minutes on 8 cores, the trim bench is cut first: its bisection starts from a bracket of ±6 mV around the previous point in place of ±10 mV, and it takes its two decisions one cycle earlier.

## Tools

The project needs, on PATH: `signoff` (the project's sign-off command), ngspice 45 with libngspice and its `d_cosim` code model for Icarus, xschem, Icarus Verilog, GNU make, and Python 3 with NumPy; and the SKY130 kit (sky130A) under `$PDK_ROOT`. Only a run that ends in SIGNOFF PASS is signed off; SIGNOFF OPEN means that everything that failed is listed in `signoff/pending`.

## Layout of the repository

| Folder | Contents |
|---|---|
| `xschem/` | leaf cells and symbols; `divider.sch` and `out_latch.sch` are typed out by `make_divider.py` and `make_out_latch.py` |
| `spice/` | the core (`tarmon_core`) and the macro (`tarmon`) above the leaves |
| `rtl/` | `tarmon_trim.sv`, the trim search |
| `benches/` | ngspice decks of the rows and the design benches |
| `tarmon/` | Python: offset and threshold bisection, the trim bench, waveform measurements |
| `tests/` | unit tests, the RTL test, `cases/` and `fixtures/` |
| `signoff/` | the configuration, the lock's copy and `pending` |
| `doc/` | design review, failure notes |
