flop: two NMOS switches gated by the outputs of a d_dff that set and reset start, listed before its bridge
.param set=0 reset=0
vdd vdd 0 {vdd}
vcm vcm 0 1.65
vset s 0 {vdd*set}
vreset r 0 {vdd*reset}
vdata d 0 0
vclock clk 0 0
aflop dd dclk ds dr dq dqb logic_flop
abridge_in [d clk s r] [dd dclk ds dr] logic_in
abridge_out [dq dqb] [q qb] logic_out
XMq vcm q a 0 sg13_hv_nmos w=1u l=0.45u ng=1
ca a 0 1p
XMqb vcm qb b 0 sg13_hv_nmos w=1u l=0.45u ng=1
cb b 0 1p
.model logic_in adc_bridge(in_low={0.45*vdd} in_high={0.55*vdd})
.model logic_out dac_bridge(out_low=0 out_high={vdd})
.model logic_flop d_dff(clk_delay=0.2n set_delay=0.2n reset_delay=0.2n)
.end
