comparator decision time, offset, kickback and supply current at 8 MHz
* inp is the HG integrator output once its integration phase has ended: the OTA's closed-loop
* output resistance and load (rsrc, csrc), from the comparator sizer's report at ss_hot. inn is vcm.
* The trip point is found by bisection in this run, so the small overdrives are taken from the
* comparator's own threshold and hold in every mismatch sample.
.param rsrc=2.04k csrc=0.50p cout=10f vin=0
vdd vdd 0 {vdd}
vss vss 0 0
vcm inn 0 1.65
vsrc src 0 dc {1.65 + vin} ac 1
rsrc src inp {rsrc}
csrc inp 0 {csrc}
vlatch latch 0 pulse(0 {vdd} 10n 0.2n 0.2n 62.3n 125n)
xdut vdd vss inp inn latch outp outn comparator
coutp outp 0 {cout}
coutn outn 0 {cout}
.control
set curplot = new
set keep = $curplot
let low = -0.5
let high = 0.5
let step = 0
let trip = 0

* threshold by bisection, 13 steps over 1 V; without a threshold it ends at -0.5 or 0.5 V
dowhile step < 13
  let trip = (low + high) / 2
  alterparam vin = $&trip
  reset
  tran 0.1n 20n
  let vd = v(outp) - v(outn)
  meas tran vdiff find vd at=18n
  let vdd_v = v(vdd)[0]
  set run = $curplot
  setplot $keep
  let vdd_v = {$run}.vdd_v
  let vdiff = {$run}.vdiff
  if vdiff > 0
    let high = trip
  else
    let low = trip
  end
  destroy $run
  let step = step + 1
end
let trip = (low + high) / 2
let offset_mv = trip * 1e3
print offset_mv

* decision time from the latch edge to outputs 0.8 vdd apart; a wrong sign prints 99
let index = 0
foreach name small_pos_ns small_neg_ns large_pos_ns large_neg_ns
  let overdrive = 1m
  if index >= 2
    let overdrive = 1
  end
  if index = 1 | index = 3
    let overdrive = -overdrive
  end
  let decision = overdrive
  if index < 2
    let decision = trip + overdrive
  end
  let threshold = 0.8 * vdd_v
  set level = "$&threshold"
  alterparam vin = $&decision
  reset
  tran 0.02n 40n
  let spread = abs(v(outp) - v(outn))
  meas tran tcross when spread=$level cross=1
  let vd = v(outp) - v(outn)
  meas tran vfinal find vd at=35n
  set run = $curplot
  setplot $keep
  let tcross = {$run}.tcross
  let vfinal = {$run}.vfinal
  * from the middle of the latch edge
  let tdec = (tcross - 10.1n) * 1e9
  if vfinal * overdrive < 0
    let tdec = 99
  end
  echo "decision_$name = $&tdec"
  destroy $run
  let index = index + 1
end

* kickback: the input's dip after the edge, and the charge the source gives back to the gate
alterparam vin = 0
reset
tran 0.02n 60n
meas tran vbefore find v(inp) at=9.9n
meas tran vlow min v(inp) from=10n to=20n
let kick_mv = (vbefore - vlow) * 1e3
let igate = (v(src) - v(inp)) / @rsrc[resistance]
meas tran qgate integ igate from=10n to=60n
let kick_fc = qgate * 1e15
* the tail floats in reset, and the latch edge lifts it before the tail pulls it down
meas tran tail_peak_v max v(xdut.tail) from=9n to=20n
let tail_margin_v = v(vdd)[0] - tail_peak_v
print kick_mv kick_fc tail_margin_v

* input capacitance in reset, from the current the source gives at 1 MHz
alterparam vin = 0
reset
ac lin 1 1meg 1meg
let iin = (v(src) - v(inp)) / @rsrc[resistance]
let cin = imag(iin / v(inp)) / (2 * pi * frequency) - @csrc[capacitance]
let cin_ff = real(cin) * 1e15
print cin_ff

* supply current over four periods of 125 ns
alterparam vin = 0.1
reset
tran 0.1n 600n
meas tran iavg avg i(vdd) from=100n to=600n
let idd_ua = -iavg * 1e6
print idd_ua
.endc
.end
