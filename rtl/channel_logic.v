// Digital part of one channel, shared by the HG and LG modulators. The decision flops take the
// comparator outputs on the rising edge of capture, so each decision drives the DAC, through the
// INV mapping, in the next cycle. At each rising edge of phi2d the counters add the code applied,
// to D_R while INV is low and to D_S while it is high, and HG is flagged on a count of 8.
// rst presets both codes to 1 and clears the counters, so a count never falls below 1.

`timescale 1ns / 10ps
`default_nettype none

module channel_logic (
    input  wire       rst,
    input  wire       inv,
    input  wire       phi1d,
    input  wire       phi2d,
    input  wire       capture,
    input  wire       cmp_hg,
    input  wire       cmp_lg,
    output wire       phia,
    output wire       phib,
    output wire       dac_hg,
    output wire       dac_lg,
    output reg        code_hg,
    output reg        code_lg,
    output reg  [2:0] dr_hg,
    output reg  [2:0] ds_hg,
    output reg  [2:0] dr_lg,
    output reg  [2:0] ds_lg,
    output wire       sat_hg
);

    wire [3:0] count_hg = dr_hg + ds_hg;

    // INV swap of the delayed phases
    assign phia = inv ? phi2d : phi1d;
    assign phib = inv ? phi1d : phi2d;

    // decision flops
    always @(posedge capture or posedge rst)
        if (rst) begin
            code_hg <= 1'b1;
            code_lg <= 1'b1;
        end else begin
            code_hg <= cmp_hg;
            code_lg <= cmp_lg;
        end

    // DAC select
    assign dac_hg = code_hg ^ inv;
    assign dac_lg = code_lg ^ inv;

    // counts of the codes applied
    always @(posedge phi2d or posedge rst)
        if (rst) begin
            dr_hg <= 3'd0;
            ds_hg <= 3'd0;
            dr_lg <= 3'd0;
            ds_lg <= 3'd0;
        end else begin
            if (code_hg && !inv) dr_hg <= dr_hg + 3'd1;
            if (code_hg && inv) ds_hg <= ds_hg + 3'd1;
            if (code_lg && !inv) dr_lg <= dr_lg + 3'd1;
            if (code_lg && inv) ds_lg <= ds_lg + 3'd1;
        end

    assign sat_hg = count_hg == 4'd8;

endmodule

`default_nettype wire
