* Written for tests/test_ci_cost.py: a flat netlist in the form signoff extract writes, with the ports of modulator_lg and two devices
.subckt modulator_lg vdd vss vin vcm vcmo vrefp vrefn ibias phi1e phi2e phia phiab phib rst hold holdb latch dac cmp vo
X0 vin phia bs vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X1 vin phiab bs vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.4u pre_layout=0
C0 bs vss 1.2f
.ends
