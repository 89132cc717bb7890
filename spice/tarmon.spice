.subckt tarmon vrail vdd vss vref ibias clk code0 code1 code2 code3 code4 trim_run flag
xdivider vrail vdd vss vref code0 code1 code2 code3 code4 flag trim_run tap ref divider
xcore vdd vss clk tap ref ibias outp outn aux tarmon_core
xlatch vdd vss outp outn vref aux flag out_latch

* wire load estimates between blocks
cwire_tap tap vss 5f
cwire_ref ref vss 5f
cwire_outp outp vss 3f
cwire_outn outn vss 3f
cwire_aux aux vss 5f
cwire_flag flag vss 3f
cwire_trim_run trim_run vss 3f
cwire_vref vref vss 10f
.ends tarmon
