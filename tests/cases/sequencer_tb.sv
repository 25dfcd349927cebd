// Behavioural integrator and comparators around the sequencer, to check the
// reconstruction: V[33] is held through phases 34 and 35, and S counts D[32] once.
`timescale 1ns/1ps

module sequencer_tb;
    logic clk = 0, rst_n = 0, dh = 0, dl = 1;
    logic reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid;
    logic [11:0] code;

    sequencer dut (.*);

    real vref = 0.5;
    real inputs [0:11];
    real v, vin;
    integer held = 0, applied = 0, previous = 0, phase, n, expected, errors = 0, checked = 0;

    initial begin
        inputs[0] = -0.45;  inputs[1] = -0.3;   inputs[2] = 0.0;     inputs[3] = 0.15;
        inputs[4] = 0.3;    inputs[5] = 0.45;   inputs[6] = 0.4373;  inputs[7] = -0.2291;
        inputs[8] = 0.5;    inputs[9] = 0.55;   inputs[10] = -0.5;   inputs[11] = -0.75;
        repeat (3) begin #20 clk = 1; #20 clk = 0; end
        rst_n = 1;
        repeat (2) begin #20 clk = 1; #20 clk = 0; end

        for (n = 0; n <= 12; n++) begin
            vin = n < 12 ? inputs[n] : 0.0;
            v = 0;
            for (phase = 0; phase < 48; phase++) begin
                previous = applied;
                applied = held;
                if (phase < 2) v = 0;
                else if (phase <= 33) v = v + 0.25 * (2 * vin - vref * (applied + previous));
                else if (phase >= 36) v = 2 * v - applied * vref;
                {dh, dl} = held == 1 ? 2'b11 : held == 0 ? 2'b01 : 2'b00;
                #10 clk = 1;
                #5;
                held = v > vref / 4 ? 1 : v > -vref / 4 ? 0 : -1;
                {dh, dl} = held == 1 ? 2'b11 : held == 0 ? 2'b01 : 2'b00;
                #5 clk = 0;
                #10;
                if (phase == 0 && n > 0) begin
                    expected = $rtoi($floor(inputs[n - 1] / (2 * vref) * 4096 + 0.5));
                    if (expected > 2047) expected = 2047;
                    if (expected < -2048) expected = -2048;
                    checked++;
                    if (!valid || $signed(code) != expected) begin
                        errors++;
                        $display("MISS input %f: code %0d, expected %0d, valid %b", inputs[n - 1], $signed(code), expected, valid);
                    end
                end
            end
        end
        $display("sequencer cases: %0d checked, %0d wrong", checked, errors);
        $finish;
    end
endmodule
