* Whole monitor with its clock driver, rail sources and output loads

* clock through kit inverters
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk clk_mid vdd_bench 0 sg13g2_inv_4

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
