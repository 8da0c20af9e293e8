* Pepper-trip comparator stack, operating points in reset and early in evaluation
.include $ROOT/spice/comparator.spice

.param vcm=0.65 phase=0 free=0

* supplies and bias
vsup vdd 0 {vdd}
vground vss 0 0
isrc_bias vdd ibias {ibias}

* equal inputs through the rail and reference source impedance
vcommon common 0 {vcm}
rsrcp common inp {rsrc}
rsrcn common inn {rsrc}

* clocks held at one phase, 0 for reset (clk high) and 1 for evaluation
vclk clk 0 {vdd*(1-phase)}
vclkb clkb 0 {vdd*phase}
vclkbnew clkbnew 0 {vdd*(1-phase)}

* PA2 outputs held at 0.3 V in evaluation, as a few hundred ps after the falling clock edge.
* The resistors reach the comparator's inner nodes and are opened in reset, and with free=1.
vhold hold 0 0.3
rhold1 xcmp.charge1 hold {10+1e12*(1-phase)+1e12*free} noisy=0
rhold2 xcmp.charge2 hold {10+1e12*(1-phase)+1e12*free} noisy=0

xcmp inp inn clk clkb clkbnew ibias outp outn vdd vss comparator

.control
set num_threads=1

foreach common 0.65 0.96
  alterparam vcm=$common
  if $common < 0.8
    set level = cm065
  else
    set level = cm096
  end
  foreach phase 0 1
    alterparam phase=$phase
    if $phase = 0
      set state = reset
    else
      set state = eval
    end
    reset
    op

    * devices
    foreach device xbias xtail xsink1 xsink2 xleg xin1 xin2 xshift1 xshift2 xclear1 xclear2 xlin1 xlin2 xln1 xln2 xon1 xon2
      foreach quantity vgs vds vth vdss ids
        let value = @n.xcmp.{$device}.nsg13_lv_nmos[{$quantity}]
        echo "{$device}_{$state}_{$level}_{$quantity} = $&value"
      end
    end
    foreach device xpbias xbleed1 xbleed2 xswitch2 xpa1 xpa2 xcopy1 xcopy2 xreuse1 xreuse2 xlp1 xlp2 xset1 xset2 xop1 xop2
      foreach quantity vgs vds vth vdss ids
        let value = @n.xcmp.{$device}.nsg13_lv_pmos[{$quantity}]
        echo "{$device}_{$state}_{$level}_{$quantity} = $&value"
      end
    end

    * nodes
    foreach node pbias tail drain1 drain2 level1 level2 common2 charge1 charge2 reuse1 reuse2 foot1 foot2 node1 node2
      let value = v(xcmp.{$node})
      echo "node_{$node}_{$state}_{$level} = $&value"
    end
    foreach node inp inn outp outn
      let value = v({$node})
      echo "node_{$node}_{$state}_{$level} = $&value"
    end

    * input pair headroom, the smaller side
    let margin1 = @n.xcmp.xin1.nsg13_lv_nmos[vds] - @n.xcmp.xin1.nsg13_lv_nmos[vdss]
    let margin2 = @n.xcmp.xin2.nsg13_lv_nmos[vds] - @n.xcmp.xin2.nsg13_lv_nmos[vdss]
    let value = min(margin1, margin2)
    echo "pair_margin_{$state}_{$level} = $&value"
  end

  * PA2 outputs left free in evaluation, against the higher latch input threshold
  alterparam phase=1
  alterparam free=1
  reset
  op
  let charge = min(v(xcmp.charge1), v(xcmp.charge2))
  let value = charge - max(@n.xcmp.xlin1.nsg13_lv_nmos[vth], @n.xcmp.xlin2.nsg13_lv_nmos[vth])
  echo "pa2_margin_free_{$level} = $&value"
  let value = charge
  echo "node_charge_free_{$level} = $&value"
  alterparam free=0
end
.endc
.end
