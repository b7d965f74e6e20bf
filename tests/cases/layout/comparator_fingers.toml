# Test case: comparator devices in two to four fingers, odd and even counts in the pairs

[device.mclkn]
model = "sg13_hv_nmos"
w = 1.2
l = 0.45
ng = 2

[device.mclkp]
model = "sg13_hv_pmos"
w = 2.4
l = 0.4
ng = 2

[device.mtail]
model = "sg13_hv_nmos"
w = 4
l = 0.45
ng = 2

[device.min]
model = "sg13_hv_nmos"
w = 8
l = 0.6
ng = 4

[device.mreset]
model = "sg13_hv_pmos"
w = 1.8
l = 0.4
ng = 3

[device.mtop]
model = "sg13_hv_pmos"
w = 6
l = 0.4
ng = 3

[device.mlatp]
model = "sg13_hv_pmos"
w = 3
l = 0.4
ng = 2

[device.mlatn]
model = "sg13_hv_nmos"
w = 1.8
l = 0.45
ng = 3

[device.mdrive]
model = "sg13_hv_nmos"
w = 2.4
l = 0.45
ng = 4
