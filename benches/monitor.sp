* Pepper-trip whole monitor through droop events
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

* Each channel is watched at its own code, so the four runs span the threshold range.
.param channel=0
.param code={channel==0 ? 0 : channel==1 ? 10 : channel==2 ? 21 : 31}
.param vth={0.65+0.01*code}
.param tper={1/fclk}

* bench clock, held high (reset) from 250 to 300 ns
vclk clk_free 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
vstop clk_stop 0 pwl(0 0 250.5n 0 250.6n {vdd} 299.4n {vdd} 299.5n 0)
bclk clk_src 0 v = max(v(clk_free), v(clk_stop))

* droop events on the watched rail
* 40 ns: slow droop 30 mV deep; 152 ns: fast fall from 1.0 V crossing the threshold 0.5 ns
* before an evaluation; 212 ns: the same from 1.1 V; 270 ns: droop while the clock is stopped;
* 330 ns: rail 15 mV either side of the threshold.
vstim stim 0 pwl(0 {vth+0.05} 40n {vth+0.05} 70n {vth-0.03} 90n {vth-0.03} 110n {vth+0.05}
+ 115n {vth+0.05} 115.1n 1.0 151.9n 1.0 152n {vth-0.015} 172n {vth-0.015} 172.1n {vth+0.05}
+ 175n {vth+0.05} 175.1n 1.1 211.9n 1.1 212n {vth-0.015} 232n {vth-0.015} 232.1n {vth+0.05}
+ 270n {vth+0.05} 270.1n {vth-0.03} 320n {vth-0.03} 320.1n {vth+0.05}
+ 330n {vth+0.05} 330.1n {vth+0.015} 350n {vth+0.015} 350.1n {vth-0.015} 370n {vth-0.015}
+ 370.1n {vth+0.015} 390n {vth+0.015})

* the three other rails are busy, 0.5 to 1.1 V
vbusy busy 0 pulse(0.5 1.1 7n 200p 200p 9.8n 20n)

* route the stimulus to the watched channel
brail0 railsrc0 0 v = v(stim)*{channel==0 ? 1 : 0} + v(busy)*{channel==0 ? 0 : 1}
brail1 railsrc1 0 v = v(stim)*{channel==1 ? 1 : 0} + v(busy)*{channel==1 ? 0 : 1}
brail2 railsrc2 0 v = v(stim)*{channel==2 ? 1 : 0} + v(busy)*{channel==2 ? 0 : 1}
brail3 railsrc3 0 v = v(stim)*{channel==3 ? 1 : 0} + v(busy)*{channel==3 ? 0 : 1}

.control
save v(stim) v(clk) v(trip) v(probe_vth)
tran 20p 395n
set wr_singlescale
set wr_vecnames
wrdata monitor.txt v(stim) v(clk) v(trip) v(probe_vth)
.endc
.end
