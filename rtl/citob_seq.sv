// ----------------------------------------------------------------------------
// citob_seq.sv  CITOB wake-up sequencer
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_seq (
    input  logic clk,
    input  logic pd,
    input  logic por_n,
    input  logic unity,
    output logic bias_en,
    output logic amp_en,
    output logic out_en,
    output logic ready,
    output logic unity_sync
);

    // ---- Enable counts after BIAS_EN ----
    localparam logic [6:0] AMP_COUNT   = 7'd20;
    localparam logic [6:0] OUT_COUNT   = 7'd40;
    localparam logic [6:0] READY_COUNT = 7'd70;

    // ---- Mode change ----
    // READY rises MODE_COUNT edges after unity_sync changes, 3.19 us after
    // UNITY. OUT comes within 1 mV of its new level at most 1.36 us after
    // UNITY (ss_cold, the 1.2 V move between the modes' levels), so 30
    // edges leave 1.8 us. MODE_RESTART must stay at or above OUT_COUNT, so
    // that the enables stay up through the change.
    localparam logic [6:0] MODE_COUNT   = 7'd30;
    localparam logic [6:0] MODE_RESTART = READY_COUNT - MODE_COUNT;

    logic       reset;
    logic       sync;
    logic       unity_meta;
    logic       mode_change;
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

    // ---- Mode synchroniser ----
    // The count reads the first stage as well as the second, so READY falls
    // on the edge that changes unity_sync, two edges after UNITY. The first
    // stage still has nearly a whole 100 ns period to resolve before either
    // takes it.
    always_ff @(posedge clk or posedge reset) begin
        if (reset) begin
            unity_meta <= 1'b0;
            unity_sync <= 1'b0;
        end else begin
            unity_meta <= unity;
            unity_sync <= unity_meta;
        end
    end

    assign mode_change = unity_meta ^ unity_sync;

    // ---- Saturating counter ----
    // A mode change restarts the count from MODE_RESTART. Below it the count
    // runs on, since READY_COUNT is then at least MODE_COUNT edges away. The
    // mode taken from reset at wake is such a change, and leaves the wake as
    // it was.
    always_comb begin
        if (mode_change && count >= MODE_RESTART)
            next_count = MODE_RESTART;
        else if (count == READY_COUNT)
            next_count = count;
        else
            next_count = count + 7'd1;
    end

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
