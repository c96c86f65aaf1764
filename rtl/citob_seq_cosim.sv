// ----------------------------------------------------------------------------
// citob_seq_cosim.sv  Sequencer wrapper for the ngspice d_cosim model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

// d_cosim joins the listed nodes into one vector per direction, with the
// first node in the most significant bit.
module citob_seq_cosim (
    input  logic [3:0] in,
    output logic [4:0] out
);

    logic clk     = 1'b0;
    logic pd      = 1'b0;
    logic por_n   = 1'b1;
    logic unity   = 1'b0;
    logic started = 1'b0;

    // ---- First sample ----
    // The inputs are first taken 1 ps into the run, once every flop waits on
    // its reset, so a reset that is asserted from the start clears them.
    initial #0.001 started = 1'b1;

    // ---- Input hysteresis ----
    // The ADC bridge reports x between its thresholds. Each input keeps its
    // last known level there, because a 0-x-1 edge would clock the flops twice.
    always @(in or posedge started) begin
        if (started) begin
            if (!$isunknown(in[3])) clk   = in[3];
            if (!$isunknown(in[2])) pd    = in[2];
            if (!$isunknown(in[1])) por_n = in[1];
            if (!$isunknown(in[0])) unity = in[0];
        end
    end

    citob_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .por_n      (por_n),
        .unity      (unity),
        .bias_en    (out[4]),
        .amp_en     (out[3]),
        .out_en     (out[2]),
        .ready      (out[1]),
        .unity_sync (out[0])
    );

endmodule
