* Pepper-trip trip point against the programmed threshold
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture.inc

.param code=15 channel=0

* ramps=1 stops after the falling ramps, for mismatch samples of the falling trip point alone
.param ramps=3
vprobe_ramps probe_ramps 0 {ramps}
.param tper={1/fclk}
.param tstart={4*tper}

* rail level before tstart, ramp end points and length, set between runs
.param vpre={0.65+0.01*code} vbegin={0.65+0.01*code} vend={0.65+0.01*code} tramp={20*tper}

* The rail starts at vinit and reaches vpre 2 ns later. At slow the operating point with the
* rail at 1.1 V, above vdd, does not converge, so the run after the fast fall starts lower.
.param vinit={vpre}

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* rail0 carries the ramp, the other rails sit healthy
vramp railsrc0 0 pwl(0 {vinit} 2n {vpre} {tstart} {vpre} {tstart+100p} {vbegin} {tstart+tper} {vbegin}
+ {tstart+tper+tramp} {vend})
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9
vidle3 railsrc3 0 0.9

.control
save v(trip) v(railsrc0) v(xdut.ref) v(probe_tper) v(probe_vth) v(probe_vdd) v(probe_ramps)

* The trip point is the rail at the start of the first evaluation that
* decided the other way, and ref is read at that instant too. Each tran
* makes a new plot, so figures carried between runs are kept as variables.

* coarse search, five one-cycle runs with the rail held
* Each run starts from its own operating point and halves a 64 mV bracket about the threshold,
* so the trip point ends between two levels 2 mV apart.
op
let tper = v(probe_tper)
let half = v(probe_vdd)/2
let tfrom = 5*tper
let vth = v(probe_vth)
let ramps = v(probe_ramps)
let tread = 0.95*tper
set ramps = $&ramps
set tper = $&tper
set half = $&half
set tfrom = $&tfrom
set vth = $&vth
set tread = $&tread
let value = $vth - 32m
set below = $&value
let value = $vth + 32m
set above = $&value
repeat 5
  let value = ($below + $above)/2
  set trial = $&value
  alterparam vinit = $trial
  alterparam vpre = $trial
  alterparam vbegin = $trial
  alterparam vend = $trial
  reset
  tran 100p $tper
  meas tran tripped find v(trip) at=$tread
  if tripped > $half
    set below = $trial
  else
    set above = $trial
  end
end
* The fine ramp covers the bracket with 1 mV to spare on either side.
let vbegin = $below + 3m
let vend = $below - 1m
let tramp = 16*$tper
alterparam vinit = $&vbegin
alterparam vpre = $&vbegin
alterparam vbegin = $&vbegin
alterparam vend = $&vend
alterparam tramp = $&tramp
reset

* falling, fine ramp at 0.25 mV a cycle
tran 100p 110n
meas tran ttrip when v(trip)=$half rise=1 from=$tfrom
let tedge = $tper/2 + $tper*floor((ttrip - $tper/2)/$tper)
meas tran vfall find v(railsrc0) at=$&tedge
meas tran reffall find v(xdut.ref) at=$&tedge
let trip_error_mv = (vfall - $vth)*1000
let ref_error_mv = (reffall - $vth)*1000
echo "trip_error_mv = $&trip_error_mv"
echo "ref_error_mv = $&ref_error_mv"
echo "trip_fall_error_mv = $&trip_error_mv"
set vfall = $&vfall
if $ramps > 1

* The rising trip point lies within a fraction of a millivolt of the falling one (at most
* 0.375 mV over the corners and codes), so the rising fine ramp covers 1 mV either side of
* vfall and needs no coarse ramp of its own.
let vbegin = $vfall - 1m
let vend = $vfall + 1m
let tramp = 8*$tper
alterparam vinit = $&vbegin
alterparam vpre = $&vbegin
alterparam vbegin = $&vbegin
alterparam vend = $&vend
alterparam tramp = $&tramp
reset

* rising, fine ramp at 0.25 mV a cycle
tran 100p 70n
meas tran ttrip when v(trip)=$half fall=1 from=$tfrom
let tedge = $tper/2 + $tper*floor((ttrip - $tper/2)/$tper)
meas tran vrise find v(railsrc0) at=$&tedge
meas tran refrise find v(xdut.ref) at=$&tedge
let trip_error_mv = (vrise - $vth)*1000
let ref_error_mv = (refrise - $vth)*1000
echo "trip_error_mv = $&trip_error_mv"
echo "ref_error_mv = $&ref_error_mv"

* falling fine ramp straight after a fast fall from 1.1 V
* The input pair's charge lands on the hold cap here, which slow ramps never show. The
* ramp keeps its 3 mV lead, since the trip point it finds depends on the time since the fall.
let vbegin = $vfall + 3m
let vend = $vfall - 3m
let tramp = 24*$tper
alterparam vpre = 1.1
alterparam vinit = $&vbegin
alterparam vbegin = $&vbegin
alterparam vend = $&vend
alterparam tramp = $&tramp
reset
tran 100p 150n
meas tran ttrip when v(trip)=$half rise=1 from=$tfrom
let tedge = $tper/2 + $tper*floor((ttrip - $tper/2)/$tper)
meas tran vafter find v(railsrc0) at=$&tedge
meas tran refafter find v(xdut.ref) at=$&tedge
let trip_error_mv = (vafter - $vth)*1000
let ref_error_mv = (refafter - $vth)*1000
echo "trip_error_mv = $&trip_error_mv"
echo "ref_error_mv = $&ref_error_mv"
end
.endc
.end
