// ----------------------------------------------------------------------------
// citob_seq.sv  CITOB wake-up sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_seq (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    output logic bias_en,
    output logic amp_en,
    output logic out_en,
    output logic ready
);

    // ---- Enable counts after BIAS_EN ----
    localparam logic [6:0] AMP_COUNT   = 7'd20;
    localparam logic [6:0] OUT_COUNT   = 7'd40;
    localparam logic [6:0] READY_COUNT = 7'd70;

    logic       reset;
    logic       sync;
    logic [6:0] count;
    logic [6:0] next_count;

    assign reset = pd | ~por_n;

    // ---- Reset release synchroniser ----
    // BIAS_EN is the second stage, so the bias starts two edges after release.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            sync    <= 1'b0;
            bias_en <= 1'b0;
        end else begin
            sync    <= 1'b1;
            bias_en <= sync;
        end
    end

    // ---- Saturating counter ----
    assign next_count = (count == READY_COUNT) ? count : count + 7'd1;

    always_ff @(posedge clk or posedge reset) begin
        if (reset)
            count <= 7'd0;
        else if (bias_en)
            count <= next_count;
    end

    // ---- Registered enables ----
    // Each enable is decoded from the next count, so it rises on the same
    // edge as the count that names it and comes straight from a flop.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            amp_en <= 1'b0;
            out_en <= 1'b0;
            ready  <= 1'b0;
        end else if (bias_en) begin
            amp_en <= (next_count >= AMP_COUNT);
            out_en <= (next_count >= OUT_COUNT);
            ready  <= (next_count >= READY_COUNT);
        end
    end

endmodule
