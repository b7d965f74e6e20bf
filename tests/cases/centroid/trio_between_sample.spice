* extracted netlist of the trio case with wiring between the plates, 0.6 fF across C_s and 0.3 fF across C_f
.subckt cap_array_hg top sum out bs bd vss
X0 vss vss cap_cmim l=5u w=5u
X1 vss vss cap_cmim l=5u w=5u
X2 vss vss cap_cmim l=5u w=5u
X3 vss vss cap_cmim l=5u w=5u
X4 vss vss cap_cmim l=5u w=5u
X5 vss vss cap_cmim l=5u w=5u
X6 vss vss cap_cmim l=5u w=5u
X7 vss vss cap_cmim l=5u w=5u
X8 vss vss cap_cmim l=5u w=5u
X9 vss vss cap_cmim l=5u w=5u
X10 vss vss cap_cmim l=5u w=5u
X11 vss vss cap_cmim l=5u w=5u
X12 top bs cap_cmim l=5u w=5u
X13 top bd cap_cmim l=5u w=5u
X14 sum out cap_cmim l=5u w=5u
Cw0 top sum 1.2e-15
Cw1 top vss 2.0e-15
Cw2 sum vss 0.8e-15
Cw3 bs vss 3.0e-15
Cw4 bd bs 0.5e-15
Cw5 out vss 2.5e-15
Cw6 top untied_substrate 0.4e-15
Cw7 bs top 0.6e-15
Cw8 out sum 0.3e-15
Rfloat0 untied_substrate 0 1e15
Rsubstrate untied_substrate 0 1m
.ends cap_array_hg
