* Pepper-trip threshold ladder taps against the programmed thresholds
.include $ROOT/spice/ladder.spice

* supplies, reference and code pins
vsup vdd 0 {vdd}
vground vss 0 0
vsrc_ref vref 0 {vref}
vcode0 code0 0 0
vcode1 code1 0 0
vcode2 code2 0 0
vcode3 code3 0 0
vcode4 code4 0 0

xladder vref code0 code1 code2 code3 code4 ref vdd vss ladder

* next stage: a device of PA1's input size, whose gate is all that ref drives at DC
vload_drain load_drain 0 {vdd-0.45}
vload_tail load_tail 0 0.3
xload load_drain ref load_tail vss sg13_lv_nmos w=12u l=0.35u ng=4
cw_ref ref vss 5f

vprobe_vdd probe_vdd 0 {vdd}

.control
* Each op makes a new plot, so what crosses runs is kept in variables.
op
let value = v(probe_vdd)
set supply = "$&value"
set code = 0
set worst = 0
set largest = 0
repeat 32
  let bits = $code
  let bit0 = bits - 2*floor(bits/2)
  let bit1 = floor(bits/2) - 2*floor(bits/4)
  let bit2 = floor(bits/4) - 2*floor(bits/8)
  let bit3 = floor(bits/8) - 2*floor(bits/16)
  let bit4 = floor(bits/16)
  let level0 = $supply*bit0
  let level1 = $supply*bit1
  let level2 = $supply*bit2
  let level3 = $supply*bit3
  let level4 = $supply*bit4
  alter vcode0 dc = $&level0
  alter vcode1 dc = $&level1
  alter vcode2 dc = $&level2
  alter vcode3 dc = $&level3
  alter vcode4 dc = $&level4
  op
  let error = 1000*(v(ref) - 0.65 - 0.01*$code)
  let size = abs(error)
  echo "tap $code: error $&error mV"
  if size > $largest
    set largest = "$&size"
    set worst = "$&error"
  end
  let value = $code + 1
  set code = "$&value"
end
echo "tap_error_mv = $worst"
echo "tap_error_largest_mv = $largest"
.endc
.end
