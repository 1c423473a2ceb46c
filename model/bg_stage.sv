// ----------------------------------------------------------------------------
// bg_stage.sv   real-number model of the stage at gain 2 and 4
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bg_stage #(
    parameter real    GAIN_IDEAL  = 2.0,
    parameter real    BETA        = 0.46,
    parameter real    A_COEF0     = 1.0e-4,
    parameter real    A_COEF1     = 0.0,
    parameter real    A_COEF2     = 0.0,
    parameter real    A_COEF3     = 0.0,
    parameter real    A_COEF4     = 0.0,
    parameter real    A_COEF5     = 0.0,
    parameter real    A_COEF6     = 0.0,
    parameter real    A_COEF7     = 0.0,
    parameter real    A_COEF8     = 0.0,
    parameter real    TAU         = 80e-9,
    parameter real    SLEW        = 2.0e6,
    parameter real    T_START     = 35e-9,
    parameter real    HOLD        = 5e-9,
    parameter real    GAIN4_IDEAL = 4.0,
    parameter real    GAIN4_BETA  = 0.24,
    parameter real    GAIN4_TAU   = 160e-9,
    parameter real    GAIN4_SLEW  = 2.0e6,
    parameter real    GAIN4_START = 35e-9,
    parameter real    VOS         = 0.0,
    parameter real    NOISE_RMS   = 0.0,
    parameter integer SEED        = 1,
    parameter real    STEP        = 1e-9
) (
    input  logic clk,
    input  logic g4,
    input  real  vid,
    output real  vod
);

    // ------------------------------------------------------------------------
    // Constants
    // ------------------------------------------------------------------------

    localparam real NS_PER_S    = 1.0e9;
    localparam real NAN         = 0.0 / 0.0;
    localparam real DECAY       = 1.0 - $exp(-STEP / TAU);
    localparam real SCALE       = SLEW * TAU;
    localparam real DECAY4      = 1.0 - $exp(-STEP / GAIN4_TAU);
    localparam real SCALE4      = GAIN4_SLEW * GAIN4_TAU;
    localparam real FIRST_START = T_START < GAIN4_START ? T_START : GAIN4_START;

    // ------------------------------------------------------------------------
    // Gain
    // ------------------------------------------------------------------------

    // 1/A(v) of the secant gain, from 1/a(v) = sum A_COEFk v^k
    function automatic real inverse_gain(input real v);
        return A_COEF0
             + A_COEF1 * v    / 2.0
             + A_COEF2 * v**2 / 3.0
             + A_COEF3 * v**3 / 4.0
             + A_COEF4 * v**4 / 5.0
             + A_COEF5 * v**5 / 6.0
             + A_COEF6 * v**6 / 7.0
             + A_COEF7 * v**7 / 8.0
             + A_COEF8 * v**8 / 9.0;
    endfunction

    function automatic real closed_loop_gain(input real v, input logic gain4);
        if (gain4)
            return GAIN4_IDEAL / (1.0 + inverse_gain(v) / GAIN4_BETA);
        return GAIN_IDEAL / (1.0 + inverse_gain(v) / BETA);
    endfunction

    // The output moves at SLEW tanh(e/(SLEW TAU)) toward its target, with e the
    // error left, which is e/TAU for small errors and never faster than SLEW.
    // With the target held over one step, sinh(e/(SLEW TAU)) falls by
    // exp(-STEP/TAU), so each step is exact.
    function automatic real move(input real error, input logic gain4);
        real scaled, left, scale, tau, decay;
        scale  = gain4 ? SCALE4 : SCALE;
        tau    = gain4 ? GAIN4_TAU : TAU;
        decay  = gain4 ? DECAY4 : DECAY;
        scaled = (error < 0.0 ? -error : error) / scale;
        if (scaled > 30.0)
            left = scaled - STEP / tau;
        else
            left = $asinh($sinh(scaled) * (1.0 - decay));
        return (error < 0.0 ? -1.0 : 1.0) * (scaled - left) * scale;
    endfunction

    // ------------------------------------------------------------------------
    // State
    // ------------------------------------------------------------------------

    real    sample;
    real    v            = 0.0;
    integer seed         = SEED;
    logic   clock_known  = 1'b1;
    logic   output_valid = 1'b1;

    initial vod = 0.0;

    // NaN output until the next clean sampling edge
    task automatic fail(input string reason);
        $error("bg_stage: %s, output set to NaN", reason);
        disable amplify;
        output_valid = 1'b0;
        vod <= NAN;
    endtask

    // ------------------------------------------------------------------------
    // Phases
    // ------------------------------------------------------------------------

    // Unknown clock
    always @(clk)
        if ($isunknown(clk)) begin
            clock_known = 1'b0;
            fail($sformatf("clk went %b", clk));
        end else if (clk) begin
            clock_known = 1'b1;
        end

    // Sampling phase
    always @(posedge clk) begin
        disable amplify;
        #(HOLD * NS_PER_S);
        if (output_valid)
            vod <= 0.0;
    end

    // Amplify phase. Each move covers the step that ends at it. vod is written
    // nonblocking so that a reading at a step time sees the move before it,
    // never a race. The setting g4 is read at every step, because the stage
    // takes it from its latch throughout amplify. The earlier of the two
    // starts is waited out first, then the rest of the start that g4 picks.
    always @(negedge clk) begin : amplify
        if (clk === 1'b0 && clock_known) begin
            if (vid != vid)
                fail("vid is NaN at the sampling edge");

            // $dist_normal returns an integer, so draw in millionths of a sigma
            sample       = vid + VOS + NOISE_RMS * $dist_normal(seed, 0, 1_000_000) / 1.0e6;
            output_valid = 1'b1;
            v            = 0.0;
            vod         <= v;

            #(FIRST_START * NS_PER_S);
            if (g4 === 1'b1 && GAIN4_START > FIRST_START)
                #((GAIN4_START - FIRST_START) * NS_PER_S);
            else if (g4 !== 1'b1 && T_START > FIRST_START)
                #((T_START - FIRST_START) * NS_PER_S);
            forever begin
                #(STEP * NS_PER_S);
                if ($isunknown(g4))
                    fail($sformatf("g4 went %b in amplify", g4));
                v   += move(closed_loop_gain(v, g4) * sample - v, g4);
                vod <= v;
            end
        end
    end

endmodule
