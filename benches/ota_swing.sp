ota_swing output range over which the open-loop gain stays within 20 dB of its value at vcm
* vofs sets the output at vcm + vofs while the loop holds the inverting input at vcm.
.param iref=5u
vdd vdd 0 {vdd}
vss vss 0 0
vcm inp 0 1.65
iref vdd ibias {iref}
xdut vdd vss inp inn out ibias ota
lfb out nfb 1e9
vofs nfb inn dc 0
.control
dc vofs -1.55 1.6 0.005
let error = v(inp) - v(inn)
let gain = abs(deriv(v(out))/deriv(error))
meas dc mid find gain when v(out)=1.65
let floor = mid/10
meas dc swing_low_v find v(out) when gain=floor rise=1
meas dc swing_high_v find v(out) when gain=floor fall=last
print swing_low_v swing_high_v
.endc
.end
