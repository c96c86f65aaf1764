// ----------------------------------------------------------------------------
// citob_seq_tb.sv  Self-checking sequencer bench, both modes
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
    localparam int  MAX_CYCLES  = 5000;

    // Edges from a UNITY change to READY low, and from there to READY high.
    // UNITY changes CHANGE_NS after an edge.
    localparam int  DROP_EDGES  = 2;
    localparam int  MODE_EDGES  = 30;
    localparam int  CHANGE_NS   = 10;
    localparam int  NO_CHANGE   = -1;
    localparam int  MAX_EDGE    = 200;

    localparam real VCM             = 0.9;
    localparam real VIN_STEP        = 0.3;
    localparam real LEVEL_TOLERANCE = 0.005;

    typedef enum {BY_PD, BY_POR} source_t;

    logic tick     = 1'b0;
    logic clock_on = 1'b0;
    logic clk;
    logic pd;
    logic por_n;
    logic unity;
    real  vin;
    real  vcm;
    real  vout;
    logic bias_en;
    logic amp_en;
    logic out_en;
    logic ready;
    logic valid;
    logic seq_bias_en;
    logic seq_amp_en;
    logic seq_out_en;
    logic seq_ready;
    logic unity_sync;
    logic unity_at [1:MAX_EDGE];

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

    // ---- Model and sequencer ----
    // The bare sequencer beside the model shares its clock, resets and
    // UNITY, and shows unity_sync, which the model keeps inside.
    citob_model dut (
        .clk     (clk),
        .pd      (pd),
        .por_n   (por_n),
        .unity   (unity),
        .vin     (vin),
        .vcm     (vcm),
        .vout    (vout),
        .bias_en (bias_en),
        .amp_en  (amp_en),
        .out_en  (out_en),
        .ready   (ready),
        .valid   (valid)
    );

    citob_seq sequencer (
        .clk        (clk),
        .pd         (pd),
        .por_n      (por_n),
        .unity      (unity),
        .bias_en    (seq_bias_en),
        .amp_en     (seq_amp_en),
        .out_en     (seq_out_en),
        .ready      (seq_ready),
        .unity_sync (unity_sync)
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
        check({seq_bias_en, seq_amp_en, seq_out_en, seq_ready, unity_sync} === 5'b00000,
              $sformatf("sequencer outputs %b%b%b%b%b %s, expected all low", seq_bias_en, seq_amp_en,
                        seq_out_en, seq_ready, unity_sync, when));
    endfunction

    // ---- Output moves while the clock is stopped ----
    always @(bias_en or amp_en or out_en or ready or
             seq_bias_en or seq_amp_en or seq_out_en or seq_ready or unity_sync)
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
        logic [8:0] held;

        @(negedge tick);
        held          = {bias_en, amp_en, out_en, ready,
                         seq_bias_en, seq_amp_en, seq_out_en, seq_ready, unity_sync};
        stopped_moves = 0;
        clock_stopped = 1'b1;
        clock_on      = 1'b0;
        repeat (STOP_TICKS) @(negedge tick);
        clock_stopped = 1'b0;
        check(stopped_moves == 0 && {bias_en, amp_en, out_en, ready,
                                     seq_bias_en, seq_amp_en, seq_out_en, seq_ready,
                                     unity_sync} === held,
              $sformatf("outputs moved %0d times while the clock was stopped after edge %0d",
                        stopped_moves, edge_number));
        clock_on = 1'b1;
    endtask

    // ---- Reset hold ----
    // The clock runs on while reset is held, and every edge must leave the
    // outputs low. UNITY takes next_mode halfway, and must change nothing.
    task automatic hold_reset(input logic next_mode);
        for (int edge_number = 1; edge_number <= RESET_EDGES; edge_number++) begin
            @(posedge clk);
            #1;
            check_cleared("with reset held");
            if (edge_number == RESET_EDGES / 2) begin
                #(CHANGE_NS - 1);
                unity = next_mode;
            end
        end
    endtask

    // ---- Expected output level ----
    function automatic string mode_name(input logic mode);
        if (mode) return "follower";
        return "inverting";
    endfunction

    function automatic real level_error(input logic mode);
        real expected;
        expected = mode ? vin : 2.0 * vcm - vin;
        return (vout > expected) ? vout - expected : expected - vout;
    endfunction

    // ---- Expected sequencer outputs ----
    // READY is low from DROP_EDGES edges after each change for MODE_EDGES
    // edges. unity_sync is UNITY as it stood at the edge before.
    function automatic logic expected_ready(input int edge_number, input int first_change,
                                            input int second_change);
        int changes [2];

        changes = '{first_change, second_change};
        if (edge_number < READY_EDGE)
            return 1'b0;
        foreach (changes[index])
            if (changes[index] != NO_CHANGE && edge_number >= changes[index] + DROP_EDGES
                && edge_number < changes[index] + DROP_EDGES + MODE_EDGES)
                return 1'b0;
        return 1'b1;
    endfunction

    function automatic logic expected_mode(input int edge_number);
        if (edge_number < 2)
            return 1'b0;
        return unity_at[edge_number - 1];
    endfunction

    // ---- One wake ----
    // Reset is released midway between edges, in the mode that UNITY holds.
    // UNITY changes CHANGE_NS after first_change and second_change, if given.
    // At abort_edge (after READY for a whole wake) PD or POR_N is asserted 30
    // ns after the edge, which is well before the next one, and all outputs
    // must already be low 1 ns later. UNITY then takes next_mode in reset.
    task automatic wake(input int abort_edge, input source_t source, input real vin_level,
                        input bit stops, input int first_change, input int second_change,
                        input logic next_mode);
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
                unity_at[edge_number] = unity;
                #1;
                check_output("bias_en", bias_en, edge_number >= BIAS_EDGE,  edge_number);
                check_output("amp_en",  amp_en,  edge_number >= AMP_EDGE,   edge_number);
                check_output("out_en",  out_en,  edge_number >= OUT_EDGE,   edge_number);
                check_output("ready",   ready,
                             expected_ready(edge_number, first_change, second_change), edge_number);

                check_output("sequencer bias_en", seq_bias_en, edge_number >= BIAS_EDGE, edge_number);
                check_output("sequencer amp_en",  seq_amp_en,  edge_number >= AMP_EDGE,  edge_number);
                check_output("sequencer out_en",  seq_out_en,  edge_number >= OUT_EDGE,  edge_number);
                check_output("sequencer ready",   seq_ready,
                             expected_ready(edge_number, first_change, second_change), edge_number);
                check_output("unity_sync",        unity_sync,
                             expected_mode(edge_number), edge_number);

                // With READY high OUT must sit at the level of the mode that
                // unity_sync names, within the gain error of the inverting
                // mode at 0.3 V from VCM.
                if (ready === 1'b1) begin
                    check(valid === 1'b1, $sformatf("ready is high with valid %b after edge %0d",
                                                    valid, edge_number));
                    check(level_error(unity_sync) < LEVEL_TOLERANCE,
                          $sformatf("OUT is %.4f V in the %s mode after edge %0d", vout,
                                    mode_name(unity_sync), edge_number));
                end

                if (edge_number == READY_EDGE)
                    check(valid_rose, "valid did not rise before ready");

                if (stops && (edge_number == 1 || edge_number == 30 || edge_number == READY_EDGE - 1))
                    stop_clock(edge_number);

                if (edge_number == first_change || edge_number == second_change) begin
                    #(CHANGE_NS - 1);
                    unity = ~unity;
                end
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
        hold_reset(next_mode);
    endtask

    // ---- Sequence ----
    initial begin
        pd    = 1'b1;
        por_n = 1'b0;
        unity = 1'b0;
        vin   = VCM;
        vcm   = VCM;

        @(negedge tick);
        clock_on = 1'b1;
        hold_reset(1'b0);
        por_n = 1'b1;
        hold_reset(1'b0);

        // Each phase in turn, with PD asserted, then a whole wake. UNITY
        // changes in reset between pairs of wakes, so wakes and cuts fall in
        // both modes.
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);
        wake(0,         BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(LAST_EDGE, BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(1,         BY_PD,  VCM + VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);
        wake(12,        BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(LAST_EDGE, BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(32,        BY_PD,  VCM + VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);
        wake(57,        BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(LAST_EDGE, BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);

        // POR_N while awake, after READY and within the count.
        wake(LAST_EDGE, BY_POR, VCM + VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(32,        BY_POR, VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(LAST_EDGE, BY_PD,  VCM - VIN_STEP, 1'b0, NO_CHANGE, NO_CHANGE, 1'b0);

        // Clock stopped in the synchroniser, within the count and one edge
        // before READY, in both modes.
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b1, NO_CHANGE, NO_CHANGE, 1'b1);
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b1, NO_CHANGE, NO_CHANGE, 1'b0);

        // Mode changes after READY, both ways, then PD with READY low.
        wake(170,       BY_PD,  VCM + VIN_STEP, 1'b0, 90,        130,       1'b1);
        wake(170,       BY_PD,  VCM - VIN_STEP, 1'b0, 90,        130,       1'b0);
        wake(100,       BY_PD,  VCM + VIN_STEP, 1'b0, 90,        NO_CHANGE, 1'b0);

        // A second change while READY is low, and two on adjacent edges.
        wake(150,       BY_PD,  VCM - VIN_STEP, 1'b0, 90,        105,       1'b0);
        wake(150,       BY_POR, VCM + VIN_STEP, 1'b0, 100,       101,       1'b0);

        // Changes within the wake: in the synchroniser, while the bias
        // starts, before OUT_EN, on the last edge that leaves the count
        // running, the first that restarts it, and after OUT_EN.
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b0, 1,         NO_CHANGE, 1'b0);
        wake(LAST_EDGE, BY_PD,  VCM - VIN_STEP, 1'b0, 10,        NO_CHANGE, 1'b1);
        wake(120,       BY_PD,  VCM - VIN_STEP, 1'b0, 30,        60,        1'b1);
        wake(LAST_EDGE, BY_PD,  VCM + VIN_STEP, 1'b0, 40,        NO_CHANGE, 1'b0);
        wake(LAST_EDGE, BY_PD,  VCM - VIN_STEP, 1'b0, 41,        NO_CHANGE, 1'b0);

        report();
        $finish;
    end

endmodule
