* Pepper-trip first decision after a fast droop
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

.param channel=0
.param code={channel==0 ? 0 : channel==1 ? 10 : channel==2 ? 21 : 31}
.param vth={0.65+0.01*code}
.param tper={1/fclk}

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* The rail sits at 1.0 V, then at 1.1 V, and each time falls in 100 ps to 15 mV below the
* threshold, crossing it 0.5 ns before an evaluation starts (52.5 and 112.5 ns at the source).
* Then it falls from 1.1 V to 20 mV below the threshold with a 1 ns edge (201 to 202 ns).
* Last come deep droops to 0.70 and 0.50 V, each held for over 20 ns and ended by a 1 ns return
* to 11 mV above the threshold. The first two returns end 0.5 ns before an evaluation starts
* (247.5 and 277.5 ns), the last two 1.5 ns before one (307.5 and 337.5 ns). Each fall into a
* deep droop passes the threshold over 4 ns before the next evaluation, so only the returns are
* close calls.
.param vback={vth+0.011}
vstim stim 0 pwl(0 1.0 51.9n 1.0 52n {vth-0.015} 72n {vth-0.015} 72.1n 1.1
+ 111.9n 1.1 112n {vth-0.015} 132n {vth-0.015} 132.1n 1.1 201n 1.1 202n {vth-0.02}
+ 222.5n {vth-0.02} 223.5n 0.7 246n 0.7 247n {vback} 253n {vback} 254n 0.5 276n 0.5 277n {vback}
+ 283n {vback} 284n 0.7 305n 0.7 306n {vback} 313n {vback} 314n 0.5 335n 0.5 336n {vback} 343n {vback})

* the other rails sit healthy
.param pick0={channel==0 ? 1 : 0} pick1={channel==1 ? 1 : 0}
.param pick2={channel==2 ? 1 : 0} pick3={channel==3 ? 1 : 0}
brail0 railsrc0 0 v = v(stim)*pick0 + 0.9*(1-pick0)
brail1 railsrc1 0 v = v(stim)*pick1 + 0.9*(1-pick1)
brail2 railsrc2 0 v = v(stim)*pick2 + 0.9*(1-pick2)
brail3 railsrc3 0 v = v(stim)*pick3 + 0.9*(1-pick3)

.control
save v(stim) v(clk) v(trip) v(probe_vth) v(xdut.sense) v(xdut.ref)
tran 50p 343n
set wr_singlescale
set wr_vecnames
wrdata droop.txt v(stim) v(clk) v(trip) v(probe_vth) v(xdut.sense) v(xdut.ref)
.endc
.end
