# Test case: each transistor of the input pair in 21 fingers of 1 um, the most that one row inside its ring holds

[device.mclkn]
model = "sg13_hv_nmos"
w = 1
l = 0.45
ng = 1

[device.mclkp]
model = "sg13_hv_pmos"
w = 1
l = 0.4
ng = 1

[device.mtail]
model = "sg13_hv_nmos"
w = 1
l = 2
ng = 1

[device.min]
model = "sg13_hv_nmos"
w = 21
l = 0.45
ng = 21

[device.mreset]
model = "sg13_hv_pmos"
w = 1
l = 0.4
ng = 1

[device.mtop]
model = "sg13_hv_pmos"
w = 1
l = 0.4
ng = 1

[device.mlatp]
model = "sg13_hv_pmos"
w = 1
l = 0.4
ng = 1

[device.mlatn]
model = "sg13_hv_nmos"
w = 1
l = 0.45
ng = 1

[device.mdrive]
model = "sg13_hv_nmos"
w = 1
l = 0.45
ng = 1
