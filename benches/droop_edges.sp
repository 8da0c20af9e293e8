* Pepper-trip first decision after droops with slow edges
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

* Every event is judged by its decision with the rail 10 mV or more from the threshold, so the deck
* takes ngspice's default reltol, as the cosim deck does.
.option reltol=1e-3

.param channel=0
.param code={channel==0 ? 0 : channel==1 ? 10 : channel==2 ? 21 : 31}
.param vth={0.65+0.01*code}
.param tper={1/fclk}

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* The rail falls from 1.1 V to 20 mV below the threshold, first with a 3 ns edge, then
* with a 10 ns edge. Each edge passes 10 mV below the threshold at 52.1 and 112.1 ns,
* just over 0.5 ns before an evaluation starts, so that evaluation must catch it.
* The rail starts 50 mV above the threshold and reaches 1.1 V in 2 ns, because at slow the
* operating point with the rail above vdd does not converge.
.param depth={1.1-vth+0.02}
.param early={(1.1-vth+0.01)/depth}
.param start3={52.1n-3n*early} start10={112.1n-10n*early}
vstim stim 0 pwl(0 {vth+0.05} 2n 1.1 {start3} 1.1 {start3+3n} {vth-0.02} 72n {vth-0.02} 72.1n 1.1
+ {start10} 1.1 {start10+10n} {vth-0.02} 132n {vth-0.02})

* the other rails sit healthy
.param pick0={channel==0 ? 1 : 0} pick1={channel==1 ? 1 : 0}
.param pick2={channel==2 ? 1 : 0} pick3={channel==3 ? 1 : 0}
brail0 railsrc0 0 v = v(stim)*pick0 + 0.9*(1-pick0)
brail1 railsrc1 0 v = v(stim)*pick1 + 0.9*(1-pick1)
brail2 railsrc2 0 v = v(stim)*pick2 + 0.9*(1-pick2)
brail3 railsrc3 0 v = v(stim)*pick3 + 0.9*(1-pick3)

.control
save v(stim) v(clk) v(trip) v(probe_vth) v(xdut.sense)
tran 50p 135n
set wr_singlescale
set wr_vecnames
wrdata droop_edges.txt v(stim) v(clk) v(trip) v(probe_vth) v(xdut.sense)
.endc
.end
