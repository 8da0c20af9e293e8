* Pepper-trip whole monitor through droop events
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

* Every event is judged by its decision with the rail 10 mV or more from the threshold, so the deck
* takes ngspice's default reltol, as the cosim deck does.
.option reltol=1e-3

* Each channel is watched at its own code, so the four runs span the threshold range.
.param channel=0
.param code={channel==0 ? 0 : channel==1 ? 10 : channel==2 ? 21 : 31}
.param vth={0.65+0.01*code}
.param tper={1/fclk}

* bench clock, held high (reset) from 250 to 300 ns
vclk clk_free 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
vstop clk_stop 0 pwl(0 0 250.5n 0 250.6n {vdd} 300.5n {vdd} 300.6n 0)
bclk clk_src 0 v = max(v(clk_free), v(clk_stop))

* droop events on the watched rail
* 40 ns: slow droop 30 mV deep; 130 ns: droop 20 mV deep with 1 ns edges; 270 ns: droop
* while the clock is stopped; 330 ns: rail 15 mV either side of the threshold; 390 and 423 ns:
* deep droops to 0.70 and 0.50 V, each held for 20 ns and ended by a 3 ns return to 11 mV above
* the threshold. Falls from far above the threshold run in the droop bench.
* Each deep return ends 1.5 ns before an evaluation starts (417.5 and 452.5 ns at the source).
* There the sense node lags the rail by a few millivolts at most, so the decision shows the
* inn charge that the droop leaves on ref. At 0.5 ns the mux path alone would still lag by
* tens of millivolts, the case of the droop-edge bench.
* At code 31 the healthy level is the top of the pin range, 1.1 V, which lies above vdd at
* 1.08 V, so every event there starts from it.
* The rail starts 50 mV above the threshold and reaches that level in 2 ns, because an
* operating point with the rail above vdd can fail to converge.
.param vhealthy={channel==3 ? 1.1 : vth+0.05}
vstim stim 0 pwl(0 {vth+0.05} 2n {vhealthy} 40n {vhealthy} 70n {vth-0.03} 90n {vth-0.03} 110n {vhealthy}
+ 131n {vhealthy} 132n {vth-0.02} 160n {vth-0.02} 161n {vhealthy}
+ 270n {vhealthy} 270.1n {vth-0.03} 320n {vth-0.03} 320.1n {vhealthy}
+ 330n {vhealthy} 330.1n {vth+0.015} 350n {vth+0.015} 350.1n {vth-0.015} 370n {vth-0.015}
+ 370.1n {vth+0.015} 390n {vth+0.015} 393n 0.7 413n 0.7 416n {vth+0.011}
+ 423n {vth+0.011} 426n 0.5 448n 0.5 451n {vth+0.011} 458n {vth+0.011})

* the three other rails are busy, 0.5 to 1.1 V
vbusy busy 0 pulse(0.5 1.1 7n 200p 200p 9.8n 20n)

* route the stimulus to the watched channel
.param pick0={channel==0 ? 1 : 0} pick1={channel==1 ? 1 : 0}
.param pick2={channel==2 ? 1 : 0} pick3={channel==3 ? 1 : 0}
brail0 railsrc0 0 v = v(stim)*pick0 + v(busy)*(1-pick0)
brail1 railsrc1 0 v = v(stim)*pick1 + v(busy)*(1-pick1)
brail2 railsrc2 0 v = v(stim)*pick2 + v(busy)*(1-pick2)
brail3 railsrc3 0 v = v(stim)*pick3 + v(busy)*(1-pick3)

.control
save v(stim) v(clk) v(trip) v(probe_vth)
tran 100p 458n
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(stim) v(clk) v(trip) v(probe_vth)
.endc
.end
