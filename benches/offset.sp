* Pepper-trip comparator input offset
.include sg13g2_stdcell.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sr_latch.spice

.param vcm=0.8
.param tper={1/fclk}

* input difference, flat for a single trial, else a triangle after one settling cycle
.param dstart=0 dpeak=0 tflat={tper} tramp={10*tper}

* supplies and bias
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vground vss 0 0
isrc_bias vdd ibias {ibias}

* clock through kit inverters
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk_in clk_mid vdd_bench 0 sg13g2_inv_4

* equal sources around the common mode
vcommon common 0 {vcm}
vhalfp srcp common pwl(0 {dstart/2} {tflat} {dstart/2} {tflat+tramp} {dpeak/2} {tflat+2*tramp} {dstart/2})
vhalfn common srcn pwl(0 {dstart/2} {tflat} {dstart/2} {tflat+tramp} {dpeak/2} {tflat+2*tramp} {dstart/2})
rsrcp srcp inp {rsrc}
rsrcn srcn inn {rsrc}

xpg clk_in clk clkb clkbnew vdd vss phase_gen
xcmp inp inn clk clkb clkbnew ibias outp outn vdd vss comparator
xsr outn outp trip tripb vdd vss sr_latch
xload_trip trip_load trip vdd_bench 0 sg13g2_inv_1
xload_tripb tripb_load tripb vdd_bench 0 sg13g2_inv_1

* parameter probes
* ngspice's control language cannot read .param values, so the ones it needs are copied onto nodes.
vprobe_tper probe_tper 0 {tper}
vprobe_vdd probe_vdd 0 {vdd}

.control
save v(trip) v(srcp) v(srcn) v(probe_tper) v(probe_vdd)

* Vectors belong to the plot of the run that made them, so what must outlive a run is kept in variables.
op
let value = v(probe_tper)
set tper = "$&value"
let value = v(probe_vdd)/2
set half = "$&value"
let value = 0.95*$tper
set tread = "$&value"
let value = $tper
set tstop = "$&value"

* successive approximation, one decision from rest a trial, over +-128 mV to 0.25 mV
* The largest step is 500 ps, so the truncation error, not a print step, sets the time points
* between the clock edges.
* A high trip means the comparator found inp below inn, so the trial difference was below the offset.
set trial = 0
set stepsize = 64m
repeat 9
  alterparam dstart = $trial
  alterparam dpeak = $trial
  reset
  tran 50p $tstop 0 500p
  meas tran tripped find v(trip) at=$tread
  if tripped > $half
    let value = $trial + $stepsize
  else
    let value = $trial - $stepsize
  end
  set trial = "$&value"
  let value = $stepsize/2
  set stepsize = "$&value"
end

* triangle of 0.5 mV a cycle across the estimate, both directions
* The triangle's trip points lay within 0.5 mV of the estimate in all 122 runs of a sign-off
* run, so 1.5 mV either side leaves three times that.
let value = $trial - 1.5m
alterparam dstart = $&value
let value = $trial + 1.5m
alterparam dpeak = $&value
let value = 6*$tper
alterparam tramp = $&value
let value = 7*$tper
set ttop = "$&value"
let value = 14*$tper
set tend = "$&value"
reset
tran 50p $tend 0 500p
meas tran tup when v(trip)=$half fall=1 from=$tper
meas tran tdown when v(trip)=$half rise=1 from=$ttop
let edgeup = $tper/2 + $tper*floor((tup - $tper/2)/$tper)
let edgedown = $tper/2 + $tper*floor((tdown - $tper/2)/$tper)
meas tran pup find v(srcp) at=$&edgeup
meas tran nup find v(srcn) at=$&edgeup
meas tran pdown find v(srcp) at=$&edgedown
meas tran ndown find v(srcn) at=$&edgedown
let offset = 500*(pup - nup + pdown - ndown)
let coarse = 1000*$trial
echo "coarse_offset_mv = $&coarse"
echo "offset_mv = $&offset"
.endc
.end
