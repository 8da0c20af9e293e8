* Pepper-trip charge drawn through the rail source of the selected channel, and its parts
.include sg13g2_stdcell.spice

* supplies, bias and pins, as in the shared fixture
vsup vdd 0 {vdd}
vbench vdd_bench 0 {vdd}
vsrc_ref vref 0 {vref}
isrc_bias vdd ibias {ibias}
vcode0 code0 0 {vdd*(code-2*floor(code/2))}
vcode1 code1 0 {vdd*(floor(code/2)-2*floor(code/4))}
vcode2 code2 0 {vdd*(floor(code/4)-2*floor(code/8))}
vcode3 code3 0 {vdd*(floor(code/8)-2*floor(code/16))}
vcode4 code4 0 {vdd*floor(code/16)}
vsel0 sel0 0 {vdd*(channel-2*floor(channel/2))}
vsel1 sel1 0 {vdd*floor(channel/2)}
ven en 0 {vdd}
xclk_a clk_mid clk_src vdd_bench 0 sg13g2_inv_1
xclk_b clk clk_mid vdd_bench 0 sg13g2_inv_4
rsrc0 railsrc0 rail0 {rsrc}
rsrc1 railsrc1 rail1 {rsrc}
rsrc2 railsrc2 rail2 {rsrc}
rsrc3 railsrc3 rail3 {rsrc}
xdut rail0 rail1 rail2 rail3 sel0 sel1 en code0 code1 code2 code3 code4 vref ibias clk trip tripb vdd 0
+ sense_monitor
xload_trip trip_load trip vdd_bench 0 sg13g2_inv_1
xload_tripb tripb_load tripb vdd_bench 0 sg13g2_inv_1

* The blocks are wired as in droop_monitor, with an ammeter at the comparator input.
.subckt sense_monitor rail0 rail1 rail2 rail3 sel0 sel1 en code0 code1 code2 code3 code4
+ vref ibias clk trip tripb vdd vss
xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd vss mux4
xladder vref code0 code1 code2 code3 code4 ref vdd vss ladder
xphase clk clk_int clkb_int clkbnew_int vdd vss phase_gen
vinput sense sense_in 0
xcmp sense_in ref clk_int clkb_int clkbnew_int ibias outp outn vdd vss comparator
xsr outn outp trip tripb vdd vss sr_latch
cw_sense sense vss 5f
cw_ref ref vss 5f
cw_clk clk_int vss 3f
cw_clkb clkb_int vss 3f
cw_clkbnew clkbnew_int vss 3f
cw_outp outp vss 2f
cw_outn outn vss 2f
.ends sense_monitor

.param channel=3 code=31
.param vth={0.65+0.01*code}

* Clock held high (reset) so that no evaluation kicks the node during the step.
vclk clk_src 0 {vdd}

* The watched rail falls from 1.1 V to 20 mV below the threshold in 1 ns and settles for 40 ns.
* The other rails sit at a healthy 0.9 V, since an off channel's middle node is grounded.
* The fall is a second source in series, at 0 V in the operating points, so that they can move
* the level alone.
vlevel level 0 dc 1.1
vprobe_low probe_low 0 {vth-0.02}
vrail railsrc3 level pwl(0 0 20n 0 21n {vth-0.02-1.1} 61n {vth-0.02-1.1})
vidle0 railsrc0 0 0.9
vidle1 railsrc1 0 0.9
vidle2 railsrc2 0 0.9

.control
save v(xdut.sense) v(rail3) v(probe_low) i(vrail) i(v.xdut.vinput)

* total charge of the settled fall, and the comparator's own share
tran 10p 61n
* Hot, the off channels leak a few hundred nanoamperes through the source, so the settled
* current is taken off the integral to leave the charge alone.
meas tran total_fc integ i(vrail) from=19n to=31n
meas tran input_fc integ i(v.xdut.vinput) from=19n to=31n
meas tran leak_a avg i(vrail) from=50n to=60n
meas tran input_leak_a avg i(v.xdut.vinput) from=50n to=60n
let total_fc = total_fc - leak_a*12e-9
let input_fc = input_fc - input_leak_a*12e-9
meas tran start_v find v(xdut.sense) at=19n
meas tran end_v find v(xdut.sense) at=60n
meas tran low_v find v(probe_low) at=1n
let step = start_v - end_v
let total_ff = total_fc*1e15/step
let input_ff = -input_fc*1e15/step
echo "sense_step_v = $&step"
echo "charge_total_ff_per_v = $&total_ff"
echo "charge_input_ff_per_v = $&input_ff"

* Parts of the mux from the devices' own capacitances, averaged over five operating points
* evenly spread over the step. PSP reports the intrinsic and overlap capacitances apart (cgd and cgdol) and in its own
* source and drain order, which swaps the ends of a device whose declared drain is its source.
* The selected channel's devices have both ends on the path, so both ends are summed and the
* order does not matter. An off output gate has one end on the output: the PMOS source (the
* higher end, not swapped) and the NMOS end that the model calls its drain (its declared drain,
* the grounded middle node, is the lower end). The shunt's drain is on the middle node.
* Each operating point makes a plot of its own, so the sums are carried in variables.
set input = "$&input_ff"
set low = "$&low_v"
set gates = 0
set bodies = 0
set off_gates = 0
set off_bodies = 0
foreach index 0 1 2 3 4
  let value = $low + (1.1 - $low)*$index/4
  set level = "$&value"
  alter vlevel dc=$level
  op
  let value = $gates
  let body = $bodies
  foreach device xtg1n3.nsg13_lv_nmos xtg2n3.nsg13_lv_nmos xtg1p3.nsg13_lv_pmos xtg2p3.nsg13_lv_pmos
    let value = value + @n.xdut.xmux.{$device}[cgd] + @n.xdut.xmux.{$device}[cgs]
    let value = value + @n.xdut.xmux.{$device}[cgdol] + @n.xdut.xmux.{$device}[cgsol]
    let body = body + @n.xdut.xmux.{$device}[cbd] + @n.xdut.xmux.{$device}[cbs]
    let body = body + @n.xdut.xmux.{$device}[cjd] + @n.xdut.xmux.{$device}[cjs]
  end
  let value = value + @n.xdut.xmux.xshunt3.nsg13_lv_nmos[cgd] + @n.xdut.xmux.xshunt3.nsg13_lv_nmos[cgdol]
  let body = body + @n.xdut.xmux.xshunt3.nsg13_lv_nmos[cdd] - @n.xdut.xmux.xshunt3.nsg13_lv_nmos[cgd]
  let body = body + @n.xdut.xmux.xshunt3.nsg13_lv_nmos[cjd]
  set gates = "$&value"
  set bodies = "$&body"
  let value = $off_gates
  let body = $off_bodies
  foreach index 0 1 2
    let value = value + @n.xdut.xmux.xtg2p{$index}.nsg13_lv_pmos[cgs] + @n.xdut.xmux.xtg2p{$index}.nsg13_lv_pmos[cgsol]
    let body = body + @n.xdut.xmux.xtg2p{$index}.nsg13_lv_pmos[css] - @n.xdut.xmux.xtg2p{$index}.nsg13_lv_pmos[cgs]
    let body = body + @n.xdut.xmux.xtg2p{$index}.nsg13_lv_pmos[cjs]
    let value = value + @n.xdut.xmux.xtg2n{$index}.nsg13_lv_nmos[cgd] + @n.xdut.xmux.xtg2n{$index}.nsg13_lv_nmos[cgdol]
    let body = body + @n.xdut.xmux.xtg2n{$index}.nsg13_lv_nmos[cdd] - @n.xdut.xmux.xtg2n{$index}.nsg13_lv_nmos[cgd]
    let body = body + @n.xdut.xmux.xtg2n{$index}.nsg13_lv_nmos[cjd]
  end
  set off_gates = "$&value"
  set off_bodies = "$&body"
end
let gates_ff = $gates/5*1e15
let bodies_ff = $bodies/5*1e15
let off_gates_ff = $off_gates/5*1e15
let off_bodies_ff = $off_bodies/5*1e15
let parts_ff = gates_ff + bodies_ff + off_gates_ff + off_bodies_ff + $input + 5
echo "charge_switch_gates_ff_per_v = $&gates_ff"
echo "charge_switch_junctions_ff_per_v = $&bodies_ff"
echo "charge_off_gates_ff_per_v = $&off_gates_ff"
echo "charge_off_junctions_ff_per_v = $&off_bodies_ff"
echo "charge_wire_ff_per_v = 5"
echo "charge_parts_ff_per_v = $&parts_ff"
.endc
.end
