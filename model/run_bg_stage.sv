// ----------------------------------------------------------------------------
// run_bg_stage.sv   stimulus file through the stage model
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

`ifndef PERIOD_NS
`define PERIOD_NS 4000
`endif
`ifndef NOISE_SCALE
`define NOISE_SCALE 1.0
`endif
`ifndef SEED
`define SEED 1
`endif

module run_bg_stage;

    `include "bg_params.svh"

    localparam real PERIOD      = `PERIOD_NS;
    localparam real READ_BEFORE = 5.0;

    logic clk = 1'b1;
    real  vid = 0.0;
    real  vod;
    real  stimulus [$];

    // The parameter file holds the fit of one gain, and g4 stays at that gain.
`ifdef GAIN4
    localparam logic SETTING = 1'b1;
`else
    localparam logic SETTING = 1'b0;
`endif

    bg_stage #(
`ifdef GAIN4
        .GAIN4_IDEAL (GAIN4_IDEAL),
        .GAIN4_BETA  (GAIN4_BETA),
        .GAIN4_TAU   (GAIN4_TAU),
        .GAIN4_SLEW  (GAIN4_SLEW),
        .GAIN4_START (GAIN4_START),
`else
        .GAIN_IDEAL  (GAIN_IDEAL),
        .BETA        (BETA),
        .TAU         (TAU),
        .SLEW        (SLEW),
        .T_START     (T_START),
`endif
        .A_COEF0     (A_COEF0),
        .A_COEF1     (A_COEF1),
        .A_COEF2     (A_COEF2),
        .A_COEF3     (A_COEF3),
        .A_COEF4     (A_COEF4),
        .A_COEF5     (A_COEF5),
        .A_COEF6     (A_COEF6),
        .A_COEF7     (A_COEF7),
        .A_COEF8     (A_COEF8),
        .VOS         (VOS),
        .NOISE_RMS   (NOISE_RMS * `NOISE_SCALE),
        .SEED        (`SEED)
    ) stage (
        .clk (clk),
        .g4  (SETTING),
        .vid (vid),
        .vod (vod)
    );

    initial begin
        string stimulus_path;
        string result_path;
        string line;
        string rest;
        int    file;
        int    line_number;
        real   value;

        // ---------------------------------------------------------------------
        // Stimulus
        // ---------------------------------------------------------------------

        if (!$value$plusargs("stimulus=%s", stimulus_path))
            $fatal(1, "run_bg_stage: no +stimulus=PATH given");
        if (!$value$plusargs("result=%s", result_path))
            $fatal(1, "run_bg_stage: no +result=PATH given");

        file = $fopen(stimulus_path, "r");
        if (file == 0)
            $fatal(1, "run_bg_stage: cannot read %s", stimulus_path);

        // The whole file is read before the first cycle, so a bad line stops
        // the run before any result is written. inf passes the scan, and
        // fails value - value == 0.
        line_number = 0;
        while ($fgets(line, file)) begin
            line_number++;
            if ($sscanf(line, "%f %s", value, rest) != 1 || value - value != 0.0)
                $fatal(1, "run_bg_stage: %s line %0d is not one finite number",
                       stimulus_path, line_number);
            stimulus.push_back(value);
        end
        $fclose(file);

        if (stimulus.size() == 0)
            $fatal(1, "run_bg_stage: %s holds no input", stimulus_path);

        // ---------------------------------------------------------------------
        // Cycles
        // ---------------------------------------------------------------------

        file = $fopen(result_path, "w");
        if (file == 0)
            $fatal(1, "run_bg_stage: cannot write %s", result_path);

        foreach (stimulus[k]) begin
            vid = stimulus[k];
            clk = 1'b1;
            #(PERIOD / 2.0) clk = 1'b0;
            #(PERIOD / 2.0 - READ_BEFORE);
            $fdisplay(file, "%0d %.12e %.12e", k, vid, vod);
            #(READ_BEFORE);
        end

        $fclose(file);
        $finish;
    end

endmodule
