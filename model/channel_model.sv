// BIRCA analog channel, real-number model.
// We follow the charge balance of the fully floating double-sampling integrator phase by phase: the
// OTA's finite gain (lower at large output swing), its offset and noise, the sampling capacitors'
// kT/C and incomplete settling, then the same stage doubling its residue in the cyclic steps. Two
// comparators compare the held output with their thresholds at each strobe and keep their decision,
// as the SR latch does, until the next one arrives after the decision delay.
`timescale 1ns/1ps

module channel_model #(
    // capacitors (F)
    parameter real CS_IN      = 300e-15,  // floating input capacitor, each of A and B
    parameter real CS_REF     = 300e-15,  // floating reference capacitor, each of A and B
    parameter real C1         = 600e-15,
    parameter real C2         = 600e-15,
    parameter real C3         = 600e-15,
    parameter real CP         = 20e-15,   // wiring and OTA input on each virtual ground

    // OTA
    parameter real GAIN_DB       = 70.0,
    parameter real GAIN_HIGH_DB  = 70.0,  // at +SWING_V of differential output
    parameter real GAIN_LOW_DB   = 70.0,  // at -SWING_V
    parameter real SWING_V       = 0.42,
    parameter real OFFSET_V      = 0.0,

    // settling time constants (ns)
    parameter real TAU_COUNT_NS  = 35.0,
    parameter real TAU_CYCLIC_NS = 35.0,

    // comparators, differential thresholds (V) and decision delay after the strobe (ns)
    parameter real TH_HIGH_V     = 0.125,
    parameter real TH_LOW_V      = -0.125,
    parameter real DECISION_NS   = 15.0,

    // noise: kT/C of one phase's sample, input-referred, and the OTA's input noise (V rms)
    parameter real KTC_NOISE_V   = 0.0,
    parameter real OTA_NOISE_V   = 0.0,
    parameter real CYCLIC_NOISE_V = 0.0,
    parameter int  SEED          = 1,

    parameter real VREF          = 0.5,
    parameter real TPHASE_NS     = 406.9
) (
    input  logic clko,
    input  logic reset_mode,
    input  logic count_mode,
    input  logic adjust_mode,
    input  logic cyclic_mode,
    input  real  vin,
    output logic dh,
    output logic dl,
    output real  vout
);

    // Phase timing after each CLKO rise. STB follows CLKO, the phase integrates from just after the
    // strobe to just before the next CLKO, and a decision that lands after the phase end is used
    // in the phase after, by the switches and the count alike.
    localparam real STROBE_NS = 3.0;
    localparam real START_NS  = 5.0;
    localparam real END_NS    = TPHASE_NS - 1.0;

    localparam real CF     = C1 + C2;
    localparam real CS_ALL = CS_IN + CS_REF;

    real v = 0.0;
    real sample = 0.0, sample_before = 0.0;
    real level_before = 0.0;
    real ota_noise = 0.0;
    real changed_at = 0.0;
    real phase_start;
    integer seed = SEED;
    logic [1:0] mode;

    assign vout = v;

    initial begin
        dh = 1'b0;
        dl = 1'b1;
    end

    // Gaussian draw (Box-Muller) from the fixed seed
    function automatic real gauss();
        real u1, u2;
        u1 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        u2 = ($unsigned($random(seed)) + 0.5) / 4294967296.0;
        return $sqrt(-2.0 * $ln(u1)) * $cos(6.283185307179586 * u2);
    endfunction

    // Open-loop gain at a differential output
    function automatic real gain(input real output_v);
        real at_zero, at_swing, ratio;
        at_zero  = 10.0 ** (GAIN_DB / 20.0);
        at_swing = 10.0 ** ((output_v >= 0 ? GAIN_HIGH_DB : GAIN_LOW_DB) / 20.0);
        ratio = output_v / SWING_V;
        return 1.0 / (1.0 / at_zero + (1.0 / at_swing - 1.0 / at_zero) * ratio * ratio);
    endfunction

    function automatic real unsettled(input real window_ns, input real tau_ns);
        if (window_ns <= 0) return 1.0;
        return $exp(-window_ns / tau_ns);
    endfunction

    function automatic real level();
        return (dh && dl) ? 1.0 : (!dl ? -1.0 : 0.0);
    endfunction

    always @(dh or dl) changed_at = $realtime;

    // Comparators at the strobe
    task automatic strobe();
        logic high, low;
        high = v > TH_HIGH_V;
        low  = v > TH_LOW_V;
        dh <= #(DECISION_NS) high;
        dl <= #(DECISION_NS) low;
    endtask

    // One counting phase: the charge that the flipped floating capacitors bring, with the virtual
    // ground at OFFSET - V/A, balanced against the feedback capacitor and the wiring.
    //   V[p] (CF + (CF + CP - CS_ALL)/A) = V[p-1] (CF + (CF + CP + CS_ALL)/A)
    //        + CS_IN (Vin[p] + Vin[p-1]) - CS_REF Vref (D[p-1] + D[p-2]) - 2 CS_ALL Vos
    task automatic count_phase(input real window_ns, input real reference_window_ns);
        real a, settled, reference, applied, denominator;
        applied = level();
        a = gain(v);
        repeat (2) begin
            denominator = CF + (CF + CP - CS_ALL) / a;
            settled = (v * (CF + (CF + CP + CS_ALL) / a) + CS_IN * (sample + sample_before)
                       - CS_REF * VREF * (applied + level_before)
                       - 2.0 * CS_ALL * (OFFSET_V + ota_noise)) / denominator;
            a = gain(settled);
        end
        reference = -CS_REF * VREF * applied / denominator;
        v = v + (settled - reference - v) * (1.0 - unsettled(window_ns, TAU_COUNT_NS))
              + reference * (1.0 - unsettled(reference_window_ns, TAU_COUNT_NS));
        level_before = applied;
    endtask

    // One cyclic step, V <- (1 + C1/C2) V - d Vref, closed with the feedback factor C2 over all
    // the capacitors on the virtual ground
    task automatic cyclic_step(input real window_ns);
        real a, beta, target;
        a = gain(v);
        beta = C2 / (C1 + C2 + C3 + CP);
        target = ((1.0 + C1 / C2) * v - level() * VREF + CYCLIC_NOISE_V * gauss()) / (1.0 + 1.0 / (a * beta));
        v = v + (target - v) * (1.0 - unsettled(window_ns, TAU_CYCLIC_NS));
    endtask

    // Phase sequence
    always @(posedge clko) begin
        phase_start = $realtime;
        #(STROBE_NS);
        strobe();
        mode = reset_mode ? 2'd0 : count_mode ? 2'd1 : adjust_mode ? 2'd2 : 2'd3;
        #(END_NS - STROBE_NS);

        case (mode)
            2'd0: begin
                // reset: outputs at zero, level 0, the input pair takes its first sample
                v = 0.0;
                level_before = 0.0;
                ota_noise = OTA_NOISE_V * gauss();
                sample_before = sample;
                sample = vin + KTC_NOISE_V * gauss();
            end
            2'd1: begin
                sample_before = sample;
                sample = vin + KTC_NOISE_V * gauss();
                count_phase(END_NS - START_NS, END_NS - (changed_at > phase_start + START_NS ? changed_at - phase_start : START_NS));
            end
            2'd2: ;
            2'd3: cyclic_step(END_NS - START_NS);
        endcase
    end

endmodule
