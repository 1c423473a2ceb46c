// ----------------------------------------------------------------------------
// tb_bg_gain_sync.sv   random bench of the setting latch and stage
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module tb_bg_gain_sync;

    // ------------------------------------------------------------------------
    // Timing, in ps
    // ------------------------------------------------------------------------

    localparam longint PERIOD      = 4_000_000;
    localparam longint HIGH        = PERIOD / 2;
    localparam longint PHI1_RISE   = 7_000;
    localparam longint PHI1_FALL   = 2_000;
    localparam longint PHI2_RISE   = 7_000;
    localparam longint PHI2_FALL   = 2_000;
    localparam longint CHECK_AHEAD = 500;
    localparam longint CLEARANCE   = 5;
    localparam longint SETTLE      = 100_000;
    localparam longint STOPPED     = 1_000_000;

    // ------------------------------------------------------------------------
    // Run
    // ------------------------------------------------------------------------

    localparam int  CYCLES     = 400;
    localparam int  PIN_SEED   = 41;
    localparam int  CLEAR_SEED = 43;
    localparam int  LEVEL_SEED = 47;
    localparam real FULL_SCALE = 0.25;
    localparam real TOLERANCE  = 4.0e-3;

    // ------------------------------------------------------------------------
    // Clock generator
    // ------------------------------------------------------------------------

    // The bench starts as if the clock had been parked high, in phi1
    logic clk  = 1'b1;
    logic phi1 = 1'b1;
    logic phi2 = 1'b0;

    always @(posedge clk) begin
        phi2 <= #(PHI2_FALL / 1000.0) 1'b0;
        phi1 <= #(PHI1_RISE / 1000.0) 1'b1;
    end

    always @(negedge clk) begin
        phi1 <= #(PHI1_FALL / 1000.0) 1'b0;
        phi2 <= #(PHI2_RISE / 1000.0) 1'b1;
    end

    // ------------------------------------------------------------------------
    // Latch and stage
    // ------------------------------------------------------------------------

    logic gain4 = 1'b1;
    logic rst_n = 1'b0;
    logic g4;
    logic g4b;
    real  vid   = 0.0;
    real  vod;

    bg_gain_sync latch (
        .gain4 (gain4),
        .phi1  (phi1),
        .rst_n (rst_n),
        .g4    (g4),
        .g4b   (g4b)
    );

    bg_stage stage (
        .clk (clk),
        .g4  (g4),
        .vid (vid),
        .vod (vod)
    );

    // ------------------------------------------------------------------------
    // Counts
    // ------------------------------------------------------------------------

    int failures        = 0;
    int unknown_outputs = 0;
    int reset_failures  = 0;
    int samples         = 0;
    int cleared_samples = 0;
    int gain4_samples   = 0;

    int changes_in_phi1     = 0;
    int changes_before_fall = 0;
    int changes_at_fall     = 0;
    int changes_in_phi2     = 0;
    int clears              = 0;
    int clears_in_phi2      = 0;

    // ------------------------------------------------------------------------
    // Helpers
    // ------------------------------------------------------------------------

    // One seed for each stream, so a change to one schedule leaves the others
    localparam int PINS   = 0;
    localparam int CLEARS = 1;
    localparam int LEVELS = 2;

    int pin_seed   = PIN_SEED;
    int clear_seed = CLEAR_SEED;
    int level_seed = LEVEL_SEED;

    function automatic longint draw(input int stream, input longint low, input longint high);
        int value;
        case (stream)
            PINS:    value = $random(pin_seed);
            CLEARS:  value = $random(clear_seed);
            default: value = $random(level_seed);
        endcase
        return low + longint'($unsigned(value)) % (high - low + 1);
    endfunction

    function automatic longint now_ps();
        return longint'($realtime * 1000.0 + 0.5);
    endfunction

    task automatic wait_until(input longint at);
        longint left;
        left = at - now_ps();
        if (left < 0)
            $fatal(1, "tb_bg_gain_sync: event at %0d ps scheduled %0d ps late", at, -left);
        #(left / 1000.0);
    endtask

    function automatic bit close(input longint at, input longint instant, input longint margin);
        return at - instant < margin && instant - at < margin;
    endfunction

    function automatic bit known_gain2();
        return g4 === 1'b0 && g4b === 1'b1;
    endfunction

    // ------------------------------------------------------------------------
    // Reference
    // ------------------------------------------------------------------------

    // The setting of a sample is taken at the fall of its phi1. A clear after
    // that, up to the sample's check, changes the conversion in progress, so
    // the sample is counted apart and not judged.
    bit running  = 1'b0;
    bit watching = 1'b0;
    bit captured = 1'b0;
    bit cleared  = 1'b0;
    bit setting  = 1'b0;

    always @(negedge phi1)
        if (running) begin
            setting  = gain4 === 1'b1 && rst_n === 1'b1;
            captured = 1'b1;
            cleared  = 1'b0;
        end

    always @(negedge rst_n)
        if (running) begin
            clears++;
            if (phi2)
                clears_in_phi2++;
            if (captured)
                cleared = 1'b1;
        end

    // ------------------------------------------------------------------------
    // Monitors
    // ------------------------------------------------------------------------

    // Only a clear may move the setting while phi2 is high
    always @(g4)
        if (running && phi2 === 1'b1 && rst_n === 1'b1) begin
            failures++;
            $display("tb_bg_gain_sync: g4 went %b in phi2 at %0t", g4, $realtime);
        end

    // The complement is judged 1 ps after a change, once it has followed
    always @(g4 or g4b)
        if (watching) begin
            #0.001;
            if ($isunknown(g4) || $isunknown(g4b)) begin
                unknown_outputs++;
                $display("tb_bg_gain_sync: g4 %b g4b %b at %0t", g4, g4b, $realtime);
            end else if (g4b !== ~g4) begin
                failures++;
                $display("tb_bg_gain_sync: g4b %b against g4 %b at %0t", g4b, g4, $realtime);
            end
        end

    // ------------------------------------------------------------------------
    // Sample check
    // ------------------------------------------------------------------------

    task automatic check_sample();
        real gain;
        real expected;
        bit  pass;

        if (!captured)
            $fatal(1, "tb_bg_gain_sync: no fall of phi1 before the check at %0t", $realtime);

        if (vod != vod || $isunknown(g4) || $isunknown(g4b))
            unknown_outputs++;

        if (cleared) begin
            cleared_samples++;
        end else begin
            samples++;
            gain4_samples += setting;
            gain     = setting ? 4.0 : 2.0;
            expected = gain * vid;
            pass     = vod - expected <= TOLERANCE && expected - vod <= TOLERANCE
                       && g4 === setting && g4b === !setting;
            if (!pass) begin
                failures++;
                $display("tb_bg_gain_sync: vid %.6f vod %.6f, expected gain %0.0f, g4 %b g4b %b at %0t",
                         vid, vod, gain, g4, g4b, $realtime);
            end
        end

        captured = 1'b0;
        cleared  = 1'b0;
    endtask

    // ------------------------------------------------------------------------
    // Reset test
    // ------------------------------------------------------------------------

    task automatic judge_clear(input string where);
        if ($isunknown(g4) || $isunknown(g4b))
            unknown_outputs++;
        if (!known_gain2()) begin
            reset_failures++;
            $display("tb_bg_gain_sync: clear %s left g4 %b g4b %b", where, g4, g4b);
        end
    endtask

    // The clear is only seen to act if the setting was gain 4 before it
    task automatic judge_before(input string where);
        if (g4 !== 1'b1 || g4b !== 1'b0) begin
            reset_failures++;
            $display("tb_bg_gain_sync: before the clear %s g4 %b g4b %b, not gain 4", where, g4, g4b);
        end
    endtask

    task automatic reset_test();
        longint start;

        // At time zero
        #(1.0);
        judge_clear("at time zero");
        watching = 1'b1;

        // Stopped in phi1
        rst_n = 1'b1;
        #(SETTLE / 1000.0);
        judge_before("in phi1");
        rst_n = 1'b0;
        #(1.0);
        judge_clear("in phi1");
        #(STOPPED / 1000.0);
        judge_clear("held in phi1");
        rst_n = 1'b1;
        #(SETTLE / 1000.0);

        // Stopped in phi2
        start = now_ps();
        clk   = 1'b0;
        wait_until(start + PHI2_RISE + SETTLE);
        judge_before("in phi2");
        rst_n = 1'b0;
        #(1.0);
        judge_clear("in phi2");
        #(STOPPED / 1000.0);
        judge_clear("held in phi2");

        // Released in phi2, the latch holds gain 2 until phi1
        rst_n = 1'b1;
        #(SETTLE / 1000.0);
        judge_clear("released in phi2");
    endtask

    // ------------------------------------------------------------------------
    // Random clears
    // ------------------------------------------------------------------------

    longint run_start;

    // Keeps an instant of the clear off the fall of phi1 and the check, where
    // the order of events in one time step would decide the result
    function automatic longint nudged(input longint at);
        longint place;
        place = (at - run_start) % PERIOD;
        if (close(place, HIGH + PHI1_FALL, 2 * CLEARANCE) || close(place, PERIOD - CHECK_AHEAD, 2 * CLEARANCE))
            return at + 4 * CLEARANCE;
        return at;
    endfunction

    task automatic drive_clears();
        longint at;

        forever begin
            at = nudged(now_ps() + draw(CLEARS, PERIOD / 4, 12 * PERIOD));
            wait_until(at);
            rst_n = 1'b0;

            if (draw(CLEARS, 0, 1))
                at = nudged(now_ps() + draw(CLEARS, 1_000, PERIOD / 4));
            else
                at = nudged(now_ps() + draw(CLEARS, PERIOD / 4, 2 * PERIOD));
            wait_until(at);
            rst_n = 1'b1;
        end
    endtask

    // ------------------------------------------------------------------------
    // Random cycles
    // ------------------------------------------------------------------------

    // Pin changes in the middle of phi1, between the falls of clk and phi1,
    // within 1 ns of the fall of phi1, and in phi2. Each keeps CLEARANCE off
    // the fall of phi1, since the RTL has no setup window to judge.
    task automatic cycle(input longint start);
        longint fall = start + HIGH + PHI1_FALL;
        longint at;
        int     near_fall;

        clk = 1'b1;
        vid = FULL_SCALE * (draw(LEVELS, 0, 2_000_000) - 1_000_000) / 1.0e6;

        if (draw(PINS, 0, 1)) begin
            wait_until(start + draw(PINS, PHI1_RISE, HIGH - 1_000));
            gain4 = ~gain4;
            changes_in_phi1++;
        end

        wait_until(start + HIGH);
        clk = 1'b0;

        near_fall = int'(draw(PINS, 0, 2));
        if (near_fall == 1) begin
            wait_until(start + HIGH + draw(PINS, 0, PHI1_FALL - CLEARANCE));
            gain4 = ~gain4;
            changes_before_fall++;
        end else if (near_fall == 2) begin
            at = fall + draw(PINS, -1_000, 1_000);
            if (close(at, fall, CLEARANCE))
                at = at < fall ? fall - CLEARANCE : fall + CLEARANCE;
            wait_until(at);
            gain4 = ~gain4;
            changes_at_fall++;
        end

        if (draw(PINS, 0, 1)) begin
            wait_until(fall + 2_000 + draw(PINS, 0, HIGH - PHI1_FALL - 2_000 - 2 * CHECK_AHEAD));
            gain4 = ~gain4;
            changes_in_phi2++;
        end

        wait_until(start + PERIOD - CHECK_AHEAD);
        check_sample();
    endtask

    // ------------------------------------------------------------------------
    // Sequence
    // ------------------------------------------------------------------------

    initial begin
        reset_test();

        run_start = now_ps() + SETTLE;
        wait_until(run_start);
        running = 1'b1;
        fork
            drive_clears();
        join_none

        for (int k = 0; k < CYCLES; k++)
            cycle(run_start + k * PERIOD);

        $display("tb_bg_gain_sync: pin changes %0d in phi1, %0d before its fall, %0d at its fall, %0d in phi2",
                 changes_in_phi1, changes_before_fall, changes_at_fall, changes_in_phi2);
        $display("tb_bg_gain_sync: %0d clears, %0d in phi2", clears, clears_in_phi2);
        $display("tb_bg_gain_sync: %0d samples at gain 4", gain4_samples);
        if (changes_in_phi1 == 0 || changes_before_fall == 0 || changes_at_fall == 0
            || changes_in_phi2 == 0 || clears_in_phi2 == 0 || cleared_samples == 0
            || gain4_samples == 0 || gain4_samples == samples)
            $fatal(1, "tb_bg_gain_sync: the random schedule left a window untried");

        $display("samples = %0d", samples);
        $display("cleared_samples = %0d", cleared_samples);
        $display("failures = %0d", failures);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("reset_failures = %0d", reset_failures);
        $finish;
    end

endmodule
