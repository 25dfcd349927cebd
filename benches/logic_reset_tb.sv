// Reset test of the sequencer, counting output bits that are x or z at each checked instant
`timescale 1ns/1ps

module logic_reset_tb;
    localparam real PERIOD = 406.9;

    logic        clk = 1'b0;
    logic        rst_n;
    logic        dh, dl;
    logic        reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid;
    logic [11:0] code;
    logic        drive = 1'b0;
    integer      seed = 11;
    integer      checks = 0;
    integer      unknown = 0;

    sequencer dut (.*);

    always #(PERIOD / 2) clk = ~clk;

    // Comparator decisions
    // A new level (-1, 0 or +1, never dh without dl) settles 10 ns to 25 ns after each rising edge.
    always @(posedge clk) begin
        integer delay, level;
        if (drive) begin
            delay = 10 + {$random(seed)} % 16;
            level = {$random(seed)} % 3;
            #(delay) {dh, dl} = level == 2 ? 2'b11 : level == 1 ? 2'b01 : 2'b00;
        end
    end

    task automatic check(input string where);
        logic [17:0] outputs;
        outputs = {reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid, code};
        for (int position = 0; position < 18; position++)
            if (outputs[position] !== 1'b0 && outputs[position] !== 1'b1) unknown++;
        checks++;
        if ($isunknown(outputs)) $display("unknown outputs %s at %0.1f ns: %b", where, $realtime, outputs);
    endtask

    task automatic run_phases(input integer count, input string where);
        repeat (count) begin
            @(negedge clk);
            check(where);
        end
    endtask

    initial begin
        {dh, dl} = 2'bxx;

        // Reset from time 0
        // rst_n falls after a zero delay, so every always block already waits on its edge, as the
        // flip-flops would see the level in hardware. Without it the fall at time 0 is a race.
        #0 rst_n = 1'b0;
        #50 check("in reset before the first clock edge");
        run_phases(3, "in reset");

        // Release between edges, then three conversions
        rst_n = 1'b1;
        drive = 1'b1;
        run_phases(2 + 3 * 48, "after release");

        // Reset in the middle of a counting phase
        run_phases(20, "in the fourth conversion");
        #100 rst_n = 1'b0;
        #1 check("just after reset in a conversion");
        run_phases(3, "in reset");
        rst_n = 1'b1;
        run_phases(2 + 2 * 48, "after the second release");

        $display("checked_instants = %0d", checks);
        $display("unknown_outputs = %0d", unknown);
        $finish;
    end
endmodule
