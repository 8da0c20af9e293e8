* Pepper-trip channel change driven as the control logic drives it
.include sg13g2_stdcell.spice
.include $ROOT/spice/droop_monitor.spice
.include $ROOT/benches/fixture_monitor.inc

* Every event is judged by its decision with the rail 10 mV or more from the threshold, so the deck
* takes ngspice's default reltol, as the cosim deck does.
.option reltol=1e-3

.param code=25
.param tper={1/fclk}

* supplies and bias
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsrc_ref vref 0 {vref}
isrc_bias vdd ibias {ibias}

* code pins
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}

vclk clk_src 0 pulse({vdd} 0 {tper/2} 50p 50p {tper/2-50p} {tper})

* select and enable as the logic drives them
* Each change drops en on one rising edge, moves sel on the next and raises en on the
* third: channel 0 to 3 on edges 8 to 10, back to 0 on edges 26 to 28. The pins move
* 0.2 ns after the bench clock edge, as a flip-flop output would, through kit inverters.
.param launch=200p
.param t8={8*tper+launch} t9={9*tper+launch} t10={10*tper+launch}
.param t26={26*tper+launch} t27={27*tper+launch} t28={28*tper+launch}
ven_drive en_drive 0 pwl(0 0 {t8} 0 {t8+50p} {vdd} {t10} {vdd} {t10+50p} 0
+ {t26} 0 {t26+50p} {vdd} {t28} {vdd} {t28+50p} 0)
vsel_drive sel_drive 0 pwl(0 {vdd} {t9} {vdd} {t9+50p} 0 {t27} 0 {t27+50p} {vdd})
xen_driver en en_drive vdd_bench 0 sg13g2_inv_1
xsel0_driver sel0 sel_drive vdd_bench 0 sg13g2_inv_1
xsel1_driver sel1 sel_drive vdd_bench 0 sg13g2_inv_1

* channel 0 below the threshold, channel 3 just above it, the others healthy
vrail0 railsrc0 0 0.50
vrail1 railsrc1 0 1.0
vrail2 railsrc2 0 1.0
vrail3 railsrc3 0 0.92

.control
save v(clk) v(trip) v(en) v(sel0) v(sel1) v(railsrc0) v(railsrc1) v(railsrc2) v(railsrc3) v(probe_vth) v(xdut.sense)
tran 100p 231n
set wr_singlescale
set wr_vecnames
wrdata channel.txt v(clk) v(trip) v(en) v(sel0) v(sel1) v(railsrc0) v(railsrc1) v(railsrc2) v(railsrc3) v(probe_vth) v(xdut.sense)
.endc
.end
