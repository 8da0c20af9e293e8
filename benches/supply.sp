* Pepper-trip supply current at 200 MHz
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

.param code=15 channel=0
.param tper={1/fclk}

* Rail 20 mV either side of the threshold, so the output toggles every cycle.
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
vrail railsrc0 0 pulse({0.67+0.01*code} {0.63+0.01*code} {tper} 50p 50p {tper-50p} {2*tper})
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9
vidle3 railsrc3 0 0.9

.tran 50p {24*tper}
.meas tran supply_current avg i(vsup) from={4*tper} to={24*tper}

* the figure is void unless the output toggled through the window
.meas tran eighth_rise when v(trip)='vdd/2' rise=8 from={4*tper}
.meas tran supply_current_ma param='-supply_current*1000 + 0*eighth_rise'
.end
