* Pepper-trip reference settling from an empty hold cap and after a full-scale code step
.include sg13g2_stdcell.spice
.include $ROOT/spice/ladder.spice
.include $ROOT/spice/phase_gen.spice
.include $ROOT/spice/comparator.spice
.include $ROOT/spice/sr_latch.spice

* event 0 powers up from an empty hold cap at the run's code, event 1 steps the code
* from the other end of the range into the run's code
.param code=0 event=0
.param tper={1/fclk}
.func bit(value, position) {floor(value/pow(2, position)) - 2*floor(value/pow(2, position+1))}

* set between runs: the code before the step, and whether the supplies are up at t=0
.param first={code} up=1
.param tstep={10*tper+200p}
.param tstart={event*tstep}

* supplies, bias and reference
* With up=0 everything starts at 0 V, so the hold cap is empty, and the supplies rise in 1 ns.
vsup vdd 0 pwl(0 {up*vdd} 1n {vdd})
vbench vdd_bench 0 pwl(0 {up*vdd} 1n {vdd})
vground vss 0 0
vsrc_ref vref 0 pwl(0 {up*vref} 1n {vref})
isrc_bias vdd ibias pwl(0 {up*ibias} 1n {ibias})

* clock through kit inverters
vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk_in clk_mid vdd_bench 0 sg13g2_inv_4

* code pins through kit inverters, from first to code at tstep
vcode0_drive code0_drive 0 pwl(0 {vdd*(1-bit(first,0))} {tstep} {vdd*(1-bit(first,0))} {tstep+50p} {vdd*(1-bit(code,0))})
vcode1_drive code1_drive 0 pwl(0 {vdd*(1-bit(first,1))} {tstep} {vdd*(1-bit(first,1))} {tstep+50p} {vdd*(1-bit(code,1))})
vcode2_drive code2_drive 0 pwl(0 {vdd*(1-bit(first,2))} {tstep} {vdd*(1-bit(first,2))} {tstep+50p} {vdd*(1-bit(code,2))})
vcode3_drive code3_drive 0 pwl(0 {vdd*(1-bit(first,3))} {tstep} {vdd*(1-bit(first,3))} {tstep+50p} {vdd*(1-bit(code,3))})
vcode4_drive code4_drive 0 pwl(0 {vdd*(1-bit(first,4))} {tstep} {vdd*(1-bit(first,4))} {tstep+50p} {vdd*(1-bit(code,4))})
xcode0_driver code0 code0_drive vdd_bench 0 sg13g2_inv_1
xcode1_driver code1 code1_drive vdd_bench 0 sg13g2_inv_1
xcode2_driver code2 code2_drive vdd_bench 0 sg13g2_inv_1
xcode3_driver code3 code3_drive vdd_bench 0 sg13g2_inv_1
xcode4_driver code4 code4_drive vdd_bench 0 sg13g2_inv_1

* sense side, a 1 kOhm source at 0.8 V
vsense sense_src 0 0.8
rsense sense_src inp {rsrc}

* ladder, comparator and its clocks, output latch
xladder vref code0 code1 code2 code3 code4 ref vdd vss ladder
xpg clk_in clk clkb clkbnew vdd vss phase_gen
xcmp inp ref clk clkb clkbnew ibias outp outn vdd vss comparator
xsr outn outp trip tripb vdd vss sr_latch
xload_trip trip_load trip vdd_bench 0 sg13g2_inv_1
xload_tripb tripb_load tripb vdd_bench 0 sg13g2_inv_1

* parameter probes
* ngspice's control language cannot read .param values, so the ones it needs are copied onto nodes.
vprobe_code probe_code 0 {code}
vprobe_event probe_event 0 {event}
vprobe_start probe_start 0 {tstart}

* estimated wire loads, as in the top level
cw_sense inp vss 5f
cw_ref ref vss 5f
cw_clk clk vss 3f
cw_clkb clkb vss 3f
cw_clkbnew clkbnew vss 3f
cw_outp outp vss 2f
cw_outn outn vss 2f

.control
save v(ref) v(clk_src) v(probe_code) v(probe_event) v(probe_start)
set wr_singlescale
set wr_vecnames

* Settled at the run's code, as the operating point leaves it. The kicks of the comparator
* leave ref a few tenths of a millivolt from its operating point at each evaluation start,
* so the target is taken from this record, not from the operating point.
tran 1n 30n
wrdata settle_steady.txt v(ref) v(clk_src)

* Vectors belong to the plot of the run that made them, so what must outlive a run is kept in variables.
let value = v(probe_event)[0]
set up = "$&value"
let value = v(probe_code)[0] + v(probe_event)[0]*(31 - 2*v(probe_code)[0])
set first = "$&value"

alterparam up = $up
alterparam first = $first
reset
tran 1n 1.5u
wrdata settle.txt v(ref) v(clk_src) v(probe_start)
.endc
.end
