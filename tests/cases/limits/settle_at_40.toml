# Test case: the settling row with a tighter max of 40 ns
# Specification of the MENOS modulator channel: corners and the acceptance table.
# Modulator clock 8 MHz, OSR 8 (pixel rate 1 MHz), CMS mode, supply 3.3 V.
kind = "analog"
kit = "ihp-sg13g2"

[[corner]]
name = "tt"
process = "tt"
vdd = 3.3
temp = 27

[[corner]]
name = "ss_hot"
process = "ss"
vdd = 3.135
temp = 85
res = "wcs"
cap = "wcs"

[[corner]]
name = "ff_cold"
process = "ff"
vdd = 3.465
temp = -40
res = "bcs"
cap = "bcs"

# Binding rows

[[spec]]
name = "ota_dc_gain"
figure = "ota_ac.dc_gain_db"
cell = "ota"
min = 60
unit = "dB"
samples = 30
about = "integrator OTA open-loop DC gain"

[[spec]]
name = "integrator_settling"
figure = "settle.settle_ns"
cell = "channel"
max = 40
unit = "ns"
samples = 30
about = "time for the integrator output to settle within 0.1% of a 1 V step, worst modulator"

[[spec]]
name = "supply_current"
figure = "conversion.idd_ua"
cell = "channel"
max = 400
unit = "uA"
samples = 30
about = "average current the channel draws from 3.3 V while converting, bias reference included"

[[spec]]
name = "cms_noise"
figure = "noise.vin_rms_uv"
cell = "channel"
max = 250
unit = "uV"
samples = 30
about = "input-referred rms noise of the reconstructed (v_r - v_s) in CMS mode, high-gain path, static input"

[[spec]]
name = "reconstruction_error"
figure = "conversion.error_pct_fs"
cell = "channel"
max = 0.5
unit = "%"
samples = 30
about = "largest error of the reconstructed (v_r - v_s) over a 16-point ramp after two-point calibration, in % of full scale"

[[spec]]
name = "channel_width"
figure = "channel.width_um"
max = 48
unit = "um"
about = "layout width of one channel, equal to the CCD column pitch"

# Stretch rows

[[spec]]
name = "channel_height"
figure = "channel.height_um"
max = 500
unit = "um"
stretch = true
about = "layout height of one channel"

[[spec]]
name = "adjacent_crosstalk"
figure = "crosstalk.cc_over_cin_pct"
cell = "channel_pair"
max = 1
unit = "%"
samples = 30
stretch = true
about = "coupling capacitance between adjacent channel inputs over the channel input capacitance"
