* Shared bench fixture for decks that instantiate the whole monitor

* supplies and bias
* The bench's own drivers and loads run from vdd_bench, so i(vsup) is the IP's current alone.
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsrc_ref vref 0 {vref}
isrc_bias vdd ibias {ibias}

* clock through kit inverters
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk clk_mid vdd_bench 0 sg13g2_inv_4

* code, channel and enable pins
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}
vsel0 sel0 0 {vdd*(channel-2*floor(channel/2))}
vsel1 sel1 0 {vdd*floor(channel/2)}
ven en 0 {vdd}

* rail source impedance
rsrc0 railsrc0 rail0 {rsrc}
rsrc1 railsrc1 rail1 {rsrc}
rsrc2 railsrc2 rail2 {rsrc}
rsrc3 railsrc3 rail3 {rsrc}

* monitor and the logic's inputs
xdut rail0 rail1 rail2 rail3 sel0 sel1 en code0 code1 code2 code3 code4 vref ibias clk trip tripb vdd 0
+ droop_monitor
xload_trip trip_load trip vdd_bench 0 sg13g2_inv_1
xload_tripb tripb_load tripb vdd_bench 0 sg13g2_inv_1

* parameter probes
* ngspice's control language cannot read .param values, so the few it needs are copied onto nodes.
vprobe_tper probe_tper 0 {1/fclk}
vprobe_vth probe_vth 0 {0.65+0.01*code}
vprobe_vdd probe_vdd 0 {vdd}
