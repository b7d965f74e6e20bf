ota_noise OTA noise in the HG integration phase, static
.param cf=0.9p cs=0.9p cdac=0.6p cp=0.15p cload=0.365p iref=5u
vdd vdd 0 {vdd}
vss vss 0 0
vcm inp 0 dc 1.65 ac 1
vref ref 0 1.65
iref vdd ibias {iref}
xdut vdd vss inp inn out ibias ota
lfb out inn 1e9
cf out inn {cf}
cs inn ref {cs}
cdac inn ref {cdac}
cp inn 0 {cp}
cload out 0 {cload}
.control
* each analysis makes a new current plot, so values are carried over in variables
noise v(out) vcm lin 1 5e6 5e6
let density = inoise_spectrum*1e9
set white = $&density
noise v(out) vcm lin 1 1e3 1e3
let density = inoise_spectrum*1e9
set flicker = $&density
* the integrated plot is the current one after a swept analysis
noise v(out) vcm dec 20 1e6 10e9
let out_white_uv = onoise_total*1e6
echo white_nv_rthz = $white
echo flicker_1k_nv_rthz = $flicker
print out_white_uv
.endc
.end
