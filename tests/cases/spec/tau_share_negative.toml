# Test case: a negative tau share for the switches
[clock]
f_clk_mhz = 8.0
osr = 8
cms_cycles = 4
gap_ns = 4.0

[supply]
vdd = 3.3
vcm = 1.65
delta_vref = 0.4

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

[ota_lg]
max_current_ua = 90.0
dc_gain_goal_db = 70.0
max_tau_ns = 5.8
gm_margin = 1.10
step_v = 1.0
settle_error = 1e-3
slew_budget_ns = 15.0
settle_goal_ns = 48.0

# Latched comparator of each modulator, judged at its worst corner
[comparator]
max_decision_ns = 5.0
decision_margin = 2.0
overdrive_mv = 1.0
large_overdrive_v = 1.0
max_current_ua = 10.0
output_load_ff = 10.0
latch_edge_ns = 0.2
offset_sigmas = 4.5

[reconstruction]
lg_error_pct_fs = 0.25
hg_residue_range_v = 0.7

[trim]
bits = 4
range_sigmas = 4.5
step_tolerance = 0.25

# Switches and clock inverters. Every switch path of the integration and sampling phases keeps its
# time constant within tau_share of the OTA's closed-loop tau at each corner, and the OTAs are sized
# so that the settling of a 1 V step, switches included, meets their settle_goal_ns at the worst
# corner.
[switches]
tau_share = -0.2
edge_goal_ns = 1.0
injection_goal_mv = 80.0
