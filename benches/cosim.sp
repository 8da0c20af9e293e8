* Pepper-trip whole monitor under its control logic (d_cosim with Icarus)
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture_monitor.inc

* Every rail stays 15 mV or more from the threshold and the logic's timing is judged, not the
* trip point, so the run takes ngspice's default reltol: at 1e-4 it ran more than twice as long.
.option reltol=1e-3

* fixture_monitor.inc reads code for its threshold probe, which holds only until the code change.
.param code=31
.param next_code=0
.param tper={1/fclk}

* supplies and bias
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsrc_ref vref 0 {vref}
isrc_bias vdd ibias {ibias}

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* requests to the logic
* The masks are the RTL's reset and code-change parameters, in cycles; the events below are
* placed from them. Requests move 0.6 ns after a falling edge, well clear of the rising edge
* that registers them. Reset is released before edge 5, channel 3 is asked for 36 edges after
* the reset mask ends and code 0 20 edges later, so the code mask starts two edges after that.
.param reset_mask=180 code_mask=112
.param t_release={4.62*tper} t_channel={(reset_mask+40.62)*tper} t_code={(reset_mask+60.62)*tper}
vrst_n rst_n_req 0 pwl(0 0 {t_release} 0 {t_release+50p} {vdd})
vclear clear_req 0 0
vchannel1 channel1_req 0 pwl(0 0 {t_channel} 0 {t_channel+50p} {vdd})
vchannel0 channel0_req 0 pwl(0 0 {t_channel} 0 {t_channel+50p} {vdd})
.param bit4_now={floor(code/16)} bit4_next={floor(next_code/16)}
.param bit3_now={floor(code/8)-2*floor(code/16)} bit3_next={floor(next_code/8)-2*floor(next_code/16)}
.param bit2_now={floor(code/4)-2*floor(code/8)} bit2_next={floor(next_code/4)-2*floor(next_code/8)}
.param bit1_now={floor(code/2)-2*floor(code/4)} bit1_next={floor(next_code/2)-2*floor(next_code/4)}
.param bit0_now={code-2*floor(code/2)} bit0_next={next_code-2*floor(next_code/2)}
vcode4_req code4_req 0 pwl(0 {vdd*bit4_now} {t_code} {vdd*bit4_now} {t_code+50p} {vdd*bit4_next})
vcode3_req code3_req 0 pwl(0 {vdd*bit3_now} {t_code} {vdd*bit3_now} {t_code+50p} {vdd*bit3_next})
vcode2_req code2_req 0 pwl(0 {vdd*bit2_now} {t_code} {vdd*bit2_now} {t_code+50p} {vdd*bit2_next})
vcode1_req code1_req 0 pwl(0 {vdd*bit1_now} {t_code} {vdd*bit1_now} {t_code+50p} {vdd*bit1_next})
vcode0_req code0_req 0 pwl(0 {vdd*bit0_now} {t_code} {vdd*bit0_now} {t_code+50p} {vdd*bit0_next})

* rails
* The threshold starts at 0.96 V. Channel 0 sits 20 mV above it, droops 20 mV below it after
* the reset mask, and is below it again when the channel change starts, so an early capture on
* channel 3, which sits 20 mV above, would be wrong. Channel 3 droops 20 mV below before the
* code change. As the code moves to 0 (0.65 V) channel 3 steps to 15 mV above the new
* threshold, so every capture while ref falls through it would be wrong, and it droops 15 mV
* below after the code mask. The code step is full scale, the slowest to settle.
.param t_droop0={(reset_mask+12)*tper} t_low0={(reset_mask+30)*tper}
.param t_droop3={(reset_mask+52)*tper} t_step3={(reset_mask+62)*tper+1n}
.param t_late3={(reset_mask+code_mask+72)*tper}
vrail0 railsrc0 0 pwl(0 0.98 {t_droop0} 0.98 {t_droop0+1n} 0.94 {t_droop0+40n} 0.94
+ {t_droop0+41n} 0.98 {t_low0} 0.98 {t_low0+1n} 0.94)
vrail1 railsrc1 0 1.0
vrail2 railsrc2 0 0.55
vrail3 railsrc3 0 pwl(0 0.98 {t_droop3} 0.98 {t_droop3+1n} 0.94 {t_droop3+40n} 0.94
+ {t_droop3+41n} 0.98 {t_step3} 0.98 {t_step3+1n} 0.665 {t_late3} 0.665 {t_late3+1n} 0.635
+ {t_late3+40n} 0.635 {t_late3+41n} 0.665)

* control logic
* Bridge delays are set here, since XSPICE defaults them to 1 ns. clk and trip share the input
* bridge, so the logic samples trip against the same clock as the monitor.
abridge_in [clk rst_n_req clear_req trip channel1_req channel0_req code4_req code3_req code2_req
+ code1_req code0_req] [d_clk d_rst_n d_clear d_trip d_channel1 d_channel0 d_code4 d_code3
+ d_code2 d_code1 d_code0] bridge_in
.model bridge_in adc_bridge in_low={vdd/2} in_high={vdd/2} rise_delay=10p fall_delay=10p
actrl [d_clk d_rst_n d_clear d_trip d_channel1 d_channel0 d_code4 d_code3 d_code2 d_code1
+ d_code0] [d_en d_sel1 d_sel0 d_code4_q d_code3_q d_code2_q d_code1_q d_code0_q d_valid d_droop
+ d_flag d_count7 d_count6 d_count5 d_count4 d_count3 d_count2 d_count1 d_count0] ctrl
.model ctrl d_cosim simulation="ivlng" sim_args=["cosim_ctrl.vvp"] delay=100p
abridge_out [d_en d_sel1 d_sel0 d_code4_q d_code3_q d_code2_q d_code1_q d_code0_q d_valid d_droop]
+ [en_q sel1_q sel0_q code4_q code3_q code2_q code1_q code0_q valid droop] bridge_out
.model bridge_out dac_bridge out_low=0 out_high={vdd} out_undef={vdd/2} t_rise=50p t_fall=50p

* The logic's pins reach the monitor through two kit inverters each, as from a flip-flop.
xen_a en_b en_q vdd_bench 0 sg13g2_inv_1
xen_b en en_b vdd_bench 0 sg13g2_inv_1
xsel1_a sel1_b sel1_q vdd_bench 0 sg13g2_inv_1
xsel1_b sel1 sel1_b vdd_bench 0 sg13g2_inv_1
xsel0_a sel0_b sel0_q vdd_bench 0 sg13g2_inv_1
xsel0_b sel0 sel0_b vdd_bench 0 sg13g2_inv_1
xcode4_a code4_b code4_q vdd_bench 0 sg13g2_inv_1
xcode4_b code4 code4_b vdd_bench 0 sg13g2_inv_1
xcode3_a code3_b code3_q vdd_bench 0 sg13g2_inv_1
xcode3_b code3 code3_b vdd_bench 0 sg13g2_inv_1
xcode2_a code2_b code2_q vdd_bench 0 sg13g2_inv_1
xcode2_b code2 code2_b vdd_bench 0 sg13g2_inv_1
xcode1_a code1_b code1_q vdd_bench 0 sg13g2_inv_1
xcode1_b code1 code1_b vdd_bench 0 sg13g2_inv_1
xcode0_a code0_b code0_q vdd_bench 0 sg13g2_inv_1
xcode0_b code0 code0_b vdd_bench 0 sg13g2_inv_1

.control
set num_threads=1
* XSPICE devices cut trtol to 1 for the whole circuit, which doubles the run time. At 7, the
* other benches' value, the runs at ss, 125 C, 1.08 V and ss, -40 C, 1.32 V stopped on a
* timestep too small near 1.9 us; at 4 they and the four corners run through with the same
* captures as at 2.
set xtrtol=4
* The logic is compiled here, after the circuit is read and before d_cosim loads it at the
* start of tran.
shell rm -f cosim_ctrl.vvp
shell iverilog -g2012 -s cosim_ctrl -o cosim_ctrl.vvp $ROOT/benches/cosim_ctrl.sv $ROOT/rtl/droop_ctrl.sv
save v(clk) v(trip) v(en) v(sel0) v(sel1) v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(droop) v(railsrc0) v(railsrc1) v(railsrc2) v(railsrc3)
* 36 cycles after t_late3
tran 1n 2000n
set wr_singlescale
set wr_vecnames
wrdata cosim.txt v(clk) v(trip) v(en) v(sel0) v(sel1) v(code0) v(code1) v(code2) v(code3) v(code4) v(valid) v(droop) v(railsrc0) v(railsrc1) v(railsrc2) v(railsrc3)
.endc
.end
