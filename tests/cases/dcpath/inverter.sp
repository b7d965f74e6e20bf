inverter: an NMOS switch whose gate is a CMOS inverter's output
.param level=1
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 1.65
vin in 0 {vdd*level}
XMip out in vdd vdd sg13_hv_pmos w=2u l=0.4u ng=1
XMin out in vss vss sg13_hv_nmos w=1u l=0.45u ng=1
XMs vcm out a vss sg13_hv_nmos w=1u l=0.45u ng=1
ca a vss 1p
.end
