integrator_cost HG switched-capacitor integrator around the OTA, 8 MHz, for the CI cost per simulated us
.lib cornerMOShv.lib mos_tt
.lib cornerCAP.lib cap_typ
.include ../cells/ota.spice
.temp 27
.param vdd=3.3 vcm=1.65 vrefp=2.05 vrefn=1.25 step=0.2 iref=5u

* Transient settings. The maximum step is tied to the phase (62.5 ns / 50 = 1.25 ns), the clock edges
* are breakpoints, and there are no noise sources. The solver is the default one (Sparse); ci_cost.py
* adds ".option klu" for its KLU runs.
.option method=trap reltol=1e-3 abstol=1e-12 vntol=1e-6 noinit

* transmission gate with its local clock inverter
.subckt tgate a b on vdd vss
XMi onb on vss vss sg13_hv_nmos w=0.6u l=0.45u ng=1
XMip onb on vdd vdd sg13_hv_pmos w=1.2u l=0.45u ng=1
XMn a on b vss sg13_hv_nmos w=2u l=0.45u ng=1
XMp a onb b vdd sg13_hv_pmos w=4u l=0.45u ng=1
.ends tgate

* supplies and references
vdd vdd 0 {vdd}
vss vss 0 0
vcm vcm 0 {vcm}
vrefp vrefp 0 {vrefp}
vrefn vrefn 0 {vrefn}
iref vdd ibias {iref}

* input: reset level in cycles 0 to 3, signal level in cycles 4 to 7
vin vin 0 pulse({vcm} {vcm+step} 499n 1n 1n 499n 1u)

* phases: 2 ns gaps at each edge, the early ones fall 1 ns before the delayed ones
* Phase 1 and the reset start high, so every capacitor node has a DC path in the operating point
* (KLU fails on the floating nodes otherwise). Later phase 1 pulses run from 2.5 ns to 59.5 ns.
vp1e p1e 0 pulse({vdd} 0 59.5n 0.5n 0.5n 67n 125n)
vp2e p2e 0 pulse(0 {vdd} 64.5n 0.5n 0.5n 57n 125n)
vp1d p1d 0 pulse({vdd} 0 60.5n 0.5n 0.5n 66n 125n)
vp2d p2d 0 pulse(0 {vdd} 64.5n 0.5n 0.5n 58n 125n)

* INV is high in cycles 4 to 7 and swaps phi_A and phi_B; it changes while both are low
vinv inv 0 pulse(0 1 499n 0.5n 0.5n 499.5n 1u)
bpa pa 0 v = v(p1d)*(1 - v(inv)) + v(p2d)*v(inv)
bpb pb 0 v = v(p2d)*(1 - v(inv)) + v(p1d)*v(inv)

* fixed DAC code, vrefp in even cycles, vrefn in odd ones
vcode code 0 pulse(1 0 125n 0.5n 0.5n 124.5n 250n)
bdp dp 0 v = v(pb)*v(code)
bdn dn 0 v = v(pb)*(1 - v(code))

* integrator reset in the first phase of every 8th cycle
vrst rst 0 pulse({vdd} 0 59.5n 0.5n 0.5n 942n 1u)

* sampling capacitor
xss1 vin as pa vdd vss tgate
xss2 vcm as pb vdd vss tgate
xcs bs as cap_cmim w=24.44u l=24.44u mm_ok=1
xss3 bs vcm p1e vdd vss tgate
xss4 bs sum p2e vdd vss tgate

* DAC capacitor
xsd1 vcm ad pa vdd vss tgate
xsd2 vrefp ad dp vdd vss tgate
xsd3 vrefn ad dn vdd vss tgate
xcd bd ad cap_cmim w=19.95u l=19.95u mm_ok=1
xsd4 bd vcm p1e vdd vss tgate
xsd5 bd sum p2e vdd vss tgate

* OTA, feedback capacitor, reset switch and load
xota vdd vss vcm sum out ibias ota
xcf sum out cap_cmim w=24.44u l=24.44u mm_ok=1
xsr sum out rst vdd vss tgate
xcl out vss cap_cmim w=11.49u l=11.49u mm_ok=1

.control
tran 0.1n 4u 0 1.25n

* run length and accepted points
let sim_time_us = time[length(time) - 1]*1e6
let timepoints = length(time)
print sim_time_us timepoints

* first DAC step, ideal -(0.6/0.9)*0.4 V
meas tran out_reset find v(out) at=59n
meas tran out_cycle0 find v(out) at=123n
let step_v = out_cycle0 - out_reset
print step_v

* residue at the end of cycle 7 of the first pixel, ideal -4*0.2 V
meas tran out_cycle7 find v(out) at=998n
let residue_v = out_cycle7 - out_reset
print residue_v

* same residue in the last whole pixel
let last_start = (floor(sim_time_us + 1e-6) - 1)*1u
let at_reset = last_start + 59n
let at_cycle7 = last_start + 998n
meas tran out_last_reset find v(out) at=$&at_reset
meas tran out_last_cycle7 find v(out) at=$&at_cycle7
let residue_last_v = out_last_cycle7 - out_last_reset
print residue_last_v

* average supply current, bias reference included
meas tran idd_avg avg i(vdd) from=0 to=$&at_cycle7
let idd_ua = -idd_avg*1e6
print idd_ua
.endc
.end
