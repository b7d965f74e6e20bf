* XSPICE digital part of the channel, included by every bench that converts pixels
* Decision flops preset by rst, the INV swap of the delayed phases, the DAC select with the INV
* mapping, the D_R and D_S counters of the codes applied and the HG saturation flag.
.subckt channel_logic rst inv phi1d phi2d capture cmp_hg cmp_lg phia phib dac_hg dac_lg
+ code_hg code_lg dr_hg0 dr_hg1 dr_hg2 ds_hg0 ds_hg1 ds_hg2 dr_lg0 dr_lg1 dr_lg2 ds_lg0 ds_lg1
+ ds_lg2 sat_hg

* from the clock and comparator pins
abridge_in [rst inv phi1d phi2d capture cmp_hg cmp_lg] [drst dinv dphi1 dphi2 dcapture dcmp_hg
+ dcmp_lg] logic_in

* INV swap of the delayed phases
anot_inv dinv dinvb logic_inv
aphia_1 [dphi1 dinvb] dphia_1 logic_and
aphia_2 [dphi2 dinv] dphia_2 logic_and
aphia [dphia_1 dphia_2] dphia logic_or
aphib_1 [dphi2 dinvb] dphib_1 logic_and
aphib_2 [dphi1 dinv] dphib_2 logic_and
aphib [dphib_1 dphib_2] dphib logic_or

* decision flops, set to code 1 by rst
aflop_hg dcmp_hg dcapture drst null dcode_hg dcodeb_hg logic_flop
aflop_lg dcmp_lg dcapture drst null dcode_lg dcodeb_lg logic_flop

* DAC select with the INV mapping
adac_hg [dcode_hg dinv] ddac_hg logic_xor
adac_lg [dcode_lg dinv] ddac_lg logic_xor

* counters of the codes applied, stepped at the start of each integration phase
acount_r_hg [dcode_hg dinvb] dup_r_hg logic_and
acount_s_hg [dcode_hg dinv] dup_s_hg logic_and
acount_r_lg [dcode_lg dinvb] dup_r_lg logic_and
acount_s_lg [dcode_lg dinv] dup_s_lg logic_and
xcount_r_hg dup_r_hg dphi2 drst ddr_hg0 ddr_hg1 ddr_hg2 code_counter
xcount_s_hg dup_s_hg dphi2 drst dds_hg0 dds_hg1 dds_hg2 code_counter
xcount_r_lg dup_r_lg dphi2 drst ddr_lg0 ddr_lg1 ddr_lg2 code_counter
xcount_s_lg dup_s_lg dphi2 drst dds_lg0 dds_lg1 dds_lg2 code_counter

* HG saturation flag: D_F of 8, the one end a count can show with the preset counted
asat [ddr_hg2 dds_hg2] dsat_hg logic_and

* to the channel and the bench
abridge_out [dphia dphib ddac_hg ddac_lg dcode_hg dcode_lg ddr_hg0 ddr_hg1 ddr_hg2 dds_hg0 dds_hg1
+ dds_hg2 ddr_lg0 ddr_lg1 ddr_lg2 dds_lg0 dds_lg1 dds_lg2 dsat_hg] [phia phib dac_hg dac_lg code_hg
+ code_lg dr_hg0 dr_hg1 dr_hg2 ds_hg0 ds_hg1 ds_hg2 dr_lg0 dr_lg1 dr_lg2 ds_lg0 ds_lg1 ds_lg2 sat_hg]
+ logic_out

.ends channel_logic

* three-bit counter of up, stepped on the rising edge of clk, cleared by clr
.subckt code_counter up clk clr q0 q1 q2
acarry_1 [up q0] carry_1 logic_and
acarry_2 [carry_1 q1] carry_2 logic_and
anext_0 [q0 up] next_0 logic_xor
anext_1 [q1 carry_1] next_1 logic_xor
anext_2 [q2 carry_2] next_2 logic_xor
abit_0 next_0 clk null clr q0 q0b logic_flop
abit_1 next_1 clk null clr q1 q1b logic_flop
abit_2 next_2 clk null clr q2 q2b logic_flop
.ends code_counter

.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd} rise_delay=0.1n fall_delay=0.1n)
.model logic_out dac_bridge(out_low=0 out_high={vdd} t_rise=0.2n t_fall=0.2n)
.model logic_inv d_inverter(rise_delay=0.1n fall_delay=0.1n)
.model logic_and d_and(rise_delay=0.1n fall_delay=0.1n)
.model logic_or d_or(rise_delay=0.1n fall_delay=0.1n)
.model logic_xor d_xor(rise_delay=0.1n fall_delay=0.1n)
.model logic_flop d_dff(clk_delay=0.2n set_delay=0.2n reset_delay=0.2n)
