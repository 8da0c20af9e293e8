* Shared bench fixture for decks that instantiate the whole monitor

* supplies and bias
* The bench's own drivers and loads run from vdd_bench, so i(vsup) is the IP's current alone.
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsrc_ref vref 0 {vref}
isrc_bias vdd ibias {ibias}

* code, channel and enable pins
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}
vsel0 sel0 0 {vdd*(channel-2*floor(channel/2))}
vsel1 sel1 0 {vdd*floor(channel/2)}
ven en 0 {vdd}

.include $ROOT/benches/fixture_monitor.inc
