* Pepper-trip latency of the drawn core alone
.include sg13g2_stdcell.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sr_latch.spice

.param vcm=0.8 overdrive=5m
.param tper={1/fclk}

* supplies and bias
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
isrc_bias vdd ibias {ibias}

* clock through kit inverters
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk_in clk_mid vdd_bench 0 sg13g2_inv_4

* inp steps 5 mV either side of inn every cycle, so every decision flips
vcommon common 0 {vcm}
vsquare srcp common pulse({overdrive} {-overdrive} {2*tper} 50p 50p {tper-50p} {2*tper})
rsrcp srcp inp {rsrc}
rsrcn common inn {rsrc}

xpg clk_in clk clkb clkbnew vdd vss phase_gen
xcmp inp inn clk clkb clkbnew ibias outp outn vdd vss comparator
xsr outn outp trip tripb vdd vss sr_latch
xload trip_load trip vdd_bench 0 sg13g2_inv_1
xloadb tripb_load tripb vdd_bench 0 sg13g2_inv_1

.control
save v(clk_in) v(trip) v(srcp)
tran 50p 55n
set wr_singlescale
set wr_vecnames
wrdata core_latency.txt v(clk_in) v(trip) v(srcp)
.endc
.end
