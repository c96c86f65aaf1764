// ----------------------------------------------------------------------------
// citob_sine_tb.sv  Model sine run, recording OUT for THD
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_sine_tb;

    real    vdd            = 1.8;
    logic   unity          = 1'b0;
    real    vpp            = 1.2;
    real    frequency      = 10e3;
    int     periods        = 3;
    int     record_periods = 1;
    string  record         = "model_out.rec";

    logic clk   = 1'b0;
    logic pd    = 1'b1;
    logic por_n = 1'b1;
    real  vin;
    real  vcm;
    real  vout;
    logic bias_en, amp_en, out_en, ready, valid;

    citob_model dut (
        .clk(clk), .pd(pd), .por_n(por_n), .unity(unity), .vin(vin), .vcm(vcm), .vout(vout),
        .bias_en(bias_en), .amp_en(amp_en), .out_en(out_en), .ready(ready), .valid(valid)
    );

    always #50 clk = ~clk;

    // ---- Sine on IN ----
    // It runs from time zero, as in the transistor bench, and the sequencer
    // wakes the model during the first period.
    localparam real PI = 3.14159265358979;
    always #10 vin = vcm + vpp / 2.0 * $sin(2.0 * PI * frequency * $realtime * 1e-9);

    initial begin : run
        int      file;
        realtime finish;
        realtime record_from;
        void'($value$plusargs("vdd=%f",            vdd));
        void'($value$plusargs("unity=%b",          unity));
        void'($value$plusargs("vpp=%f",            vpp));
        void'($value$plusargs("frequency=%f",      frequency));
        void'($value$plusargs("periods=%d",        periods));
        void'($value$plusargs("record_periods=%d", record_periods));
        void'($value$plusargs("record=%s",         record));
        vcm = vdd / 2.0;
        vin = vcm;
        finish      = periods * 1e9 / frequency;
        record_from = (periods - record_periods) * 1e9 / frequency;

        file = $fopen(record, "w");
        if (file == 0) begin
            $display("Error: record %0s can't be written", record);
            $fatal(1);
        end
        #100 pd = 1'b0;

        wait (ready);
        $display("ready_us = %0.3f", $realtime * 1e-3);
        if (record_from > $realtime) #(record_from - $realtime);
        while ($realtime <= finish) begin
            $fdisplay(file, "%.9e %.9e", $realtime * 1e-9, vout);
            if (!ready) begin
                $display("Error: READY fell during the sine");
                $fatal(1);
            end
            #10;
        end
        $fclose(file);
        $finish;
    end

endmodule
