// Model runs: the sequencer with the real-number channel, one code per line of the stimulus.
// The stimulus file holds either "dc" and one input a line (a conversion each), or "sine",
// then the amplitude (V), the frequency (Hz) and the number of conversions. The parameters come
// from model_params.svh, which the run's script writes.
`timescale 1ns/1ps

module model_top;
    `include "model_params.svh"

    localparam real TPHASE_NS = 1.0e9 / 2.4576e6;

    logic clko = 1'b0, rst_n = 1'b0;
    logic dh, dl;
    logic reset_mode, count_mode, adjust_mode, cyclic_mode, side, valid;
    logic [11:0] code;
    real vin = 0.0, vout;

    sequencer sequencer (.clk(clko), .*);

    channel_model #(
        .CS_IN(CS_IN), .CS_REF(CS_REF), .C1(C1), .C2(C2), .C3(C3), .CP(CP),
        .GAIN_DB(GAIN_DB), .GAIN_HIGH_DB(GAIN_HIGH_DB), .GAIN_LOW_DB(GAIN_LOW_DB),
        .SWING_V(SWING_V), .OFFSET_V(OFFSET_V),
        .TAU_COUNT_NS(TAU_COUNT_NS), .TAU_CYCLIC_NS(TAU_CYCLIC_NS),
        .TH_HIGH_V(TH_HIGH_V), .TH_LOW_V(TH_LOW_V), .DECISION_NS(DECISION_NS),
        .KTC_NOISE_V(KTC_NOISE_V), .OTA_NOISE_V(OTA_NOISE_V), .CYCLIC_NOISE_V(CYCLIC_NOISE_V),
        .SEED(SEED), .VREF(VREF), .TPHASE_NS(TPHASE_NS)
    ) channel (.*);

    always #(TPHASE_NS / 2.0) clko = ~clko;

    // stimulus
    integer file, count = 0, written = 0, started = 0, status, out;
    string kind;
    real amplitude = 0.0, frequency = 0.0, levels [$];
    real value;
    longint phases = 0;

    initial begin
        file = $fopen("stimulus.txt", "r");
        if (file == 0) begin
            $display("Error: no stimulus.txt");
            $finish;
        end
        status = $fscanf(file, "%s", kind);
        if (kind == "sine") begin
            status = $fscanf(file, "%f %f %d", amplitude, frequency, count);
            if (status != 3) begin
                $display("Error: the sine stimulus needs amplitude, frequency and count");
                $finish;
            end
        end else if (kind == "dc") begin
            while ($fscanf(file, "%f", value) == 1) levels.push_back(value);
            count = levels.size();
        end else begin
            $display("Error: unknown stimulus '%s'", kind);
            $finish;
        end
        $fclose(file);
        if (count < 1) begin
            $display("Error: the stimulus holds no conversion");
            $finish;
        end

        out = $fopen("codes.txt", "w");
        repeat (4) @(posedge clko);
        rst_n = 1'b1;
    end

    // A conversion starts with phase 0. A sine is sampled at every phase end; a DC level holds
    // from the first phase of its conversion to the first phase of the next.
    always @(posedge clko) begin
        #1;
        if (sequencer.run_n && sequencer.phase == 6'd0) begin
            if (kind == "dc" && started < count) vin = levels[started];
            started = started + 1;
        end
        // the time of the coming phase end, counted in whole phases so that the record stays coherent
        if (kind == "sine" && started > 0) begin
            phases = phases + 1;
            vin = amplitude * $sin(6.283185307179586 * frequency * phases * TPHASE_NS * 1e-9);
        end
    end

    always @(posedge valid) begin
        #1;
        $fdisplay(out, "%0d", $signed(code));
        written = written + 1;
        if (written == count) begin
            $fclose(out);
            $display("model: %0d conversions", written);
            $finish;
        end
    end

endmodule
