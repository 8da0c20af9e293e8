* Pepper-trip kickback at the mux output
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

* A 1 TOhm leak on every node lets the operating point converge at slow with the rail at 0.5 or 1.1 V.
.option rshunt=1e12

.param code=15 channel=0
.param tper={1/fclk}

* Rail 1 mV above the threshold keeps every decision close, so the latch regenerates slowly.
* Set rail to run the same deck anywhere in the pins' 0.5 to 1.1 V range.
.param rail={0.651+0.01*code}
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
vrail railsrc0 0 {rail}
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9
vidle3 railsrc3 0 0.9

.control
save v(xdut.sense) v(railsrc0) v(xdut.ref) v(clk) v(xdut.xcmp.tail) v(xdut.xcmp.drain1) v(xdut.xcmp.drain2)
tran 20p 60n
set wr_singlescale
set wr_vecnames
wrdata kickback.txt v(xdut.sense) v(railsrc0) v(xdut.ref) v(clk) v(xdut.xcmp.tail) v(xdut.xcmp.drain1) v(xdut.xcmp.drain2)
.endc
.end
