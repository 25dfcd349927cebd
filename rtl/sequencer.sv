// BIRCA conversion sequencer.
// We step through the 48 phases of a conversion, one phase for every rising edge of CLKO, and set
// the integrator's mode outputs for the phase that the edge starts. At the same edge we capture the
// comparator decision that the feedback switches used in the phase just ended, and weight it into
// an 18-bit raw word: the counting phases give S in units of Vref/64 and the cyclic phases resolve
// the residue V[33]. After phase 47 the raw word is rounded to the 12-bit code, clamped to the ends
// of the scale, and VALID is asserted for the first two phases of the next conversion.
`timescale 1ns/1ps

module sequencer (
    input  logic        clk,
    input  logic        rst_n,
    input  logic        dh,
    input  logic        dl,
    output logic        reset_mode,
    output logic        count_mode,
    output logic        adjust_mode,
    output logic        cyclic_mode,
    output logic        side,
    output logic        valid,
    output logic [11:0] code
);

    localparam int LAST_PHASE = 47;

    // Reset release synchroniser
    logic [1:0] release_sync;
    logic       run_n;

    always_ff @(posedge clk or negedge rst_n) begin
        if (!rst_n) release_sync <= 2'b00;
        else        release_sync <= {release_sync[0], 1'b1};
    end

    assign run_n = release_sync[1];

    // Level applied in the phase that ends at this edge
    logic signed [1:0] level;

    always_comb begin
        if (dh && dl)  level = 2'sd1;
        else if (!dl)  level = -2'sd1;
        else           level = 2'sd0;
    end

    // Weight of that level in units of Vref/65536
    logic [5:0]         phase;
    logic signed [17:0] weight;

    always_comb begin
        if (phase == 6'd1 || phase == 6'd33)
            weight = 18'sd1024;
        else if (phase >= 6'd2 && phase <= 6'd32)
            weight = 18'sd2048;
        else if (phase >= 6'd36)
            weight = 18'sd1 <<< (LAST_PHASE - phase);
        else
            weight = 18'sd0;
    end

    // Raw word and output rounding
    logic signed [17:0] raw;
    logic signed [17:0] raw_next;
    logic signed [17:0] rounded;
    logic [5:0]         phase_next;

    assign raw_next   = raw + (level == 2'sd1 ? weight : level == -2'sd1 ? -weight : 18'sd0);
    assign rounded    = (raw_next + 18'sd16) >>> 5;
    assign phase_next = (phase == LAST_PHASE) ? 6'd0 : phase + 6'd1;

    // A full-scale input lands exactly on +2048, so the code is clamped, never wrapped.
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            phase <= 6'd0;
            raw   <= 18'sd0;
            code  <= 12'd0;
            valid <= 1'b0;
        end else begin
            phase <= phase_next;
            if (phase == LAST_PHASE) begin
                raw <= 18'sd0;
                if (rounded > 18'sd2047)       code <= 12'h7ff;
                else if (rounded < -18'sd2048) code <= 12'h800;
                else                           code <= rounded[11:0];
            end else begin
                raw <= raw_next;
            end
            valid <= (phase == LAST_PHASE) || (valid && phase == 6'd0);
        end
    end

    // Mode outputs for the phase that starts at this edge
    always_ff @(posedge clk or negedge run_n) begin
        if (!run_n) begin
            reset_mode  <= 1'b1;
            count_mode  <= 1'b0;
            adjust_mode <= 1'b0;
            cyclic_mode <= 1'b0;
            side        <= 1'b0;
        end else begin
            reset_mode  <= phase_next <= 6'd1;
            count_mode  <= phase_next >= 6'd2 && phase_next <= 6'd33;
            adjust_mode <= phase_next == 6'd34 || phase_next == 6'd35;
            cyclic_mode <= phase_next >= 6'd36;
            side        <= phase_next >= 6'd36 && phase_next[0];
        end
    end

endmodule
