# Test case: a value without a key
[clock]
f_clk_mhz = 8.0
= 8
cms_cycles = 4
gap_ns = 4.0

[supply]
vdd = 3.3
vcm = 1.65

# Integrator capacitors, in units of the common-centroid cap_cmim unit
[capacitors]
unit_ff = 150.0
feedback_units = 6
sample_units_hg = 6
sample_units_lg = 3
dac_units = 4
summing_parasitic_ff = 50.0

# Loads on each residue output while it settles in cycle 7
[load]
residue_hold_ff = 200.0
comparator_ff = 30.0
output_wiring_ff = 30.0

[ota_hg]
max_current_ua = 110.0
dc_gain_goal_db = 70.0
max_tau_ns = 5.8
gm_margin = 1.10
step_v = 1.0
settle_error = 1e-3
slew_budget_ns = 15.0
settle_goal_ns = 50.0
