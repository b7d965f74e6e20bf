// Icarus testbench of channel_logic against the cycle model's vectors (make rtl-check)

`timescale 1ns / 10ps
`default_nettype none

module channel_logic_tb;

    localparam integer REPORTED = 20;

    reg rst = 1'b0;
    reg inv = 1'b0;
    reg phi1d = 1'b0;
    reg phi2d = 1'b0;
    reg latch = 1'b0;
    reg capture = 1'b0;
    reg cmp_hg = 1'bx;
    reg cmp_lg = 1'bx;

    wire phia, phib, dac_hg, dac_lg, code_hg, code_lg, sat_hg;
    wire [2:0] dr_hg, ds_hg, dr_lg, ds_lg;

    channel_logic dut (
        .rst(rst), .inv(inv), .phi1d(phi1d), .phi2d(phi2d), .capture(capture),
        .cmp_hg(cmp_hg), .cmp_lg(cmp_lg), .phia(phia), .phib(phib),
        .dac_hg(dac_hg), .dac_lg(dac_lg), .code_hg(code_hg), .code_lg(code_lg),
        .dr_hg(dr_hg), .ds_hg(ds_hg), .dr_lg(dr_lg), .ds_lg(ds_lg), .sat_hg(sat_hg)
    );

    // vector file
    // $fgets of Icarus 12 (the Debian package) needs a vector, not a string
    reg [8*1024-1:0] line;
    string path, first, extra;
    string label, text_cmp_hg, text_cmp_lg, text_code_hg, text_code_lg, text_dac_hg, text_dac_lg;
    integer file, fields, line_number;
    real v_r, v_s;

    // expected values of the pixel, cycle n in bit n
    reg [7:0] want_cmp_hg, want_cmp_lg, want_code_hg, want_code_lg, want_dac_hg, want_dac_lg;
    integer want_dr_hg, want_ds_hg, want_dr_lg, want_ds_lg, want_sat_hg;

    // last decisions of the pixel before, x before the first
    reg last_hg = 1'bx;
    reg last_lg = 1'bx;

    integer pixels = 0;
    integer mismatches = 0;
    realtime start;

    function automatic integer cycle_bits(input string text);
        integer k;
        begin
            cycle_bits = 0;
            if (text.len() != 8)
                cycle_bits = -1;
            else
                for (k = 0; k < 8; k = k + 1)
                    if (text[k] == "1")
                        cycle_bits[k] = 1'b1;
                    else if (text[k] != "0")
                        cycle_bits = -1;
        end
    endfunction

    function automatic reg [7:0] parse_cycles(input string name, input string text);
        integer value;
        begin
            value = cycle_bits(text);
            if (value < 0)
                $fatal(1, "logic check: %s line %0d: %s must be 8 digits of 0 or 1, got '%s'",
                       path, line_number, name, text);
            parse_cycles = value[7:0];
        end
    endfunction

    task automatic parse_count(input string name, input integer value, input integer most);
        if (value < 0 || value > most)
            $fatal(1, "logic check: %s line %0d: %s must be 0 to %0d, got %0d",
                   path, line_number, name, most, value);
    endtask

    task automatic read_pixel;
        begin
            fields = $sscanf(line, "%s %f %f %s %s %s %s %s %s %d %d %d %d %d %s",
                             label, v_r, v_s, text_cmp_hg, text_cmp_lg, text_code_hg, text_code_lg,
                             text_dac_hg, text_dac_lg, want_dr_hg, want_ds_hg, want_dr_lg, want_ds_lg,
                             want_sat_hg, extra);
            if (fields != 14)
                $fatal(1, "logic check: %s line %0d: expected 14 fields, read %0d", path, line_number, fields);
            want_cmp_hg = parse_cycles("cmp_hg", text_cmp_hg);
            want_cmp_lg = parse_cycles("cmp_lg", text_cmp_lg);
            want_code_hg = parse_cycles("code_hg", text_code_hg);
            want_code_lg = parse_cycles("code_lg", text_code_lg);
            want_dac_hg = parse_cycles("dac_hg", text_dac_hg);
            want_dac_lg = parse_cycles("dac_lg", text_dac_lg);
            parse_count("dr_hg", want_dr_hg, 4);
            parse_count("ds_hg", want_ds_hg, 4);
            parse_count("dr_lg", want_dr_lg, 4);
            parse_count("ds_lg", want_ds_lg, 4);
            parse_count("sat_hg", want_sat_hg, 1);
        end
    endtask

    task automatic compare(input string name, input integer cycle, input [3:0] got, input [3:0] want);
        if (got !== want) begin
            mismatches = mismatches + 1;
            if (mismatches <= REPORTED)
                $display("mismatch: pixel %0d (%s, v_r %.6f, v_s %.6f) cycle %0d %s = %0d, expected %0d",
                         pixels, label, v_r, v_s, cycle, name, got, want);
        end
    endtask

    task automatic reach(input realtime offset);
        #(start + offset - $realtime);
    endtask

    // One cycle of 125 ns. The comparator output is driven only while latch is high, from 5 ns
    // after its edge, and is x otherwise, so a flop that samples at the wrong time reads x.
    task automatic run_cycle(input integer cycle);
        reg inverted;
        begin
            start = $realtime;
            inverted = cycle >= 4;

            reach(0.5);
            if (cycle == 0)
                rst = 1'b1;

            reach(2.5);
            phi1d = 1'b1;

            reach(3.5);
            if (cycle == 0) begin
                cmp_hg = last_hg;
                cmp_lg = last_lg;
            end else begin
                cmp_hg = want_cmp_hg[cycle - 1];
                cmp_lg = want_cmp_lg[cycle - 1];
            end

            reach(10.0);
            capture = 1'b1;

            reach(30.0);
            capture = 1'b0;

            reach(31.0);
            latch = 1'b0;
            cmp_hg = 1'bx;
            cmp_lg = 1'bx;

            reach(40.0);
            compare("phia", cycle, phia, !inverted);
            compare("phib", cycle, phib, inverted);

            reach(59.5);
            if (cycle == 0)
                rst = 1'b0;

            reach(60.5);
            phi1d = 1'b0;

            reach(65.0);
            phi2d = 1'b1;

            reach(100.0);
            compare("phia", cycle, phia, inverted);
            compare("phib", cycle, phib, !inverted);
            compare("code_hg", cycle, code_hg, want_code_hg[cycle]);
            compare("code_lg", cycle, code_lg, want_code_lg[cycle]);
            compare("dac_hg", cycle, dac_hg, want_dac_hg[cycle]);
            compare("dac_lg", cycle, dac_lg, want_dac_lg[cycle]);

            reach(122.5);
            phi2d = 1'b0;

            reach(123.5);
            latch = 1'b1;

            // counts read at 999 ns of the pixel
            reach(124.0);
            if (cycle == 7) begin
                compare("dr_hg", cycle, dr_hg, want_dr_hg);
                compare("ds_hg", cycle, ds_hg, want_ds_hg);
                compare("dr_lg", cycle, dr_lg, want_dr_lg);
                compare("ds_lg", cycle, ds_lg, want_ds_lg);
                compare("sat_hg", cycle, sat_hg, want_sat_hg);
            end

            reach(124.5);
            if (cycle == 3)
                inv = 1'b1;
            if (cycle == 7)
                inv = 1'b0;

            reach(125.0);
        end
    endtask

    initial begin
        integer cycle;

        if (!$value$plusargs("vectors=%s", path))
            path = "tests/cases/logic_vectors.txt";
        file = $fopen(path, "r");
        if (file == 0)
            $fatal(1, "logic check: cannot open %s", path);

        line_number = 0;
        while ($fgets(line, file) != 0) begin
            line_number = line_number + 1;
            if ($sscanf(line, "%s", first) == 1 && first[0] != "#") begin
                read_pixel();
                for (cycle = 0; cycle < 8; cycle = cycle + 1)
                    run_cycle(cycle);
                last_hg = want_cmp_hg[7];
                last_lg = want_cmp_lg[7];
                pixels = pixels + 1;
            end
        end
        $fclose(file);

        if (pixels == 0)
            $fatal(1, "logic check: no vectors in %s", path);
        $display("logic check: %0d pixels, %0d mismatches", pixels, mismatches);
        if (mismatches != 0)
            $fatal(1, "logic check: %0d mismatches against %s", mismatches, path);
        $finish;
    end

endmodule

`default_nettype wire
