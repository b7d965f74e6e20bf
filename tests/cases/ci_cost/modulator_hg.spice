* Written for tests/test_ci_cost.py: a flat netlist in the form signoff extract writes, with the ports of modulator_hg and three devices
.subckt modulator_hg vdd vss vin vcm vcmo vrefp vrefn ibias phi1e phi2e phia phiab phib rst hold holdb latch dac cmp vo trim0 trim1 trim2 trim3
X0 vin phia bs vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X1 vin phiab bs vdd sg13_hv_pmos ad=1.36p pd=8.68u as=1.36p ps=8.68u w=4u l=0.4u pre_layout=0
X2 bs phib vcm vss sg13_hv_nmos ad=0.68p pd=4.68u as=0.68p ps=4.68u w=2u l=0.45u pre_layout=0
X3 top bs cap_cmim w=24.44u l=24.44u
C0 bs vss 1.2f
Rw0 bs bs_1 25.1
.ends
