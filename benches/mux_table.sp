* Pepper-trip mux sizing, on-resistance of the selected channel and leakage of an off channel

* supplies
vsup vdd 0 {vdd}

* channel 0 selected and driven without its source resistance, the other rails on one source
vsel0 sel0 0 0
vsel1 sel1 0 0
ven en 0 {vdd}
vrail rail0 0 0.8
voff railsrc_off 0 0.9
rsrc1 railsrc_off rail1 {rsrc}
rsrc2 railsrc_off rail2 {rsrc}
rsrc3 railsrc_off rail3 {rsrc}

xmux rail0 rail1 rail2 rail3 sel0 sel1 en sense vdd 0 mux4
cw_sense sense 0 5f

* test current drawn from the output
itest sense 0 dc 1u

* output holder for the leakage runs, open while the on-resistance is read
vout sense_hold 0 0.8
rhold sense sense_hold 1e12 noisy=0

* parameter probe
* ngspice's control language cannot read .param values, so vdd is copied onto a node.
vprobe_vdd probe_vdd 0 {vdd}

.control
set num_threads=1
op
let value = v(probe_vdd)
set supply = "$&value"

* On-resistance from two operating points with opposite test currents, so the
* off channels' leakage cancels. Each gate is read across its own terminals.
foreach level 0.54 0.65 0.96
  if $level < 0.6
    set tag = "0p54"
  else
    if $level < 0.8
      set tag = "0p65"
    else
      set tag = "0p96"
    end
  end
  alter vrail dc=$level
  alter itest dc=1u
  op
  let value = v(rail0) - v(xmux.mid0)
  set first_sink = "$&value"
  let value = v(xmux.mid0) - v(sense)
  set second_sink = "$&value"
  alter itest dc=-1u
  op
  let value = v(rail0) - v(xmux.mid0)
  set first_source = "$&value"
  let value = v(xmux.mid0) - v(sense)
  set second_source = "$&value"
  let first_kohm = ($first_sink - $first_source)/2e-6/1e3
  let second_kohm = ($second_sink - $second_source)/2e-6/1e3
  let total_kohm = first_kohm + second_kohm
  echo "ron_first_{$tag}_kohm = $&first_kohm"
  echo "ron_second_{$tag}_kohm = $&second_kohm"
  echo "ron_total_{$tag}_kohm = $&total_kohm"
end

* Leakage of one off channel into the output, with en low so all four channels are
* off as a deselected one is, every input at the same rail and the output held.
* A quarter of the holder's current is one channel's, junctions included.
alter itest dc=0
alter rhold 1
alter ven dc=0
foreach level 0.65 0.96
  if $level < 0.8
    set tag = "0p65"
  else
    set tag = "0p96"
  end
  alter vout dc=$level
  foreach rail 0 1
    if $rail = 0
      set side = vss
      alter vrail dc=0
      alter voff dc=0
    else
      set side = vdd
      alter vrail dc=$supply
      alter voff dc=$supply
    end
    op
    let leak_na = i(vout)/4*1e9
    echo "leak_{$side}_{$tag}_na = $&leak_na"
  end
end
.endc
.end
