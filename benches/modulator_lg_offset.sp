comparator input offset inside the LG modulator, with its integrator in reset
* rst closes the OTA in unity feedback, so out sits at vcmo plus the OTA's offset and the
* comparator compares it with vcm through the modulator's own wiring. vcmo is stepped by bisection
* until the latch edge decides either way, and the offset is out - vcm at that point.
.param vcm=1.65 dvref=0.4 iref=5u vin=0
* abstol 10 pA and steps of at most 20 ps. With 1 pA a draw of HG (seed 1 at tt) stopped on
* 'Timestep too small' at ibias just after the latch edge, and with 100 ps steps a draw of LG
* (seed 5) did, and the threshold moved by 4 mV between trap and gear. At 20 ps both agree.
.option abstol=1e-11
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vcmo vcmo 0 {vcm + vin}
vrefp vrefp 0 {vcm + dvref}
vrefn vrefn 0 {vcm - dvref}
iref vdd ibias {iref}
vin vin 0 {vcm}

* quiet switches: top plates and bottom plates at vcm, input and DAC switches open
vphi1e phi1e 0 {vdd}
vphi2e phi2e 0 0
vphia phia 0 0
vphiab phiab 0 {vdd}
vphib phib 0 {vdd}
vdac dac 0 0

* reset and hold closed
vrst rst 0 {vdd}
vhold hold 0 {vdd}
vholdb holdb 0 0

* The operating point settles the OTA, so the latch edge comes early.
* cmp is left without a load, as the channel's logic bridge leaves it. cmpb has none either, and a
* load on one side alone moves the threshold, by about 60 mV for 10 fF on cmp at tt.
vlatch latch 0 pulse(0 {vdd} 3n 0.2n 0.2n 62.3n 125n)
xdut vdd vss vin vcm vcmo vrefp vrefn ibias phi1e phi2e phia phiab phib rst hold holdb latch dac
+ cmp vo modulator_lg
.control
set curplot = new
set keep = $curplot
let low = -0.5
let high = 0.5
let out_low = -0.5
let out_high = 0.5
let step = 0

* threshold by bisection, 13 steps over 1 V; without a threshold it ends at -0.5 or 0.5 V
dowhile step < 13
  let trip = (low + high) / 2
  alterparam vin = $&trip
  reset
  tran 0.02n 12n
  let decided = v(cmp) - 0.5 * v(vdd)
  meas tran vdecided find decided at=11n
  let above = v(xdut.out) - v(vcm)
  meas tran vabove find above at=2.9n
  set run = $curplot
  setplot $keep
  let vdecided = {$run}.vdecided
  let vabove = {$run}.vabove
  if vdecided > 0
    let high = trip
    let out_high = vabove
  else
    let low = trip
    let out_low = vabove
  end
  destroy $run
  let step = step + 1
end
let offset_mv = (out_low + out_high) / 2 * 1e3
print offset_mv
.endc
.end
