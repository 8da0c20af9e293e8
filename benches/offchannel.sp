* Pepper-trip off-channel error at the mux output
.include sg13g2_stdcell.spice

* supplies and bias
vsup vdd 0 {vdd}
isrc_bias vdd ibias {ibias}

* channel 0 selected at 0.8 V, the off rails share one source
vsel0 sel0 0 0
vsel1 sel1 0 0
ven en 0 {vdd}
vrail railsrc0 0 0.8
voff railsrc_off 0 {vdd}
rsrc0 railsrc0 rail0 {rsrc}
rsrc1 railsrc_off rail1 {rsrc}
rsrc2 railsrc_off rail2 {rsrc}
rsrc3 railsrc_off rail3 {rsrc}

xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd 0 mux4
cw_sense sense 0 5f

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
save v(sense)

* off rails at vdd, at vss, then at the selected rail's level
op
let sense_high = v(sense)
alter voff dc=0
op
let sense_low = v(sense)
alter voff dc=0.8
op
let sense_even = v(sense)

* Error against the selected rail itself, so the leakage of the off channels into
* their grounded middle nodes counts too, not only the part that moves with the off rails.
let shift_high_mv = (op1.sense_high - 0.8)*1e3
let shift_low_mv = (op2.sense_low - 0.8)*1e3
let shift_even_mv = (sense_even - 0.8)*1e3
let offchannel_error_mv = shift_high_mv
if abs(shift_low_mv) > abs(offchannel_error_mv)
  let offchannel_error_mv = shift_low_mv
end
if abs(shift_even_mv) > abs(offchannel_error_mv)
  let offchannel_error_mv = shift_even_mv
end
echo "offchannel_high_mv = $&shift_high_mv"
echo "offchannel_low_mv = $&shift_low_mv"
echo "offchannel_even_mv = $&shift_even_mv"
echo "offchannel_error_mv = $&offchannel_error_mv"
.endc
.end
