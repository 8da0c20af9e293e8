* Pepper-trip mux on-resistance over the rail range
.include sg13g2_stdcell.spice

* supplies and bias
vsup vdd 0 {vdd}
isrc_bias vdd ibias {ibias}

* channel 0 selected, the other rails healthy
vsel0 sel0 0 0
vsel1 sel1 0 0
ven en 0 {vdd}
vrail railsrc0 0 0.8
vidle railsrc_idle 0 0.9
rsrc0 railsrc0 rail0 {rsrc}
rsrc1 railsrc_idle rail1 {rsrc}
rsrc2 railsrc_idle rail2 {rsrc}
rsrc3 railsrc_idle rail3 {rsrc}

xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd 0 mux4
cw_sense sense 0 5f

* Test current drawn from the mux output. Two sweeps with opposite signs cancel the
* off channels' leakage, which reaches about 0.2 uA at ff, 125 C.
itest sense 0 dc 1u

* comparator load, clocks held in reset
vquiet quiet 0 0
vbusy busy 0 {vdd}
xhold_clk clk quiet vdd 0 sg13g2_inv_1
xhold_clkb clkb busy vdd 0 sg13g2_inv_1
xhold_clkbnew clkbnew quiet vdd 0 sg13g2_inv_1
vref_src refsrc 0 0.8
rref refsrc ref {rsrc}
xcmp sense ref clk clkb clkbnew ibias outp outn vdd 0 comparator

.control
save v(rail0) v(sense)

dc vrail 0.5 1.1 0.01
let drop_sink = v(rail0) - v(sense)
alter itest dc=-1u
dc vrail 0.5 1.1 0.01
let drop_source = v(rail0) - v(sense)
let ron_kohm_sweep = (dc1.drop_sink - drop_source)/2e-6/1e3

* mid-rail is half the supply, the weakest point of the sweep at slow
let half_vdd = @vsup[dc]/2
meas dc ron_kohm find ron_kohm_sweep at=$&half_vdd

* worst of 0.65 to 0.96 V, sweep points 15 to 46
let ron_window = ron_kohm_sweep[15,46]
let ron_threshold_kohm = vecmax(ron_window)
echo "ron_threshold_kohm = $&ron_threshold_kohm"

meas dc ron_at_0p50_kohm find ron_kohm_sweep at=0.50
meas dc ron_at_0p54_kohm find ron_kohm_sweep at=0.54
meas dc ron_at_0p60_kohm find ron_kohm_sweep at=0.60
meas dc ron_at_0p65_kohm find ron_kohm_sweep at=0.65
meas dc ron_at_0p70_kohm find ron_kohm_sweep at=0.70
meas dc ron_at_0p80_kohm find ron_kohm_sweep at=0.80
meas dc ron_at_0p90_kohm find ron_kohm_sweep at=0.90
meas dc ron_at_0p96_kohm find ron_kohm_sweep at=0.96
meas dc ron_at_1p00_kohm find ron_kohm_sweep at=1.00
meas dc ron_at_1p10_kohm find ron_kohm_sweep at=1.10
.endc
.end
