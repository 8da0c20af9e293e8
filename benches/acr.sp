* Pepper-trip latency with the current reuse working and held off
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
isrc_bias_on vdd ibias_on {ibias}
isrc_bias_off vdd ibias_off {ibias}

* clock through kit inverters, one driver a copy
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_on clk_in_on clk_mid vdd_bench 0 sg13g2_inv_4
xclk_off clk_in_off clk_mid vdd_bench 0 sg13g2_inv_4

* inp steps 5 mV either side of inn every cycle, so every decision flips
vcommon common 0 {vcm}
vsquare srcp common pulse({overdrive} {-overdrive} {2*tper} 50p 50p {tper-50p} {2*tper})

* copy with working current reuse
rsrcp_on srcp inp_on {rsrc}
rsrcn_on common inn_on {rsrc}
xpg_on clk_in_on clk_on clkb_on clkbnew_on vdd vss phase_gen
xcmp_on inp_on inn_on clk_on clkb_on clkbnew_on ibias_on outp_on outn_on vdd vss comparator
xsr_on outn_on outp_on trip_on tripb_on vdd vss sr_latch
xload_on trip_load_on trip_on vdd_bench 0 sg13g2_inv_1
xloadb_on tripb_load_on tripb_on vdd_bench 0 sg13g2_inv_1

* copy with the reuse switches held open by a kit tie cell
* Its phase_gen still drives clkbnew, into a wire load, so both copies see the same clock edges.
rsrcp_off srcp inp_off {rsrc}
rsrcn_off common inn_off {rsrc}
xpg_off clk_in_off clk_off clkb_off clkbnew_free vdd vss phase_gen
cw_free clkbnew_free vss 3f
xhold_off clkbnew_off vdd vss sg13g2_tiehi
xcmp_off inp_off inn_off clk_off clkb_off clkbnew_off ibias_off outp_off outn_off vdd vss comparator
xsr_off outn_off outp_off trip_off tripb_off vdd vss sr_latch
xload_off trip_load_off trip_off vdd_bench 0 sg13g2_inv_1
xloadb_off tripb_load_off tripb_off vdd_bench 0 sg13g2_inv_1

.control
save v(clk_in_on) v(srcp) v(trip_on) v(trip_off)
tran 50p 55n
set wr_singlescale
set wr_vecnames
wrdata acr.txt v(clk_in_on) v(srcp) v(trip_on) v(trip_off)
.endc
.end
