// ----------------------------------------------------------------------------
// citob_seq_tb.sv  Self-checking sequencer bench around the model
// ----------------------------------------------------------------------------
`timescale 1ns/1ps

module citob_seq_tb;

    // ---- Counts and levels ----
    // Clock edges after release at which each output rises.
    localparam int  BIAS_EDGE   = 2;
    localparam int  AMP_EDGE    = 22;
    localparam int  OUT_EDGE    = 42;
    localparam int  READY_EDGE  = 72;
    localparam int  LAST_EDGE   = 82;
    localparam int  RESET_EDGES = 10;
    localparam int  STOP_TICKS  = 30;
    localparam int  MAX_CYCLES  = 2500;

    localparam real VCM         = 0.9;
    localparam real VIN_STEP    = 0.3;

    typedef enum {BY_PD, BY_POR} source_t;

    logic tick     = 1'b0;
    logic clock_on = 1'b0;
    logic clk;
    logic pd;
    logic por_n;
    real  vin;
    real  vcm;
    real  vout;
    logic bias_en;
    logic amp_en;
    logic out_en;
    logic ready;
    logic valid;

    int   checks        = 0;
    int   failures      = 0;
    int   wake_number   = 0;
    int   cycles        = 0;
    int   clock_edges   = 0;
    int   stopped_moves = 0;
    bit   clock_stopped = 1'b0;
    bit   valid_rose    = 1'b0;

    // ---- Clock ----
    // clock_on is changed only while tick is low, so the gated clock never
    // gets a short pulse.
    always #50 tick = ~tick;

    assign clk = tick & clock_on;

    always @(posedge clk) clock_edges++;

    // ---- Model ----
    citob_model dut (
        .clk     (clk),
        .pd      (pd),
        .por_n   (por_n),
        .vin     (vin),
        .vcm     (vcm),
        .vout    (vout),
        .bias_en (bias_en),
        .amp_en  (amp_en),
        .out_en  (out_en),
        .ready   (ready),
        .valid   (valid)
    );

    // ---- Checks ----
    function automatic void check(input bit pass, input string what);
        checks++;
        if (!pass) begin
            failures++;
            $display("FAIL: wake %0d at %0d ns, %s", wake_number, $time, what);
        end
    endfunction

    function automatic void check_output(input string name, input logic value, input logic expected,
                                         input int edge_number);
        check(value === expected,
              $sformatf("%s is %b after edge %0d, expected %b", name, value, edge_number, expected));
    endfunction

    function automatic void check_cleared(input string when);
        check({bias_en, amp_en, out_en, ready} === 4'b0000,
              $sformatf("outputs %b%b%b%b %s, expected all low", bias_en, amp_en, out_en, ready, when));
    endfunction

    // ---- Output moves while the clock is stopped ----
    always @(bias_en or amp_en or out_en or ready)
        if (clock_stopped) stopped_moves++;

    // ---- Valid ahead of READY ----
    always @(posedge valid) valid_rose = 1'b1;

    // ---- Time limit ----
    always @(posedge tick) begin
        cycles++;
        if (cycles == MAX_CYCLES) begin
            failures++;
            $display("FAIL: time limit of %0d clock cycles reached", MAX_CYCLES);
            report();
            $fatal(1, "time limit reached");
        end
    end

    function automatic void report();
        $display("checks = %0d", checks);
        $display("failures = %0d", failures);
    endfunction

    // ---- Stopped clock ----
    // The clock stops after the edge's checks and restarts STOP_TICKS cycles
    // later. The count must resume where it stopped.
    task automatic stop_clock(input int edge_number);
        logic [3:0] held;

        @(negedge tick);
        held          = {bias_en, amp_en, out_en, ready};
        stopped_moves = 0;
        clock_stopped = 1'b1;
        clock_on      = 1'b0;
        repeat (STOP_TICKS) @(negedge tick);
        clock_stopped = 1'b0;
        check(stopped_moves == 0 && {bias_en, amp_en, out_en, ready} === held,
              $sformatf("outputs moved %0d times while the clock was stopped after edge %0d",
                        stopped_moves, edge_number));
        clock_on = 1'b1;
    endtask

    // ---- Reset hold ----
    // The clock runs on while reset is held, and every edge must leave the
    // outputs low.
    task automatic hold_reset();
        repeat (RESET_EDGES) begin
            @(posedge clk);
            #1;
            check_cleared("with reset held");
        end
    endtask

    // ---- One wake ----
    // Reset is released midway between edges. At abort_edge (after READY for a
    // whole wake) PD or POR_N is asserted 30 ns after the edge, which is well
    // before the next one, and all four outputs must already be low 1 ns later.
    task automatic wake(input int abort_edge, input source_t source, input real vin_level,
                        input bit stops);
        int    edges_before;
        string source_name;

        wake_number++;
        vin = vin_level;
        @(negedge tick);
        valid_rose = 1'b0;
        pd         = 1'b0;
        por_n      = 1'b1;

        if (abort_edge == 0) begin
            #20;
        end else begin
            for (int edge_number = 1; edge_number <= abort_edge; edge_number++) begin
                @(posedge clk);
                #1;
                check_output("bias_en", bias_en, edge_number >= BIAS_EDGE,  edge_number);
                check_output("amp_en",  amp_en,  edge_number >= AMP_EDGE,   edge_number);
                check_output("out_en",  out_en,  edge_number >= OUT_EDGE,   edge_number);
                check_output("ready",   ready,   edge_number >= READY_EDGE, edge_number);

                if (ready === 1'b1)
                    check(valid === 1'b1, $sformatf("ready is high with valid %b after edge %0d",
                                                    valid, edge_number));

                if (edge_number == READY_EDGE)
                    check(valid_rose, "valid did not rise before ready");

                if (stops && (edge_number == 1 || edge_number == 30 || edge_number == READY_EDGE - 1))
                    stop_clock(edge_number);
            end
            #29;
        end

        edges_before = clock_edges;
        if (source == BY_PD) begin
            pd          = 1'b1;
            source_name = "PD";
        end else begin
            por_n       = 1'b0;
            source_name = "POR_N";
        end
        #1;
        check(clock_edges == edges_before, "a clock edge came before the clear check");
        check_cleared($sformatf("1 ns after %s at edge %0d", source_name, abort_edge));
        hold_reset();
    endtask

    // ---- Sequence ----
    initial begin
        pd    = 1'b1;
        por_n = 1'b0;
        vin   = VCM;
        vcm   = VCM;

        @(negedge tick);
        clock_on = 1'b1;
        hold_reset();
        por_n = 1'b1;
        hold_reset();

        // Each phase in turn, with PD asserted, then a whole wake.
        wake(LAST_EDGE,      BY_PD,  VCM + VIN_STEP, 1'b0);
        wake(0,              BY_PD,  VCM - VIN_STEP, 1'b0);
        wake(LAST_EDGE,      BY_PD,  VCM - VIN_STEP, 1'b0);
        wake(1,              BY_PD,  VCM + VIN_STEP, 1'b0);
        wake(LAST_EDGE,      BY_PD,  VCM + VIN_STEP, 1'b0);
        wake(12,             BY_PD,  VCM - VIN_STEP, 1'b0);
        wake(LAST_EDGE,      BY_PD,  VCM - VIN_STEP, 1'b0);
        wake(32,             BY_PD,  VCM + VIN_STEP, 1'b0);
        wake(LAST_EDGE,      BY_PD,  VCM + VIN_STEP, 1'b0);
        wake(57,             BY_PD,  VCM - VIN_STEP, 1'b0);
        wake(LAST_EDGE,      BY_PD,  VCM - VIN_STEP, 1'b0);

        // POR_N while awake, after READY and within the count.
        wake(LAST_EDGE,      BY_POR, VCM + VIN_STEP, 1'b0);
        wake(32,             BY_POR, VCM - VIN_STEP, 1'b0);
        wake(LAST_EDGE,      BY_PD,  VCM - VIN_STEP, 1'b0);

        // Clock stopped in the synchroniser, within the count and one edge
        // before READY.
        wake(LAST_EDGE,      BY_PD,  VCM + VIN_STEP, 1'b1);

        report();
        $finish;
    end

endmodule
