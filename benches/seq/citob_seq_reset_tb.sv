// ----------------------------------------------------------------------------
// citob_seq_reset_tb.sv  Sequencer outputs known under reset from time zero
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_seq_reset_tb;

    localparam int SAMPLES   = 300;
    localparam int SAMPLE_NS = 10;
    localparam int CASES     = 4;

    // ---- Cases ----
    // 0  PD high, clock running
    // 1  PD high, no clock
    // 2  POR_N low, clock running
    // 3  POR_N low, no clock
    // UNITY is high in every case, so a mode flop that escapes reset shows.
    logic             clk;
    logic             unity;
    logic [CASES-1:0] pd;
    logic [CASES-1:0] por_n;
    logic [CASES-1:0] bias_en;
    logic [CASES-1:0] amp_en;
    logic [CASES-1:0] out_en;
    logic [CASES-1:0] ready;
    logic [CASES-1:0] unity_sync;

    int unknown_outputs = 0;
    int high_outputs    = 0;
    int samples_taken   = 0;

    // Reset is driven by a procedure at time zero rather than by declaration
    // initializers. Icarus applies initializers before the flops wait on their
    // reset edge, so the flops would miss it and keep X without a clock.
    initial begin
        clk   = 1'b0;
        unity = 1'b1;
        pd    = 4'b0011;
        por_n = 4'b0011;
    end

    always #50 clk = ~clk;

    // ---- Sequencers under test ----
    for (genvar index = 0; index < CASES; index++) begin : dut
        logic case_clk;

        assign case_clk = (index % 2 == 0) ? clk : 1'b0;

        citob_seq sequencer (
            .clk        (case_clk),
            .pd         (pd[index]),
            .por_n      (por_n[index]),
            .unity      (unity),
            .bias_en    (bias_en[index]),
            .amp_en     (amp_en[index]),
            .out_en     (out_en[index]),
            .ready      (ready[index]),
            .unity_sync (unity_sync[index])
        );
    end

    // ---- Sampling ----
    function automatic void sample(input int index, input string name, input logic value);
        samples_taken++;
        if ($isunknown(value)) begin
            unknown_outputs++;
            $display("FAIL: case %0d %s is %b at %0d ns", index, name, value, $time);
        end else if (value) begin
            high_outputs++;
            $display("FAIL: case %0d %s is high under reset at %0d ns", index, name, $time);
        end
    endfunction

    initial begin
        #1;
        repeat (SAMPLES) begin
            for (int index = 0; index < CASES; index++) begin
                sample(index, "bias_en", bias_en[index]);
                sample(index, "amp_en",  amp_en[index]);
                sample(index, "out_en",  out_en[index]);
                sample(index, "ready",   ready[index]);
                sample(index, "unity_sync", unity_sync[index]);
            end
            #(SAMPLE_NS);
        end

        $display("samples = %0d", samples_taken);
        $display("unknown_outputs = %0d", unknown_outputs);
        $display("high_outputs = %0d", high_outputs);
        $finish;
    end

endmodule
