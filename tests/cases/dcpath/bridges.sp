bridges: an NMOS and a PMOS switch gated through an adc_bridge, a d_inverter and a dac_bridge
.param level=0
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vin in 0 {vdd*level}
abridge_in [in] [din] logic_in
ainv din dout logic_inv
abridge_out [dout] [g] logic_out
XMn vcm g a 0 sg13_hv_nmos w=1u l=0.45u ng=1
ca a 0 1p
XMp vcm g b vdd sg13_hv_pmos w=1u l=0.4u ng=1
cb b 0 1p
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd})
.model logic_inv d_inverter(rise_delay=0.1n fall_delay=0.1n)
.end
