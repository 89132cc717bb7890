.subckt tarmon_core_plain vdd vss clk inp inn ibias outp outn aux
xcomparator vdd vss clk inp inn tail outp outn strongarm_plain

* the mirror stays to bias the out_latch through aux. Its tail output sinks its 4 uA
* straight from the core, so the pair carries no static current.
xmirror vdd vss ibias vdd aux tail_mirror
.ends tarmon_core_plain
