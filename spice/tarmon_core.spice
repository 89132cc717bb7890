.subckt tarmon_core vdd vss clk inp inn ibias outp outn aux
xcomparator vdd vss clk inp inn tail outp outn comparator
xmirror vdd vss ibias tail aux tail_mirror

* wire load estimates
cwire_tail tail vss 3f
.ends tarmon_core
