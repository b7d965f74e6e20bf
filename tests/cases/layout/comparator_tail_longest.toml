# Test case: mtail at l = 40.7 um is 41.38 um of diffusion and 43.38 um with its pins, just inside the 43.4 um between the uprights of the comparator's rings

[device.mclkn]
model = "sg13_hv_nmos"
w = 0.6
l = 0.45
ng = 1

[device.mclkp]
model = "sg13_hv_pmos"
w = 1.2
l = 0.4
ng = 1

[device.mtail]
model = "sg13_hv_nmos"
w = 2
l = 40.7
ng = 1

[device.min]
model = "sg13_hv_nmos"
w = 2
l = 0.6
ng = 1

[device.mreset]
model = "sg13_hv_pmos"
w = 0.6
l = 0.4
ng = 1

[device.mtop]
model = "sg13_hv_pmos"
w = 3
l = 0.4
ng = 1

[device.mlatp]
model = "sg13_hv_pmos"
w = 1.5
l = 0.4
ng = 1

[device.mlatn]
model = "sg13_hv_nmos"
w = 0.6
l = 0.45
ng = 1

[device.mdrive]
model = "sg13_hv_nmos"
w = 0.6
l = 0.45
ng = 1
