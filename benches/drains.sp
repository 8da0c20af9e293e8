* Pepper-trip PA1 drain time constants and level delays at the top code
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

.param channel=3 code=31
.param vth={0.65+0.01*code}
.param tper={1/fclk}

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* The operating point and the AC run hold the rail at the threshold, where PA1 is balanced.
* In the transient the rail rises to 1.1 V, the top of the pin range, and falls in 1 ns to
* 20 mV below the threshold 1.5 ns before an evaluation starts, as in the monitor bench.
vrail railsrc3 0 dc {vth} ac 1 pwl(0 {vth} 2n 1.1 11n 1.1 12n {vth-0.02} 17n {vth-0.02})
vidle0 railsrc0 0 0.9
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9

.control
save v(xdut.sense) v(xdut.ref) v(xdut.xcmp.drain1) v(xdut.xcmp.drain2) v(xdut.xcmp.level1) v(xdut.xcmp.level2)

* drain time constants from PA1's own response to its differential input
op
ac dec 40 1e6 1e11
let input = v(xdut.sense) - v(xdut.ref)
let gain1 = db(v(xdut.xcmp.drain1)/input)
let gain2 = db(v(xdut.xcmp.drain2)/input)
meas ac drain1_gain_db find gain1 at=1e6
meas ac drain2_gain_db find gain2 at=1e6
let corner1 = drain1_gain_db - 3
let corner2 = drain2_gain_db - 3
meas ac drain1_corner_hz when gain1=corner1 fall=1
meas ac drain2_corner_hz when gain2=corner2 fall=1
let tau1 = 1e9/(2*pi*drain1_corner_hz)
let tau2 = 1e9/(2*pi*drain2_corner_hz)
echo "drain1_tau_ns = $&tau1"
echo "drain2_tau_ns = $&tau2"
echo "drain_tau_ns = $&tau1"
echo "drain_tau_ns = $&tau2"

* delays after the sense node crosses ref on the fall
tran 20p 14n
let drains = v(xdut.xcmp.drain1) - v(xdut.xcmp.drain2)
let levels = v(xdut.xcmp.level1) - v(xdut.xcmp.level2)
let below = v(xdut.sense) - v(xdut.ref)
meas tran sense_crossing_s when below=0 fall=1 from=11n
meas tran drain_crossing_s when drains=0 rise=1 from=11n
meas tran level_crossing_s when levels=0 rise=1 from=11n
meas tran plateau_drains_v find drains at=11n
let drain_delay = 1e9*(drain_crossing_s - sense_crossing_s)
let level_delay = 1e9*(level_crossing_s - sense_crossing_s)

echo "drain_delay_ns = $&drain_delay"
echo "level_delay_ns = $&level_delay"
.endc
.end
