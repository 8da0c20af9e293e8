* Pepper-trip droop monitor, top level (wiring only)
.subckt droop_monitor rail0 rail1 rail2 rail3 sel0 sel1 en code0 code1 code2 code3 code4
+ vref ibias clk trip tripb vdd vss

* sense path and threshold
xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd vss mux4
xladder vref code0 code1 code2 code3 code4 ref vdd vss ladder

* clock phases, comparator, output latch
xphase clk clk_int clkb_int clkbnew_int vdd vss phase_gen
xcmp sense ref clk_int clkb_int clkbnew_int ibias outp outn vdd vss comparator
xsr outn outp trip tripb vdd vss sr_latch

* estimated wire loads between blocks
* About 50 um of Metal2 a net at 0.1 fF/um for sense and ref, 20 to 30 um for the rest.
cw_sense sense vss 5f
cw_ref ref vss 5f
cw_clk clk_int vss 3f
cw_clkb clkb_int vss 3f
cw_clkbnew clkbnew_int vss 3f
cw_outp outp vss 2f
cw_outn outn vss 2f
.ends droop_monitor
