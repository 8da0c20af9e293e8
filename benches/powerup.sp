* Pepper-trip whole monitor as its supply rises from 0 V
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture_monitor.inc

* The run lasts the logic's whole reset mask, and the rail stays 15 mV from the threshold,
* so the deck takes ngspice's default reltol, as the cosim deck does.
.option reltol=1e-3

* A 1 TOhm shunt on every node (1 pA a volt) lets ngspice through the clock fixture's first
* inverter at ss, 125 C, 1.08 V, where it stopped on a timestep too small at clk_mid.
.option rshunt=1e12

* case 0: vref rises with vdd, so the hold cap starts empty
* case 1: vref is up 1 us before vdd rises, and feeds the tree's n-wells through the tap junctions
* case 2: as case 0 with the rail below the threshold, so ref rising from empty reads it healthy
.param code=15 case=0
.param tper={1/fclk}
.param trise=100n
.param tvdd={case == 1 ? 1u : 0}
.param side={case == 2 ? -1 : 1}

* supplies and bias
vsup vdd 0 pwl(0 0 {tvdd+1p} 0 {tvdd+trise} {vdd})
vbench vdd_bench 0 pwl(0 0 {tvdd+1p} 0 {tvdd+trise} {vdd})
vsrc_ref vref 0 pwl(0 0 {trise} {vref})
isrc_bias vdd ibias pwl(0 0 {tvdd+1p} 0 {tvdd+trise} {ibias})

* The clock starts with vdd, since its inverters sit unpowered before that; tvdd is a whole
* number of periods, so the phase against vdd's rise is as in the other cases.
vclk clk_src 0 pulse({vdd} 0 {tvdd+tper/2} 50p 50p {tper/2-50p} {tper})

* pins from kit tie cells on the rising supply, code 15 on channel 0
xtie_code0 code0 vdd_bench 0 sg13g2_tiehi
xtie_code1 code1 vdd_bench 0 sg13g2_tiehi
xtie_code2 code2 vdd_bench 0 sg13g2_tiehi
xtie_code3 code3 vdd_bench 0 sg13g2_tiehi
xtie_code4 code4 vdd_bench 0 sg13g2_tielo
xtie_sel0 sel0 vdd_bench 0 sg13g2_tielo
xtie_sel1 sel1 vdd_bench 0 sg13g2_tielo
xtie_en en vdd_bench 0 sg13g2_tiehi

* rails
* The rails come from elsewhere on the die, so they are up from the start. The watched one is
* 15 mV from the threshold, the others sit at 0.9 V.
vrail0 railsrc0 0 {0.65+0.01*code+0.015*side}
vrail1 railsrc1 0 0.9
vrail2 railsrc2 0 0.9
vrail3 railsrc3 0 0.9

vprobe_lead probe_lead 0 {tvdd}

* The post script judges from the first capture after the logic's reset mask, which it reads
* from the RTL (180 cycles today), so the run covers the mask and 32 cycles more after vdd's rise.
.param cycles=212
.tran 1n {tvdd+trise+cycles*tper}

.control
save v(vdd) v(vref) i(vsrc_ref) v(clk) v(trip) v(railsrc0) v(probe_vth) v(probe_lead) v(xdut.ref)
run
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd) v(vref) i(vsrc_ref) v(clk) v(trip) v(railsrc0) v(probe_vth) v(probe_lead) v(xdut.ref)
.endc
.end
