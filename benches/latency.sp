* Pepper-trip latency at 5 mV overdrive
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

.param code=0 channel=0
.param tper={1/fclk}
.param tstart={4*tper}

* ramp end points and the square wave, set between runs
.param vhigh={0.65+0.01*code} vlow={0.65+0.01*code} tramp={10*tper} overdrive=0

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* rail0 carries the stimulus, the other rails sit healthy
vramp rail_ramp 0 pwl(0 {vhigh} {tstart} {vhigh} {tstart+tramp} {vlow})
vsquare railsrc0 rail_ramp pulse({overdrive} {-overdrive} {tstart} 50p 50p {tper-50p} {2*tper})
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9
vidle3 railsrc3 0 0.9

.control
save v(clk) v(trip) v(railsrc0) v(probe_tper) v(probe_vth) v(probe_vdd)

* Each tran makes a new plot, so figures carried between runs are kept as variables.

* coarse search, five one-cycle runs with the rail held
* Each run starts from its own operating point and halves a 64 mV bracket about the threshold,
* so the trip point ends between two levels 2 mV apart.
op
let tper = v(probe_tper)
let half = v(probe_vdd)/2
let tfrom = 4*tper
let tread = 0.95*tper
let vth = v(probe_vth)
set tper = $&tper
set half = $&half
set tfrom = $&tfrom
set tread = $&tread
set vth = $&vth
let value = $vth - 32m
set below = $&value
let value = $vth + 32m
set above = $&value
repeat 5
  let value = ($below + $above)/2
  set trial = $&value
  alterparam vhigh = $trial
  alterparam vlow = $trial
  reset
  tran 200p $tper
  meas tran tripped find v(trip) at=$tread
  if tripped > $half
    set below = $trial
  else
    set above = $trial
  end
end
let vcoarse = $below
* The fine ramp covers the bracket with 1 mV to spare on either side.
let vhigh = vcoarse + 3m
let vlow = vcoarse - 1m
let tramp = 16*$tper
alterparam vhigh = $&vhigh
alterparam vlow = $&vlow
alterparam tramp = $&tramp
reset

* fine ramp, 0.25 mV a cycle
tran 200p 110n
meas tran ttrip when v(trip)=$half rise=1 from=$tfrom
let tedge = $tper/2 + $tper*floor((ttrip - $tper/2)/$tper)
meas tran vtrip find v(railsrc0) at=$&tedge
let trip_point_mv = (vtrip - v(probe_vth)[0])*1000
echo "trip_point_mv = $&trip_point_mv"
alterparam vhigh = $&vtrip
alterparam vlow = $&vtrip
alterparam overdrive = 5m
reset

* 5 mV either side of the trip point, the decision flips every cycle
tran 50p 75n
set wr_singlescale
set wr_vecnames
wrdata latency.txt v(clk) v(trip) v(railsrc0)
.endc
.end
