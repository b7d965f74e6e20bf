ota_ac open-loop gain, unity-gain frequency and loop phase margin in the HG integrator network
* The inductor closes the loop at DC only, so the OTA biases itself at any offset. The test source
* vinj sits between the summing node and the inverting input, so the common mode stays at vcm.
.param cf=0.9p csum=1.65p cload=0.365p iref=5u
vdd vdd 0 {vdd}
vss vss 0 0
vcm inp 0 1.65
iref vdd ibias {iref}
xdut vdd vss inp inn out ibias ota
vinj inn sum dc 0 ac 1
lfb out sum 1e9
cf out sum {cf}
csum sum inp {csum}
cload out 0 {cload}
.control
op
let ota_current_ua = -i(vdd)*1e6 - 5
print ota_current_ua
dc vinj -1m 1m 0.5m
let gain = -deriv(v(out))/deriv(v(inn))
let dc_gain_db = db(gain[2])
print dc_gain_db
ac dec 20 1k 10g
let adb = db(-v(out)/v(inn))
let tdb = db(-v(sum)/v(inn))
let tph = 180/pi*cph(-v(sum)/v(inn))
meas ac gbw when adb=0
meas ac fc when tdb=0
meas ac tph_c find tph when tdb=0
let gbw_mhz = gbw/1e6
let pm_deg = 180 + tph_c
let tau_ns = 1e9/(2*pi*fc)
print gbw_mhz pm_deg tau_ns
.endc
.end
