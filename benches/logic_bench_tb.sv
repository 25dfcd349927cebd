// Sequencer around the real-number channel with ideal blocks, one channel for each comparator
// decision delay from 0 ns to 400 ns, every code checked against the ideal conversion.
`timescale 1ns/1ps

module logic_bench_tb;
    localparam real TPHASE_NS = 1.0e9 / 2.4576e6;
    localparam real VREF = 0.5;
    localparam int  DELAYS = 5;
    localparam int  RANDOM_CASES = 40;

    logic clko = 1'b0, rst_n = 1'b0;
    real vin = 0.0;
    real cases [$];
    integer failures = 0, checked = 0, started = 0, seed = 7;

    always #(TPHASE_NS / 2.0) clko = ~clko;

    // the code that an ideal conversion gives, clamped to the ends of the scale
    function automatic integer ideal_code(input real value);
        integer code;
        code = $rtoi($floor(value / (2.0 * VREF) * 4096.0 + 0.5));
        if (code > 2047) code = 2047;
        if (code < -2048) code = -2048;
        return code;
    endfunction

    genvar channel_index;
    generate
        for (channel_index = 0; channel_index < DELAYS; channel_index++) begin : lane
            logic dh, dl, reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid;
            logic [11:0] code;
            real vout;
            integer written = 0, valid_phases = 0;

            sequencer sequencer (.clk(clko), .rst_n(rst_n), .dh(dh), .dl(dl),
                .reset_mode(reset_mode), .count_mode(count_mode), .adjust_mode(adjust_mode),
                .cyclic_mode(cyclic_mode), .side(side), .valid(valid), .code(code));

            // ideal blocks: gain of 200 dB, complete settling, thresholds at +-Vref/4, no noise
            channel_model #(
                .GAIN_DB(200.0), .GAIN_HIGH_DB(200.0), .GAIN_LOW_DB(200.0), .OFFSET_V(0.0),
                .TAU_COUNT_NS(1e-3), .TAU_CYCLIC_NS(1e-3),
                .TH_HIGH_V(VREF / 4.0), .TH_LOW_V(-VREF / 4.0),
                .DECISION_NS(100.0 * channel_index), .CP(0.0),
                .KTC_NOISE_V(0.0), .OTA_NOISE_V(0.0), .CYCLIC_NOISE_V(0.0), .TPHASE_NS(TPHASE_NS)
            ) channel (.clko(clko), .reset_mode(reset_mode), .count_mode(count_mode),
                .adjust_mode(adjust_mode), .cyclic_mode(cyclic_mode), .vin(vin),
                .dh(dh), .dl(dl), .vout(vout));

            // VALID is high for exactly two phases after each conversion
            always @(posedge clko) if (valid) valid_phases = valid_phases + 1;

            always @(posedge valid) begin
                #1;
                checked = checked + 1;
                if ($signed(code) !== ideal_code(cases[written])) begin
                    failures = failures + 1;
                    $display("MISS delay %0d ns, input %f V: code %0d, expected %0d", 100 * channel_index,
                        cases[written], $signed(code), ideal_code(cases[written]));
                end
                written = written + 1;
            end
        end
    endgenerate

    initial begin
        // end of scale and beyond, then inputs across the range, then random inputs
        cases = '{0.5, -0.5, 0.55, -0.55, 0.75, -0.75, -0.45, -0.3, -0.15, 0.0, 0.15, 0.3, 0.45,
                  0.124, -0.126, 0.4999, -0.4999, 0.0001};
        repeat (RANDOM_CASES) cases.push_back(0.98 * (($unsigned($random(seed)) % 1000001) / 1000000.0 - 0.5));

        repeat (4) @(posedge clko);
        rst_n = 1'b1;
    end

    // a new input at the first phase of each conversion
    always @(posedge clko) begin
        #1;
        if (lane[0].sequencer.run_n && lane[0].sequencer.phase == 6'd0) begin
            if (started < cases.size()) vin = cases[started];
            started = started + 1;
        end
        if (lane[0].written == cases.size()) begin
            #(2 * TPHASE_NS);
            finish_run();
        end
    end

    task automatic finish_run();
        integer expected_valid;
        expected_valid = 2 * cases.size();
        if (lane[0].valid_phases != expected_valid || lane[1].valid_phases != expected_valid ||
            lane[2].valid_phases != expected_valid || lane[3].valid_phases != expected_valid ||
            lane[4].valid_phases != expected_valid) begin
            failures = failures + 1;
            $display("MISS VALID was not high for exactly two phases a conversion");
        end
        if (checked != DELAYS * cases.size()) begin
            failures = failures + 1;
            $display("MISS %0d codes checked, expected %0d", checked, DELAYS * cases.size());
        end
        $display("logic_bench: %0d codes checked", checked);
        $display("failures = %0d", failures);
        $finish;
    endtask

endmodule
