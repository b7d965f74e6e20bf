ota_step settling of a 1 V output step in the HG integration phase
* A -1 V step behind the sampling capacitor moves the output from vcm - 0.5 V to vcm + 0.5 V.
* The inductor and vofs set the starting point at DC and are open on the nanosecond scale.
.param cf=0.9p cs=0.9p cdac=0.6p cp=0.15p cload=0.365p iref=5u
vdd vdd 0 {vdd}
vss vss 0 0
vcm inp 0 1.65
iref vdd ibias {iref}
xdut vdd vss inp inn out ibias ota
lfb out nfb 1e9
vofs nfb inn dc -0.5
cf out inn {cf}
cs inn drv {cs}
cdac inn inp {cdac}
cp inn 0 {cp}
cload out 0 {cload}
vdrv drv 0 pwl(0 1.65 10n 1.65 10.05n 0.65)
.control
tran 0.01n 90n
meas tran start find v(out) at=9n
meas tran final find v(out) at=89n
let error = abs(v(out) - final)
meas tran tsettle when error=1m fall=last
let step_v = final - start
let settle_ns = (tsettle - 10n)*1e9
* slew rate over the part of the rise that the pair cannot follow linearly
meas tran t_low when v(out)=start rise=1
meas tran t_high when v(out)=start+0.5 rise=1
let slew_v_us = 0.5/(t_high - t_low)/1e6
print step_v settle_ns slew_v_us
.endc
.end
