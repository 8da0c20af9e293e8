* Pepper-trip whole monitor as its supply rises from 0 V
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture_monitor.inc

.param code=15
.param tper={1/fclk}
.param trise=100n

* supplies and bias
* The IP, the bench's drivers and the bias current rise together from 0 V in 100 ns. The
* reference and the rails come from elsewhere on the die, so they are present from the start.
vsup vdd 0 pwl(0 0 {trise} {vdd})
vbench vdd_bench 0 pwl(0 0 {trise} {vdd})
vsrc_ref vref 0 {vref}
isrc_bias vdd ibias pwl(0 0 {trise} {ibias})

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* pins from kit tie cells on the rising supply, code 15 on channel 0
xtie_code0 code0 vdd_bench 0 sg13g2_tiehi
xtie_code1 code1 vdd_bench 0 sg13g2_tiehi
xtie_code2 code2 vdd_bench 0 sg13g2_tiehi
xtie_code3 code3 vdd_bench 0 sg13g2_tiehi
xtie_code4 code4 vdd_bench 0 sg13g2_tielo
xtie_sel0 sel0 vdd_bench 0 sg13g2_tielo
xtie_sel1 sel1 vdd_bench 0 sg13g2_tielo
xtie_en en vdd_bench 0 sg13g2_tiehi

* the watched rail healthy at 1.0 V, the others at 0.9 V
vrail0 railsrc0 0 1.0
vrail1 railsrc1 0 0.9
vrail2 railsrc2 0 0.9
vrail3 railsrc3 0 0.9

.control
save v(vdd) v(clk) v(trip) v(railsrc0) v(probe_vth) v(xdut.ref)
tran 100p 300n
set wr_singlescale
set wr_vecnames
wrdata powerup.txt v(vdd) v(clk) v(trip) v(railsrc0) v(probe_vth) v(xdut.ref)
.endc
.end
