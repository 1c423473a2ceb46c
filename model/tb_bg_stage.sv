// ----------------------------------------------------------------------------
// tb_bg_stage.sv   self-checking bench of the stage model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_bg_stage;

    // ------------------------------------------------------------------------
    // Stage values
    // ------------------------------------------------------------------------

    localparam real GAIN_IDEAL = 2.0;
    localparam real BETA       = 0.46;
    localparam real A_COEF0    = 1.0e-4;
    localparam real A_COEF2    = 2.0e-3;
    localparam real TAU        = 80e-9;
    localparam real T_START    = 35e-9;
    localparam real STEP       = 1e-9;
    localparam real FAST_SLEW  = 1.0e12;
    localparam real SLOW_SLEW  = 1.0e6;
    localparam real MID_SLEW   = 4.0e6;
    localparam real VOS        = 3.0e-3;
    localparam real NOISE_RMS  = 1.0e-3;
    localparam real NOISE_STEP = 5e-9;
    localparam int  NOISE_SEED = 11;

    localparam real GAIN4_IDEAL = 4.0;
    localparam real GAIN4_BETA  = 0.24;
    localparam real GAIN4_TAU   = 150e-9;
    localparam real GAIN4_START = 20e-9;

    localparam real GAIN       = GAIN_IDEAL / (1.0 + A_COEF0 / BETA);
    localparam real GAIN4      = GAIN4_IDEAL / (1.0 + A_COEF0 / GAIN4_BETA);
    localparam real NAN        = 0.0 / 0.0;
    localparam real TOLERANCE  = 1e-6;
    localparam real PHI1       = 2000.0;

    // ------------------------------------------------------------------------
    // Stages, one per check
    // ------------------------------------------------------------------------

    // Only the stage of the running check sees the clock; the others sit in
    // the sampling phase. active changes only while clk is high.
    localparam int STEP_CHECK    = 0;
    localparam int SETTLED_CHECK = 1;
    localparam int SLEW_CHECK    = 2;
    localparam int OFFSET_CHECK  = 3;
    localparam int NOISE_CHECK   = 4;
    localparam int UNKNOWN_CHECK = 5;
    localparam int LIMIT_CHECK   = 6;
    localparam int GAIN4_CHECK   = 7;
    localparam int SWITCH_CHECK  = 8;

    logic clk    = 1'b1;
    real  vid    = 0.0;
    int   active = STEP_CHECK;

    wire  step_clk    = active == STEP_CHECK    ? clk : 1'b1;
    wire  settled_clk = active == SETTLED_CHECK ? clk : 1'b1;
    wire  slew_clk    = active == SLEW_CHECK    ? clk : 1'b1;
    wire  offset_clk  = active == OFFSET_CHECK  ? clk : 1'b1;
    wire  noise_clk   = active == NOISE_CHECK   ? clk : 1'b1;
    wire  unknown_clk = active == UNKNOWN_CHECK ? clk : 1'b1;
    wire  limit_clk   = active == LIMIT_CHECK   ? clk : 1'b1;
    wire  gain4_clk   = active == GAIN4_CHECK   ? clk : 1'b1;
    wire  switch_clk  = active == SWITCH_CHECK  ? clk : 1'b1;
    logic switch_g4   = 1'b0;

    real  step_vod;
    real  settled_vod;
    real  slew_vod;
    real  offset_vod;
    real  noise_vod;
    real  twin_vod;
    real  other_vod;
    real  unknown_vod;
    real  limit_vod;
    real  gain4_vod;
    real  switch_vod;

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(FAST_SLEW))
        step_stage (.clk(step_clk), .g4(1'b0), .vid(vid), .vod(step_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(FAST_SLEW), .A_COEF2(A_COEF2))
        settled_stage (.clk(settled_clk), .g4(1'b0), .vid(vid), .vod(settled_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(SLOW_SLEW))
        slew_stage (.clk(slew_clk), .g4(1'b0), .vid(vid), .vod(slew_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(MID_SLEW))
        limit_stage (.clk(limit_clk), .g4(1'b0), .vid(vid), .vod(limit_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(FAST_SLEW), .VOS(VOS))
        offset_stage (.clk(offset_clk), .g4(1'b0), .vid(vid), .vod(offset_vod));

    // The noise stages step at 5 ns, which keeps 2000 cycles quick and leaves
    // the settled value as it is.
    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(NOISE_STEP), .NOISE_RMS(NOISE_RMS), .SEED(NOISE_SEED))
        noise_stage (.clk(noise_clk), .g4(1'b0), .vid(vid), .vod(noise_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(NOISE_STEP), .NOISE_RMS(NOISE_RMS), .SEED(NOISE_SEED))
        twin_stage (.clk(noise_clk), .g4(1'b0), .vid(vid), .vod(twin_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(NOISE_STEP), .NOISE_RMS(NOISE_RMS), .SEED(NOISE_SEED + 1))
        other_stage (.clk(noise_clk), .g4(1'b0), .vid(vid), .vod(other_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP))
        unknown_stage (.clk(unknown_clk), .g4(1'b0), .vid(vid), .vod(unknown_vod));

    // Gain 4 starts ahead of gain 2 here and settles slower.
    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(FAST_SLEW), .GAIN4_IDEAL(GAIN4_IDEAL), .GAIN4_BETA(GAIN4_BETA),
               .GAIN4_TAU(GAIN4_TAU), .GAIN4_SLEW(FAST_SLEW), .GAIN4_START(GAIN4_START))
        gain4_stage (.clk(gain4_clk), .g4(1'b1), .vid(vid), .vod(gain4_vod));

    bg_stage #(.GAIN_IDEAL(GAIN_IDEAL), .BETA(BETA), .A_COEF0(A_COEF0), .TAU(TAU), .T_START(T_START),
               .STEP(STEP),       .SLEW(FAST_SLEW), .GAIN4_IDEAL(GAIN4_IDEAL), .GAIN4_BETA(GAIN4_BETA),
               .GAIN4_TAU(GAIN4_TAU), .GAIN4_SLEW(FAST_SLEW), .GAIN4_START(GAIN4_START))
        switch_stage (.clk(switch_clk), .g4(switch_g4), .vid(vid), .vod(switch_vod));

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    int checks   = 0;
    int failures = 0;

    task automatic report(input string name, input bit pass, input string numbers);
        checks++;
        if (pass) begin
            $display("check %s: pass", name);
        end else begin
            failures++;
            $display("check %s: FAIL (%s)", name, numbers);
        end
    endtask

    // A reading that misses adds its numbers to the check's report
    task automatic judge(input bit ok, input real vin, input real vod, input real expected,
                         inout bit pass, inout string numbers);
        if (!ok) begin
            pass    = 1'b0;
            numbers = {numbers, $sformatf("vin %g: vod %.9e, expected %.9e; ", vin, vod, expected)};
        end
    endtask

    // One sampling phase, then an amplify phase of the given length in ns.
    // The caller reads the output at its end, before clk rises again.
    task automatic cycle(input real level, input real amplify_ns);
        clk = 1'b1;
        vid = level;
        #(PHI1) clk = 1'b0;
        #(amplify_ns);
    endtask

    // NaN fails every comparison, so it is never near
    function automatic bit near(input real value, input real expected, input real tolerance);
        return value - expected <= tolerance && expected - value <= tolerance;
    endfunction

    function automatic bit close(input real value, input real expected, input real relative);
        return near(value, expected, relative * (expected < 0.0 ? -expected : expected));
    endfunction

    function automatic bit is_nan(input real value);
        return value != value;
    endfunction

    // Readings fall between model steps, where the output holds the exact
    // discrete sum. That sum equals the exponential at the last step time, so
    // t2 is the reading time rounded down to the step grid.
    function automatic real step_output(input real vin, input real length_ns, input real gain,
                                        input real start, input real tau);
        real t2 = start + $floor((length_ns * 1e-9 - start) / STEP) * STEP;
        return gain * vin * (1.0 - $exp(-(t2 - start) / tau));
    endfunction

    // v = G(v) vin by fixed-point iteration, which converges fast as G moves
    // by parts per thousand over the output range
    function automatic real settled_output(input real vin);
        real v = GAIN_IDEAL * vin;
        for (int i = 0; i < 60; i++)
            v = GAIN_IDEAL / (1.0 + (A_COEF0 + A_COEF2 * v * v / 3.0) / BETA) * vin;
        return v;
    endfunction

    // ------------------------------------------------------------------------
    // Checks
    // ------------------------------------------------------------------------

    // The output of the stage that a check drives, and what it should read
    // at the end of an amplify phase of length_ns after input vin
    function automatic real output_of(input int check);
        case (check)
            STEP_CHECK:    return step_vod;
            SETTLED_CHECK: return settled_vod;
            GAIN4_CHECK:   return gain4_vod;
            default:       $fatal(1, "tb_bg_stage: no output for check %0d", check);
        endcase
        return 0.0;
    endfunction

    function automatic real expected_of(input int check, input real vin, input real length_ns);
        case (check)
            STEP_CHECK:    return step_output(vin, length_ns, GAIN, T_START, TAU);
            SETTLED_CHECK: return settled_output(vin);
            GAIN4_CHECK:   return step_output(vin, length_ns, GAIN4, GAIN4_START, GAIN4_TAU);
            default:       $fatal(1, "tb_bg_stage: no expectation for check %0d", check);
        endcase
        return 0.0;
    endfunction

    // Two cycles on one stage, each read at the end of its amplify phase
    task automatic check_readings(input string name, input int check,
                                  input real vin0, input real length0,
                                  input real vin1, input real length1);
        real   vin    [0:1];
        real   length [0:1];
        real   expected;
        bit    pass    = 1'b1;
        string numbers = "";

        vin[0] = vin0;  length[0] = length0;
        vin[1] = vin1;  length[1] = length1;
        active = check;
        for (int i = 0; i < 2; i++) begin
            cycle(vin[i], length[i]);
            expected = expected_of(check, vin[i], length[i]);
            judge(close(output_of(check), expected, TOLERANCE), vin[i], output_of(check),
                  expected, pass, numbers);
        end
        report(name, pass, numbers);
    endtask

    task automatic check_step();
        check_readings("step", STEP_CHECK, 0.4, 194.5, -0.25, 115.5);
    endtask

    task automatic check_settled_gain();
        check_readings("settled_gain", SETTLED_CHECK, 0.5, 1995.5, -0.35, 1995.5);
    endtask

    // 500 steps at 1 mV each, while the exponential asks for 6 mV or more
    task automatic check_slew();
        real   vin [0:1];
        real   moved;
        real   expected;
        bit    pass    = 1'b1;
        string numbers = "";

        vin[0] =  0.5;
        vin[1] = -0.5;
        active = SLEW_CHECK;
        for (int i = 0; i < 2; i++) begin
            cycle(vin[i], 535.5);
            moved    = $floor((535.5e-9 - T_START) / STEP) * STEP;
            expected = (vin[i] > 0.0 ? 1.0 : -1.0) * SLOW_SLEW * moved;
            judge(near(slew_vod, expected, 2.0 * SLOW_SLEW * STEP), vin[i], slew_vod, expected, pass, numbers);
        end
        report("slew", pass, numbers);
    endtask

    // Where slewing gives way to settling, the error e follows
    // sinh(e/(SLEW TAU)) = sinh(e0/(SLEW TAU)) exp(-t/TAU)
    task automatic check_limit();
        real   vin    [0:1];
        real   length [0:1];
        real   scale = MID_SLEW * TAU;
        real   t2;
        real   error;
        real   expected;
        bit    pass    = 1'b1;
        string numbers = "";

        vin[0]    =   0.5;
        vin[1]    =  -0.4;
        length[0] = 280.5;
        length[1] = 410.5;
        active = LIMIT_CHECK;
        for (int i = 0; i < 2; i++) begin
            cycle(vin[i], length[i]);
            t2       = $floor((length[i] * 1e-9 - T_START) / STEP) * STEP;
            error    = scale * $asinh($sinh(GAIN * (vin[i] < 0.0 ? -vin[i] : vin[i]) / scale) * $exp(-t2 / TAU));
            expected = GAIN * vin[i] - (vin[i] < 0.0 ? -error : error);
            judge(close(limit_vod, expected, TOLERANCE), vin[i], limit_vod, expected, pass, numbers);
        end
        report("limit", pass, numbers);
    endtask

    task automatic check_offset();
        real   vin [0:1];
        real   expected;
        bit    pass    = 1'b1;
        string numbers = "";

        vin[0] = 0.0;
        vin[1] = 0.2;
        active = OFFSET_CHECK;
        for (int i = 0; i < 2; i++) begin
            cycle(vin[i], 1995.5);
            expected = GAIN * (vin[i] + VOS);
            judge(close(offset_vod, expected, TOLERANCE), vin[i], offset_vod, expected, pass, numbers);
        end
        report("offset", pass, numbers);
    endtask

    // Three stages on one clock: a second one with the same seed, a third one
    // with the next seed
    task automatic check_noise();
        localparam int CYCLES = 2000;
        real sum         = 0.0;
        real sum_squares = 0.0;
        real sample;
        real std;
        int  mismatches  = 0;
        int  differences = 0;

        active = NOISE_CHECK;
        repeat (CYCLES) begin
            cycle(0.0, 1000.5);
            sample       = noise_vod / GAIN;
            sum         += sample;
            sum_squares += sample * sample;
            mismatches  += twin_vod != noise_vod;
            differences += other_vod != noise_vod;
        end
        std = $sqrt((sum_squares - sum * sum / CYCLES) / (CYCLES - 1));

        report("noise", near(std / NOISE_RMS, 1.0, 0.1),
               $sformatf("std of vod/G %.4e over %0d cycles, NOISE_RMS %.4e", std, CYCLES, NOISE_RMS));
        report("seed", mismatches == 0 && differences == CYCLES,
               $sformatf("same seed: %0d of %0d readings differ; next seed: %0d of %0d differ",
                         mismatches, CYCLES, differences, CYCLES));
    endtask

    task automatic check_unknown();
        real at_x;
        real after_x;
        real during;
        real after;

        active = UNKNOWN_CHECK;
        $display("tb_bg_stage: the two model errors below are expected");

        cycle(0.3, 1000.5);
        cycle(0.3, 500.5);
        clk = 1'bx;
        #(10.0) at_x = unknown_vod;
        clk = 1'b0;
        #(100.0) after_x = unknown_vod;
        report("unknown_clk", is_nan(at_x) && is_nan(after_x),
               $sformatf("vod %g with clk x, %g after x to 0", at_x, after_x));

        cycle(NAN, 1000.5);
        during = unknown_vod;
        clk = 1'b1;
        #(10.0) after = unknown_vod;
        report("unknown_vid", is_nan(during) && is_nan(after),
               $sformatf("vod %g in the amplify phase, %g in the next sampling phase", during, after));

        cycle(0.3, 1995.5);
        report("recovery", close(unknown_vod, GAIN * 0.3, TOLERANCE),
               $sformatf("vod %.9e, expected %.9e", unknown_vod, GAIN * 0.3));
    endtask

    // The step at gain 4 starts at GAIN4_START and rises with GAIN4_TAU.
    task automatic check_gain4();
        check_readings("gain4", GAIN4_CHECK, 0.2, 300.5, -0.25, 1995.5);
    endtask

    // g4 raised late in amplify moves the target from gain 2 to gain 4
    task automatic check_gain_change();
        localparam real VIN = 0.2;
        real at_gain2;
        real at_gain4;

        active    = SWITCH_CHECK;
        switch_g4 = 1'b0;
        cycle(VIN, 1500.5);
        at_gain2  = switch_vod;
        switch_g4 = 1'b1;
        #(3000.0) at_gain4 = switch_vod;
        switch_g4 = 1'b0;

        report("gain_change", close(at_gain2, GAIN * VIN, TOLERANCE) && close(at_gain4, GAIN4 * VIN, TOLERANCE),
               $sformatf("vod %.9e at gain 2, expected %.9e; %.9e at gain 4, expected %.9e",
                         at_gain2, GAIN * VIN, at_gain4, GAIN4 * VIN));
    endtask

    initial begin
        check_step();
        check_settled_gain();
        check_slew();
        check_limit();
        check_offset();
        check_gain4();
        check_gain_change();
        check_noise();
        check_unknown();

        $display("tb_bg_stage: %0d checks, %0d failures", checks, failures);
        if (failures > 0)
            $fatal(1, "tb_bg_stage: %0d failures", failures);
        $finish;
    end

endmodule
