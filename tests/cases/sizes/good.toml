# Test case: the first-cut OTA sizes of an earlier commit, without the generator line
ibias_ua = 5

[device.min]
model = "sg13_hv_nmos"
w = 64.2
l = 0.6
ng = 12

[device.mpc]
model = "sg13_hv_pmos"
w = 33.6
l = 0.6
ng = 6

[device.mnc]
model = "sg13_hv_nmos"
w = 15.6
l = 1
ng = 4

[device.mnm]
model = "sg13_hv_nmos"
w = 23.4
l = 2
ng = 4

[device.mnb0]
model = "sg13_hv_nmos"
w = 7.8
l = 2
ng = 2

[device.mnb1]
model = "sg13_hv_nmos"
w = 7.8
l = 2
ng = 2

[device.mnb2]
model = "sg13_hv_nmos"
w = 3.9
l = 2
ng = 1

[device.mtail]
model = "sg13_hv_nmos"
w = 93.6
l = 2
ng = 24

[device.mpb1]
model = "sg13_hv_pmos"
w = 6.5
l = 1
ng = 2

[device.mpb3]
model = "sg13_hv_pmos"
w = 3.25
l = 1
ng = 1

[device.mps]
model = "sg13_hv_pmos"
w = 58.5
l = 1
ng = 18

[device.mpb2]
model = "sg13_hv_pmos"
w = 1
l = 3.5
ng = 1

[device.mnb3]
model = "sg13_hv_nmos"
w = 1
l = 8
ng = 1
