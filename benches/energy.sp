* Pepper-trip energy a decision, each block on its own supply
.include sg13g2_stdcell.spice

.param code=15 channel=0
.param tper={1/fclk}

* supplies and bias
* Each block takes vdd through its own 0 V source, so i(vblock_NAME) is that block's current alone.
* The bench's drivers and loads run from vdd_bench.
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vblock_mux vdd vdd_mux 0
vblock_ladder vdd vdd_ladder 0
vblock_comparator vdd vdd_comparator 0
vblock_phase_gen vdd vdd_phase_gen 0
vblock_sr_latch vdd vdd_sr_latch 0
vblock_bias vdd vdd_bias 0
vsrc_ref vref 0 {vref}
isrc_bias vdd_bias ibias {ibias}

* code, channel and enable pins
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}
vsel0 sel0 0 {vdd*(channel-2*floor(channel/2))}
vsel1 sel1 0 {vdd*floor(channel/2)}
ven en 0 {vdd}

* clock through kit inverters
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk clk_mid vdd_bench 0 sg13g2_inv_4

* rail 20 mV either side of the threshold, so the output toggles every cycle
vrail railsrc0 0 pulse({0.67+0.01*code} {0.63+0.01*code} {tper} 50p 50p {tper-50p} {2*tper})
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9
vidle3 railsrc3 0 0.9
rsrc0 railsrc0 rail0 {rsrc}
rsrc1 railsrc1 rail1 {rsrc}
rsrc2 railsrc2 rail2 {rsrc}
rsrc3 railsrc3 rail3 {rsrc}

* the monitor's blocks, wired as in droop_monitor.spice
xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd_mux 0 mux4
xladder vref code0 code1 code2 code3 code4 ref vdd_ladder 0 ladder
xphase clk clk_int clkb_int clkbnew_int vdd_phase_gen 0 phase_gen
xcmp sense ref clk_int clkb_int clkbnew_int ibias outp outn vdd_comparator 0 comparator
xsr outn outp trip tripb vdd_sr_latch 0 sr_latch

* estimated wire loads, as in droop_monitor.spice
cw_sense sense 0 5f
cw_ref ref 0 5f
cw_clk clk_int 0 3f
cw_clkb clkb_int 0 3f
cw_clkbnew clkbnew_int 0 3f
cw_outp outp 0 2f
cw_outn outn 0 2f

* the logic's inputs
xload_trip trip_load trip vdd_bench 0 sg13g2_inv_1
xload_tripb tripb_load tripb vdd_bench 0 sg13g2_inv_1

.tran 50p {24*tper}

* mean currents over 20 cycles
.meas tran mux_current avg i(vblock_mux) from={4*tper} to={24*tper}
.meas tran ladder_current avg i(vblock_ladder) from={4*tper} to={24*tper}
.meas tran comparator_current avg i(vblock_comparator) from={4*tper} to={24*tper}
.meas tran phase_gen_current avg i(vblock_phase_gen) from={4*tper} to={24*tper}
.meas tran sr_latch_current avg i(vblock_sr_latch) from={4*tper} to={24*tper}
.meas tran bias_current avg i(vblock_bias) from={4*tper} to={24*tper}
.meas tran supply_current avg i(vsup) from={4*tper} to={24*tper}
.meas tran reference_current avg i(vsrc_ref) from={4*tper} to={24*tper}

* the figures are void unless the output toggled through the window
.meas tran tenth_rise when v(trip)='vdd/2' rise=10 from={4*tper}
.meas tran mux_current_ua param='mux_current*1e6 + 0*tenth_rise'
.meas tran ladder_current_ua param='ladder_current*1e6 + 0*tenth_rise'
.meas tran comparator_current_ua param='comparator_current*1e6 + 0*tenth_rise'
.meas tran phase_gen_current_ua param='phase_gen_current*1e6 + 0*tenth_rise'
.meas tran sr_latch_current_ua param='sr_latch_current*1e6 + 0*tenth_rise'
.meas tran bias_current_ua param='bias_current*1e6 + 0*tenth_rise'
.meas tran supply_current_ua param='-supply_current*1e6 + 0*tenth_rise'
.meas tran reference_current_ua param='-reference_current*1e6 + 0*tenth_rise'
.meas tran mux_energy_fj param='vdd*mux_current*tper*1e15 + 0*tenth_rise'
.meas tran ladder_energy_fj param='vdd*ladder_current*tper*1e15 + 0*tenth_rise'
.meas tran comparator_energy_fj param='vdd*comparator_current*tper*1e15 + 0*tenth_rise'
.meas tran phase_gen_energy_fj param='vdd*phase_gen_current*tper*1e15 + 0*tenth_rise'
.meas tran sr_latch_energy_fj param='vdd*sr_latch_current*tper*1e15 + 0*tenth_rise'
.meas tran bias_energy_fj param='vdd*bias_current*tper*1e15 + 0*tenth_rise'
.meas tran supply_energy_fj param='-vdd*supply_current*tper*1e15 + 0*tenth_rise'
.meas tran reference_energy_fj param='-vref*reference_current*tper*1e15 + 0*tenth_rise'
.end
