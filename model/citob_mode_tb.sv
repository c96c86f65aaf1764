// ----------------------------------------------------------------------------
// citob_mode_tb.sv  Model settling across UNITY changes while awake
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_mode_tb;

    real    vdd       = 1.8;
    real    in_offset = 0.3;

    logic clk   = 1'b0;
    logic pd    = 1'b1;
    logic por_n = 1'b1;
    logic unity = 1'b0;
    real  vin;
    real  vcm;
    real  vout;
    logic bias_en, amp_en, out_en, ready, valid;

    citob_model dut (
        .clk(clk), .pd(pd), .por_n(por_n), .unity(unity), .vin(vin), .vcm(vcm), .vout(vout),
        .bias_en(bias_en), .amp_en(amp_en), .out_en(out_en), .ready(ready), .valid(valid)
    );

    always #50 clk = ~clk;

    // ---- Settling after one change ----
    // Time from the analog blocks' UNITY edge to the last rise of valid
    // before READY returns, as the transistor fit measures OUT's last entry
    // into 1 mV of its new level.
    realtime valid_at;

    always @(posedge valid) valid_at = $realtime;

    task automatic change(input logic mode, output real settle_us);
        realtime edge_at;
        #10 unity = mode;
        @(dut.unity_sync);
        edge_at = $realtime;
        #1 wait (ready);
        if (!valid || valid_at < edge_at) begin
            $display("Error: OUT is not within 1 mV of its new level at READY");
            $fatal(1);
        end
        settle_us = (valid_at - edge_at) * 1e-3;
    endtask

    initial begin : run
        real follow_settle_us;
        real invert_settle_us;
        void'($value$plusargs("vdd=%f",       vdd));
        void'($value$plusargs("in_offset=%f", in_offset));
        vcm = vdd / 2.0;
        vin = vcm + in_offset;

        #100 pd = 1'b0;
        wait (ready);
        change(1'b1, follow_settle_us);
        change(1'b0, invert_settle_us);
        $display("model_follow_settle_us = %0.4f", follow_settle_us);
        $display("model_invert_settle_us = %0.4f", invert_settle_us);
        $finish;
    end

endmodule
