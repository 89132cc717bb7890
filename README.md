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

Every figure comes from `signoff run signoff/tarmon.toml` on the schematics (no block is drawn yet), in the run named in the last column. A post-trim threshold error is at the rail; input-referred figures are at the comparator input.

| Row | Limit | tt | ss_cold | ff_hot | Run |
|---|---|---|---|---|---|
| function (raw trip and release error at code 16) | ±96 mV | | | | |
| flag_delay | ≤ 400 ns | | | | |
| powerup_hold (hold margin) | ≥ 0 ns | | | | |
| trimmed_error, 8 samples a corner | ±15 mV | | | | |
| offset_sigma, 30 samples (stretch 2 mV) | ≤ 4 mV | | | | |
| noise, estimate from `.noise` (stretch 0.3 mV) | ≤ 0.6 mV | | | | |
| rail_current | ≤ 10 µA | | – | – | |
| core_current | ≤ 30 µA | | – | – | |

Rows not met or not built stand in `signoff/pending`, which CI prints.

## Use

    make          # netlists from the schematics, then the monitor bench at tt
    make test     # unit tests, the RTL test and signoff run on every configuration in signoff/

`make design` runs the design benches (mux, residue, release, chatter and the block benches) at tt, ss_cold and ff_hot into `build/design/`.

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
