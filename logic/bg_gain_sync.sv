// ----------------------------------------------------------------------------
// bg_gain_sync.sv   gain setting latch for the clock generator
// ----------------------------------------------------------------------------

`timescale 1ns/1ps

module bg_gain_sync (
    input  logic gain4,
    input  logic phi1,
    input  logic rst_n,
    output logic g4,
    output logic g4b
);

    // ------------------------------------------------------------------------
    // Setting latch
    // ------------------------------------------------------------------------

    // Transparent in phi1 and holding through phi2, so the setting of a
    // sample is the pin's level when its phi1 ends, with no added cycle.
    always_latch begin
        if (!rst_n)
            g4 <= 1'b0;
        else if (phi1)
            g4 <= gain4;
    end

    assign g4b = ~g4;

endmodule
